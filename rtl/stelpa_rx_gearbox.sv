// ============================================================================
// stelpa_rx_gearbox.sv  8:16 receive gearbox with per-bit FIFO and slip
// ============================================================================

`timescale 1ps/1ps

module stelpa_rx_gearbox #(
    parameter int NUM_DQ = 16
) (
    input  logic                   word_clk,
    input  logic                   ckr200,
    input  logic                   reset,
    input  logic                   fifo_reset,
    input  logic [NUM_DQ-1:0]      qck,
    input  logic [NUM_DQ*8-1:0]    q,
    input  logic [NUM_DQ*5-1:0]    slip,
    output logic [NUM_DQ*16-1:0]   word_out
);

    localparam int HISTORY_BYTES = 6;
    localparam int HISTORY_BITS  = HISTORY_BYTES * 8;
    localparam int NEWEST_WORD   = HISTORY_BITS - 16;

    // ------------------------------------------------------------------------
    // Common clock domains
    // ------------------------------------------------------------------------

    logic [1:0] read_reset_sync;
    logic [1:0] read_fifo_sync;
    logic [1:0] word_reset_sync;
    logic       read_reset;
    logic       word_reset;

    always_ff @(posedge ckr200 or posedge reset)
        if (reset) read_reset_sync <= 2'b11;
        else       read_reset_sync <= {read_reset_sync[0], 1'b0};

    assign read_reset = read_reset_sync[1];

    always_ff @(posedge ckr200 or posedge read_reset)
        if (read_reset) read_fifo_sync <= 2'b11;
        else            read_fifo_sync <= {read_fifo_sync[0], fifo_reset};

    always_ff @(posedge word_clk or posedge reset)
        if (reset) word_reset_sync <= 2'b11;
        else       word_reset_sync <= {word_reset_sync[0], 1'b0};

    assign word_reset = word_reset_sync[1];

    // ------------------------------------------------------------------------
    // Per-bit lanes
    // ------------------------------------------------------------------------

    for (genvar dq = 0; dq < NUM_DQ; dq++) begin : lane

        // Write side on the bit's own divided clock
        logic [1:0] write_reset_sync;
        logic [1:0] write_fifo_sync;
        logic       write_reset;
        logic [1:0] write_pointer;
        logic [7:0] entry [4];

        always_ff @(posedge qck[dq] or posedge reset)
            if (reset) write_reset_sync <= 2'b11;
            else       write_reset_sync <= {write_reset_sync[0], 1'b0};

        assign write_reset = write_reset_sync[1];

        always_ff @(posedge qck[dq] or posedge write_reset)
            if (write_reset) write_fifo_sync <= 2'b11;
            else             write_fifo_sync <= {write_fifo_sync[0], fifo_reset};

        // The write pointer restarts two entries ahead of the read pointer, so
        // an entry is read 5 to 15 ns after it is written and the bit clock can
        // drift by nearly one ck200 period either way after a FIFO reset.
        always_ff @(posedge qck[dq] or posedge write_reset)
            if (write_reset) begin
                write_pointer <= 2'd2;
                for (int index = 0; index < 4; index++)
                    entry[index] <= '0;
            end else if (write_fifo_sync[1]) begin
                write_pointer <= 2'd2;
            end else begin
                entry[write_pointer] <= q[dq*8 +: 8];
                write_pointer        <= write_pointer + 2'd1;
            end

        // Read side on the common ck200
        logic [1:0]              read_pointer;
        logic [7:0]              read_byte;
        logic [HISTORY_BITS-1:0] history;

        always_ff @(posedge ckr200 or posedge read_reset)
            if (read_reset) begin
                read_pointer <= '0;
                read_byte    <= '0;
                history      <= '0;
            end else begin
                read_pointer <= read_fifo_sync[1] ? 2'd0 : read_pointer + 2'd1;
                read_byte    <= entry[read_pointer];
                history      <= {read_byte, history[HISTORY_BITS-1:8]};
            end

        // Word assembly and slip on the word clock. ckr200 must rise a quarter
        // of a word period after the word clock, as a binary divider gives, so
        // that history is sampled with 2.5 ns of margin on both sides.
        logic [HISTORY_BITS-1:0] window;
        logic [4:0]              slip_code;
        logic [15:0]             word_aligned;

        assign slip_code             = slip[dq*5 +: 5];
        assign word_out[dq*16 +: 16] = word_aligned;

        always_ff @(posedge word_clk or posedge word_reset)
            if (word_reset) begin
                window       <= '0;
                word_aligned <= '0;
            end else begin
                window       <= history;
                word_aligned <= window[NEWEST_WORD - int'(slip_code) +: 16];
            end
    end

endmodule
