// ============================================================================
// stelpa_lane_logic.sv  One-DQ gearboxes for transistor co-simulation
// ============================================================================

`timescale 1ps/1ps

// ivlng passes at most 32 bits through one port, so the 35 inputs are split
// into a 30-bit lane vector and the 5-bit slip code.
module stelpa_lane_logic (
    input  logic [29:0] lane_in,
    input  logic [4:0]  slip_in,
    output logic [23:0] lane_out
);

    // ------------------------------------------------------------------------
    // Input vector
    // ------------------------------------------------------------------------

    logic [15:0] word;
    logic        ckw;
    logic        ck200;
    logic        ckr200;
    logic [7:0]  q;
    logic        qck;
    logic        por;
    logic        fifo_reset;

    assign word       = lane_in[15:0];
    assign ckw        = lane_in[16];
    assign ck200      = lane_in[17];
    assign ckr200     = lane_in[18];
    assign q          = lane_in[26:19];
    assign qck        = lane_in[27];
    assign por        = lane_in[28];
    assign fifo_reset = lane_in[29];

    // ------------------------------------------------------------------------
    // Gearboxes
    // ------------------------------------------------------------------------

    logic [7:0]  d;
    logic [15:0] word_out;

    stelpa_tx_gearbox #(.NUM_DQ(1)) tx (
        .word_clk (ckw),
        .ck200    (ck200),
        .reset    (por),
        .word     (word),
        .d        (d)
    );

    stelpa_rx_gearbox #(.NUM_DQ(1)) rx (
        .word_clk   (ckw),
        .ckr200     (ckr200),
        .reset      (por),
        .fifo_reset (fifo_reset),
        .qck        (qck),
        .q          (q),
        .slip       (slip_in),
        .word_out   (word_out)
    );

    assign lane_out = {word_out, d};

endmodule
