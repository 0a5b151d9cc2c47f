// ============================================================================
// stelpa_prbs7_check.sv  Self-synchronising PRBS7 checker
// ============================================================================

`timescale 1ps/1ps

module stelpa_prbs7_check (
    input  logic        clk,
    input  logic        reset,
    input  logic [15:0] word,
    output logic        error
);

    // Last seven bits of the previous word, newest in bit 6
    logic [6:0]  previous;
    logic [22:0] stream;

    assign stream = {word, previous};

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            previous <= '0;
            error    <= 1'b0;
        end else begin
            previous <= word[15:9];
            error    <= |(stream[22:7] ^ stream[16:1] ^ stream[15:0]);
        end

endmodule
