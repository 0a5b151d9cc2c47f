// ============================================================================
// stelpa_train_window.sv  Widest passing window of one code sweep
// ============================================================================

`timescale 1ps/1ps

module stelpa_train_window (
    input  logic       clk,
    input  logic       reset,
    input  logic       clear,
    input  logic       record,
    input  logic       pass,
    input  logic [6:0] index,
    input  logic       last,
    output logic       complete_found,
    output logic [6:0] complete_centre,
    output logic       open_found,
    output logic [6:0] open_centre
);

    // ------------------------------------------------------------------------
    // Current run
    // ------------------------------------------------------------------------

    logic [6:0] run_start;
    logic [7:0] run_length;
    logic       run_from_first;

    logic [6:0] closing_start;
    logic [7:0] closing_length;
    logic       closing;
    logic       closing_complete;

    assign closing_start    = (run_length == 0) ? index : run_start;
    assign closing_length   = pass ? run_length + 8'd1 : run_length;
    assign closing          = pass ? last : (run_length != 0);
    assign closing_complete = !(run_length == 0 ? index == 0 : run_from_first) && !(pass && last);

    // ------------------------------------------------------------------------
    // Widest runs, complete and touching a range end
    // ------------------------------------------------------------------------

    logic [6:0] complete_start;
    logic [7:0] complete_length;
    logic [6:0] open_start;
    logic [7:0] open_length;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            run_start       <= '0;
            run_length      <= '0;
            run_from_first  <= 1'b0;
            complete_start  <= '0;
            complete_length <= '0;
            open_start      <= '0;
            open_length     <= '0;
        end else if (clear) begin
            run_length      <= '0;
            run_from_first  <= 1'b0;
            complete_length <= '0;
            open_length     <= '0;
        end else if (record) begin
            if (pass) begin
                if (run_length == 0) begin
                    run_start      <= index;
                    run_from_first <= index == 0;
                end
                run_length <= last ? 8'd0 : run_length + 8'd1;
            end else begin
                run_length <= '0;
            end

            if (closing && closing_complete && closing_length > complete_length) begin
                complete_start  <= closing_start;
                complete_length <= closing_length;
            end
            if (closing && !closing_complete && closing_length > open_length) begin
                open_start  <= closing_start;
                open_length <= closing_length;
            end
        end

    // Lower middle code of an even-length window
    logic [7:0] complete_sum;
    logic [7:0] open_sum;

    assign complete_sum    = {1'b0, complete_start} + {1'b0, complete_start} + complete_length - 8'd1;
    assign open_sum        = {1'b0, open_start} + {1'b0, open_start} + open_length - 8'd1;
    assign complete_found  = complete_length != 0;
    assign open_found      = open_length != 0;
    assign complete_centre = complete_sum[7:1];
    assign open_centre     = open_sum[7:1];

endmodule
