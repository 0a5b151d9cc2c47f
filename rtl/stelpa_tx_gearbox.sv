// ============================================================================
// stelpa_tx_gearbox.sv  16:8 transmit gearbox, word clock to ck200
// ============================================================================

`timescale 1ps/1ps

module stelpa_tx_gearbox #(
    parameter int NUM_DQ = 16
) (
    input  logic                   word_clk,
    input  logic                   ck200,
    input  logic                   reset,
    input  logic [NUM_DQ*16-1:0]   word,
    output logic [NUM_DQ*8-1:0]    d
);

    // ------------------------------------------------------------------------
    // Reset release per domain
    // ------------------------------------------------------------------------

    logic [1:0] word_reset_sync;
    logic [1:0] byte_reset_sync;
    logic       word_reset;
    logic       byte_reset;

    always_ff @(posedge word_clk or posedge reset)
        if (reset) word_reset_sync <= 2'b11;
        else       word_reset_sync <= {word_reset_sync[0], 1'b0};

    always_ff @(posedge ck200 or posedge reset)
        if (reset) byte_reset_sync <= 2'b11;
        else       byte_reset_sync <= {byte_reset_sync[0], 1'b0};

    assign word_reset = word_reset_sync[1];
    assign byte_reset = byte_reset_sync[1];

    // ------------------------------------------------------------------------
    // Word register
    // ------------------------------------------------------------------------

    logic [NUM_DQ*16-1:0] word_held;
    logic                 word_toggle;

    always_ff @(posedge word_clk or posedge word_reset)
        if (word_reset) begin
            word_held   <= '0;
            word_toggle <= 1'b0;
        end else begin
            word_held   <= word;
            word_toggle <= ~word_toggle;
        end

    // ------------------------------------------------------------------------
    // Byte launch on ck200
    // ------------------------------------------------------------------------

    // word_held and word_toggle cross into ck200 without a synchroniser. The
    // ck200 phase against the word clock is fixed by the clock cell and timed
    // by the flow, and a change of word_toggle marks the first ck200 edge of a
    // word, so the framing recovers by itself after any reset order.
    logic toggle_seen;
    logic first_half;

    assign first_half = word_toggle != toggle_seen;

    always_ff @(posedge ck200 or posedge byte_reset)
        if (byte_reset) toggle_seen <= 1'b0;
        else            toggle_seen <= word_toggle;

    always_ff @(posedge ck200 or posedge byte_reset)
        if (byte_reset) d <= '0;
        else
            for (int dq = 0; dq < NUM_DQ; dq++)
                d[dq*8 +: 8] <= first_half ? word_held[dq*16 +: 8] : word_held[dq*16 + 8 +: 8];

endmodule
