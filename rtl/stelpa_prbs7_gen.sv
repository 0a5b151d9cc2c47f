// ============================================================================
// stelpa_prbs7_gen.sv  PRBS7 generator, one word per clock
// ============================================================================

`timescale 1ps/1ps

module stelpa_prbs7_gen #(
    parameter logic [6:0] SEED = 7'h7F
) (
    input  logic        clk,
    input  logic        reset,
    input  logic        enable,
    output logic [15:0] word
);

    // Last seven bits, oldest in bit 0, then the sixteen new ones. The
    // recurrence reaches back 6 bits, so it is unrolled 6, 6 and 4 at a time.
    logic [6:0]  state;
    logic [22:0] stream;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            state <= SEED;
            word  <= '0;
        end else if (enable) begin
            stream[6:0]   = state;
            stream[12:7]  = stream[6:1]   ^ stream[5:0];
            stream[18:13] = stream[12:7]  ^ stream[11:6];
            stream[22:19] = stream[16:13] ^ stream[15:12];
            state <= stream[22:16];
            word  <= stream[22:7];
        end

endmodule
