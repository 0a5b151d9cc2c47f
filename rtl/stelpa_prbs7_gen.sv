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

    // The state holds the last seven bits, oldest in bit 0. The recurrence
    // reaches back 6 bits, so the next 16 come 6, 6 and 4 at a time.
    logic [6:0] state;
    logic [5:0] first;
    logic [5:0] second;
    logic [3:0] third;

    assign first  = state[6:1] ^ state[5:0];
    assign second = first ^ {first[4:0], state[6]};
    assign third  = second[3:0] ^ {second[2:0], first[5]};

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            state <= SEED;
            word  <= '0;
        end else if (enable) begin
            state <= {third, second[5:3]};
            word  <= {third, second, first};
        end

endmodule
