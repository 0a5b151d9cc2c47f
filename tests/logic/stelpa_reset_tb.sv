// ============================================================================
// stelpa_reset_tb.sv  Unknown outputs of the slice logic after reset
// ============================================================================

`timescale 1ps/1ps

module stelpa_reset_tb;

    localparam int DQ_COUNT    = 16;
    localparam int CHECK_WORDS = 64;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    logic                   word_clk = 1'b0;
    logic                   ck200    = 1'b0;
    logic                   ckr200   = 1'b0;
    logic                   por      = 1'b1;
    logic                   reg_valid = 1'b0;
    logic                   reg_write = 1'b0;
    logic [7:0]             reg_address = 8'h03;
    logic [15:0]            reg_write_data = '0;
    logic [DQ_COUNT*16-1:0] tx_word = '0;
    logic [DQ_COUNT*8-1:0]  rx_byte = '0;
    logic [DQ_COUNT-1:0]    rx_byte_clock = '0;

    logic [31:0]            reg_read_data;
    logic [DQ_COUNT*16-1:0] rx_word;
    logic [DQ_COUNT-1:0]    data_valid;
    logic [DQ_COUNT*8-1:0]  tx_byte;
    logic [DQ_COUNT*7-1:0]  vref_code;
    logic [DQ_COUNT*7-1:0]  deskew_code;
    logic [4:0]             tap_code;
    logic                   stagger_select;

    stelpa_slice_logic dut (.*);

    always #5000 word_clk = ~word_clk;
    initial begin #1250; forever begin ck200 = 1'b1; #2500 ck200 = 1'b0; #2500; end end
    initial begin #2500; forever begin ckr200 = 1'b1; #2500 ckr200 = 1'b0; #2500; end end

    // Bit clocks at scattered phases
    for (genvar dq = 0; dq < DQ_COUNT; dq++) begin : bit_clock
        initial begin
            #(dq * 313 + 7);
            forever begin rx_byte_clock[dq] = 1'b1; #2500 rx_byte_clock[dq] = 1'b0; #2500; end
        end
    end

    // ------------------------------------------------------------------------
    // Check
    // ------------------------------------------------------------------------

    // Every output bit is counted at the worst word clock after the release
    function automatic int unknown_bits();
        int count;
        count = 0;
        for (int index = 0; index < 32; index++)           count += $isunknown(reg_read_data[index]);
        for (int index = 0; index < DQ_COUNT*16; index++)  count += $isunknown(rx_word[index]);
        for (int index = 0; index < DQ_COUNT; index++)     count += $isunknown(data_valid[index]);
        for (int index = 0; index < DQ_COUNT*8; index++)   count += $isunknown(tx_byte[index]);
        for (int index = 0; index < DQ_COUNT*7; index++)   count += $isunknown(vref_code[index]);
        for (int index = 0; index < DQ_COUNT*7; index++)   count += $isunknown(deskew_code[index]);
        for (int index = 0; index < 5; index++)            count += $isunknown(tap_code[index]);
        count += $isunknown(stagger_select);
        return count;
    endfunction

    int worst = 0;

    initial begin
        #40000 por = 1'b0;
        repeat (CHECK_WORDS) begin
            @(negedge word_clk);
            if (unknown_bits() > worst) worst = unknown_bits();
        end
        $display("reset_unknown_outputs = %0d", worst);
        $finish;
    end

endmodule
