// ============================================================================
// stelpa_logic_tb.sv  Clocks, serializer and deserializer models for cocotb
// ============================================================================

`timescale 1ps/1ps

module stelpa_logic_tb;

    localparam int DQ_COUNT     = 16;
    localparam int WORD_PERIOD  = 10000;
    localparam int BYTE_PERIOD  = 5000;

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------

    // ck200 rises 1.25 ns and ckr200 2.5 ns after the word clock, as the free
    // clk0 divider of stelpa_txclk gives them.
    logic word_clk = 1'b0;
    logic ck200    = 1'b0;
    logic ckr200   = 1'b0;
    logic ck200_on = 1'b1;

    always #(WORD_PERIOD / 2) word_clk = ~word_clk;

    initial begin
        #1250;
        forever begin
            ck200 = ck200_on;
            #(BYTE_PERIOD / 2) ck200 = 1'b0;
            #(BYTE_PERIOD / 2);
        end
    end

    initial begin
        #2500;
        forever begin
            ckr200 = 1'b1;
            #(BYTE_PERIOD / 2) ckr200 = 1'b0;
            #(BYTE_PERIOD / 2);
        end
    end

    // ------------------------------------------------------------------------
    // Logic under test
    // ------------------------------------------------------------------------

    logic                    por = 1'b1;
    logic                    reg_valid = 1'b0;
    logic                    reg_write = 1'b0;
    logic [7:0]              reg_address = '0;
    logic [15:0]             reg_write_data = '0;
    logic [31:0]             reg_read_data;
    logic [DQ_COUNT*16-1:0]  tx_word = '0;
    logic [DQ_COUNT*16-1:0]  rx_word;
    logic [DQ_COUNT-1:0]     data_valid;
    logic [DQ_COUNT*8-1:0]   tx_byte;
    logic [DQ_COUNT*8-1:0]   rx_byte;
    logic [DQ_COUNT-1:0]     rx_byte_clock;
    logic [DQ_COUNT*7-1:0]   vref_code;
    logic [DQ_COUNT*7-1:0]   deskew_code;
    logic [4:0]              tap_code;
    logic                    stagger_select;

    stelpa_slice_logic dut (.*);

    // All codes in one read for cocotb, and a count of their changes so
    // that cocotb reads them only when they have moved
    logic [DQ_COUNT*14+5:0] code_bus;
    int                     code_changes = 0;

    assign code_bus = {stagger_select, tap_code, deskew_code, vref_code};

    always @(code_bus) code_changes = code_changes + 1;

    // stelpa_txclk stops ck200 while its dividers are released again
    always @(stagger_select) begin
        #(2 * WORD_PERIOD) ck200_on = 1'b0;
        #(WORD_PERIOD)     ck200_on = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Serializer side
    // ------------------------------------------------------------------------

    // Two bytes a word, bit 0 of the older byte first on the line
    logic [DQ_COUNT*16-1:0] tx_bits = '0;

    always @(negedge ck200)
        for (int dq = 0; dq < DQ_COUNT; dq++)
            tx_bits[dq*16 +: 16] <= {tx_byte[dq*8 +: 8], tx_bits[dq*16 + 8 +: 8]};

    // ------------------------------------------------------------------------
    // Deserializer side
    // ------------------------------------------------------------------------

    // Set by cocotb: decisions of one word, bit 0 first, pushed on each toggle
    // of rx_push (both in rx_input, to save a write a word), and per DQ the divided clock's phase, its delay per deskew
    // code (ps/100) and the bits queued at clear_queues. The clock arithmetic
    // is in whole picoseconds, because real arithmetic here doubled the
    // Icarus run time.
    logic [DQ_COUNT*16:0]   rx_input        = '0;
    logic [DQ_COUNT*16-1:0] rx_bits;
    logic                   rx_push;
    logic                   clear_queues    = 1'b0;
    logic [DQ_COUNT*16-1:0] clock_phase_ps  = '0;
    logic [DQ_COUNT*16-1:0] code_step_cps   = '0;
    logic [DQ_COUNT*8-1:0]  queued_bits     = '0;
    logic [DQ_COUNT-1:0]    queue_fault     = '0;

    assign {rx_push, rx_bits} = rx_input;

    // Bits, STATUS and code changes in one read a word for cocotb
    logic [DQ_COUNT*16+63:0] probe;

    assign probe = {code_changes, reg_read_data, tx_bits};

    for (genvar dq = 0; dq < DQ_COUNT; dq++) begin : deserializer
        logic [127:0] queue = '0;
        int           count = 16;
        int           delay_now;
        int           delay_last = 0;
        int           phase_last = 0;
        int           phase_now;
        int           wait_ps;
        logic         clock = 1'b0;
        logic [7:0]   data = '0;

        assign rx_byte_clock[dq]     = clock;
        assign rx_byte[dq*8 +: 8]    = data;

        always @(rx_push) begin
            if (count > 112) queue_fault[dq] = 1'b1;
            else begin
                queue = queue | ({112'd0, rx_bits[dq*16 +: 16]} << count);
                count = count + 16;
            end
        end

        always @(posedge clear_queues) begin
            queue = '0;
            count = queued_bits[dq*8 +: 8];
            queue_fault[dq] = 1'b0;
        end

        // The clock moves with the walked deskew code, and a phase written
        // by cocotb is taken forwards only, so no pulse is ever shortened.
        initial begin
            #100;
            forever begin
                clock = 1'b1;
                #(BYTE_PERIOD / 2);
                clock = 1'b0;
                if (count < 8) begin
                    queue_fault[dq] = 1'b1;
                    data = '0;
                end else begin
                    data  = queue[7:0];
                    queue = queue >> 8;
                    count = count - 8;
                end
                delay_now = (deskew_code[dq*7 +: 7] * code_step_cps[dq*16 +: 16]) / 100;
                phase_now = clock_phase_ps[dq*16 +: 16];
                wait_ps   = BYTE_PERIOD / 2 + delay_now - delay_last;
                if (phase_now != phase_last) begin
                    wait_ps = wait_ps + phase_now - phase_last;
                    if (phase_now < phase_last) wait_ps = wait_ps + BYTE_PERIOD;
                end
                delay_last = delay_now;
                phase_last = phase_now;
                #(wait_ps);
            end
        end
    end

endmodule
