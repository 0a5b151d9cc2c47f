// ============================================================================
// stelpa_deskew_walk.sv  Deskew code walked one step per word
// ============================================================================

`timescale 1ps/1ps

module stelpa_deskew_walk (
    input  logic       clk,
    input  logic       reset,
    input  logic [6:0] target,
    output logic [6:0] code,
    output logic       walking
);

    assign walking = code != target;

    // A larger step can shorten a bit-clock phase enough to slip the
    // deserializer's divider, so the code never moves more than one step.
    always_ff @(posedge clk or posedge reset)
        if (reset)                code <= stelpa_pkg::DESKEW_MID;
        else if (code < target)   code <= code + 7'd1;
        else if (code > target)   code <= code - 7'd1;

endmodule
