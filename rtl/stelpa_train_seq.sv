// ============================================================================
// stelpa_train_seq.sv  Vref, deskew and slip training of 16 DQ
// ============================================================================

`timescale 1ps/1ps

module stelpa_train_seq
    import stelpa_pkg::*;
(
    input  logic                            clk,
    input  logic                            reset,

    // Control
    input  logic                            start,
    input  logic                            stagger_change,
    input  logic [15:0]                     timeout,

    // Software code writes
    input  logic [DQ_COUNT-1:0]             vref_write,
    input  logic [DQ_COUNT-1:0]             deskew_write,
    input  logic [DQ_COUNT-1:0]             slip_write,
    input  logic [6:0]                      code_write,

    // Checkers and walkers
    input  logic [DQ_COUNT-1:0]             sweep_error,
    input  logic [DQ_COUNT-1:0]             align_error,
    input  logic [DQ_COUNT-1:0]             walking,

    // Codes
    output logic [DQ_COUNT*VREF_BITS-1:0]   vref,
    output logic [DQ_COUNT*DESKEW_BITS-1:0] deskew_target,
    output logic [DQ_COUNT*SLIP_BITS-1:0]   slip,
    output logic [DQ_COUNT-1:0]             fifo_reset,

    // Status
    output logic                            busy,
    output logic                            done,
    output logic                            fail,
    output logic [DQ_COUNT-1:0]             mask,
    output logic [DQ_COUNT-1:0]             data_valid,
    output logic [DQ_COUNT-1:0]             prbs_select
);

    typedef enum logic [3:0] {
        IDLE, STAGGER, STEP_START, APPLY, WALK, SETTLE, DWELL, RECORD, STEP_END
    } state_t;

    typedef enum logic [1:0] {COARSE, VREF_SWEEP, DESKEW_SWEEP, SLIP_SEARCH} step_t;

    state_t              state;
    step_t               step;
    logic [6:0]          index;
    logic [6:0]          last_index;
    logic [5:0]          word_count;
    logic [15:0]         step_words;
    logic                relock;
    logic [DQ_COUNT-1:0] active;
    logic [DQ_COUNT-1:0] error_seen;
    logic [DQ_COUNT-1:0] slip_found;
    logic [DQ_COUNT-1:0] relock_request;

    // ------------------------------------------------------------------------
    // Step shape
    // ------------------------------------------------------------------------

    always_comb
        case (step)
            COARSE:       last_index = 7'(COARSE_CODES - 1);
            SLIP_SEARCH:  last_index = 7'((1 << SLIP_BITS) - 1);
            default:      last_index = 7'd127;
        endcase

    logic fifo_reset_step;
    logic settle_done;
    logic dwell_done;
    logic timed_out;
    logic in_step;
    logic stagger_released;

    assign fifo_reset_step = step == COARSE || step == DESKEW_SWEEP
                          || (step == SLIP_SEARCH && index == 0);
    assign settle_done     = word_count == (fifo_reset_step ? 6'(FIFO_RESET_WORDS + SETTLE_WORDS - 1)
                                                          : 6'(SETTLE_WORDS - 1));
    assign dwell_done      = word_count == 6'(DWELL_WORDS - 1);
    assign in_step         = state != IDLE && state != STAGGER;
    assign timed_out       = in_step && step_words >= timeout;
    assign stagger_released = state == STAGGER && word_count == 6'(STAGGER_HOLD_WORDS - 1);

    always_ff @(posedge clk or posedge reset)
        if (reset) fifo_reset <= '0;
        else       fifo_reset <= (state == SETTLE && fifo_reset_step
                                  && word_count < 6'(FIFO_RESET_WORDS)) ? active & ~slip_found : '0;

    // ------------------------------------------------------------------------
    // Windows
    // ------------------------------------------------------------------------

    logic                window_clear;
    logic                window_record;
    logic [DQ_COUNT-1:0] complete_found;
    logic [DQ_COUNT-1:0] open_found;
    logic [6:0]          complete_centre [DQ_COUNT];
    logic [6:0]          open_centre     [DQ_COUNT];

    assign window_clear  = state == STEP_START;
    assign window_record = state == RECORD;

    for (genvar dq = 0; dq < DQ_COUNT; dq++) begin : window
        stelpa_train_window tracker (
            .clk             (clk),
            .reset           (reset),
            .clear           (window_clear),
            .record          (window_record),
            .pass            (!error_seen[dq]),
            .index           (index),
            .last            (index == last_index),
            .complete_found  (complete_found[dq]),
            .complete_centre (complete_centre[dq]),
            .open_found      (open_found[dq]),
            .open_centre     (open_centre[dq])
        );
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic [DQ_COUNT-1:0] step_failed;
    logic [DQ_COUNT-1:0] still_active;

    // DQ that leave training at the end of the current step
    always_comb
        for (int dq = 0; dq < DQ_COUNT; dq++)
            case (step)
                COARSE:      step_failed[dq] = active[dq] && !complete_found[dq] && !open_found[dq];
                SLIP_SEARCH: step_failed[dq] = active[dq] && !slip_found[dq];
                default:     step_failed[dq] = active[dq] && !complete_found[dq];
            endcase

    assign still_active = active & ~step_failed;

    // DQ that send PRBS for training, every DQ but those left alone by a slip search
    assign prbs_select = busy ? (relock ? active : '1) : '0;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            state          <= IDLE;
            step           <= COARSE;
            index          <= '0;
            word_count     <= '0;
            step_words     <= '0;
            relock         <= 1'b0;
            active         <= '0;
            error_seen     <= '0;
            slip_found     <= '0;
            relock_request <= '0;
            busy           <= 1'b0;
            done           <= 1'b0;
            fail           <= 1'b0;
            mask           <= '0;
            data_valid     <= '0;
            for (int dq = 0; dq < DQ_COUNT; dq++) begin
                vref[dq*VREF_BITS +: VREF_BITS]            <= VREF_MID;
                deskew_target[dq*DESKEW_BITS +: DESKEW_BITS] <= DESKEW_MID;
                slip[dq*SLIP_BITS +: SLIP_BITS]            <= '0;
            end
        end else begin
            step_words <= in_step ? step_words + 16'd1 : 16'd0;

            // Software writes. Training owns the codes while it runs, and a
            // DESKEW write outside training walks and then finds SLIP again.
            if (!busy || relock) begin
                for (int dq = 0; dq < DQ_COUNT; dq++) begin
                    if (vref_write[dq])   vref[dq*VREF_BITS +: VREF_BITS] <= code_write;
                    if (slip_write[dq])   slip[dq*SLIP_BITS +: SLIP_BITS] <= code_write[SLIP_BITS-1:0];
                    if (deskew_write[dq]) deskew_target[dq*DESKEW_BITS +: DESKEW_BITS] <= code_write;
                end
                data_valid     <= data_valid & ~deskew_write;
                relock_request <= relock_request | deskew_write;
            end

            case (state)

                IDLE: ;

                // Let stelpa_txclk switch its mux and release its dividers
                STAGGER:
                    word_count <= word_count + 6'd1;

                STEP_START: begin
                    index      <= '0;
                    error_seen <= '0;
                    state      <= APPLY;
                end

                APPLY: begin
                    for (int dq = 0; dq < DQ_COUNT; dq++)
                        if (active[dq])
                            case (step)
                                COARSE: begin
                                    deskew_target[dq*DESKEW_BITS +: DESKEW_BITS] <= 7'(index * COARSE_STEP);
                                    vref[dq*VREF_BITS +: VREF_BITS]              <= VREF_MID;
                                end
                                VREF_SWEEP:   vref[dq*VREF_BITS +: VREF_BITS] <= index;
                                DESKEW_SWEEP: deskew_target[dq*DESKEW_BITS +: DESKEW_BITS] <= index;
                                SLIP_SEARCH:
                                    if (!slip_found[dq]) slip[dq*SLIP_BITS +: SLIP_BITS] <= index[SLIP_BITS-1:0];
                            endcase
                    state <= WALK;
                end

                WALK:
                    if ((walking & active) == 0) begin
                        word_count <= '0;
                        state      <= SETTLE;
                    end

                SETTLE:
                    if (settle_done) begin
                        word_count <= '0;
                        error_seen <= '0;
                        state      <= DWELL;
                    end else begin
                        word_count <= word_count + 6'd1;
                    end

                DWELL: begin
                    error_seen <= error_seen | (step == SLIP_SEARCH ? align_error : sweep_error);
                    word_count <= word_count + 6'd1;
                    if (dwell_done) state <= RECORD;
                end

                RECORD: begin
                    if (step == SLIP_SEARCH)
                        slip_found <= slip_found | (active & ~error_seen);
                    error_seen <= '0;
                    if (index == last_index
                        || (step == SLIP_SEARCH && (active & ~(slip_found | ~error_seen)) == 0))
                        state <= STEP_END;
                    else begin
                        index <= index + 7'd1;
                        state <= APPLY;
                    end
                end

                // Window and slip results are registered by now
                STEP_END: state <= STEP_START;

                default: state <= IDLE;

            endcase

            // Entries, step results and exits, in order of priority
            if (stagger_change) begin
                state          <= STAGGER;
                word_count     <= '0;
                step_words     <= '0;
                busy           <= 1'b1;
                done           <= 1'b0;
                relock         <= 1'b0;
                data_valid     <= '0;
                relock_request <= '0;
            end else if (start || stagger_released) begin
                state          <= STEP_START;
                step           <= COARSE;
                step_words     <= '0;
                busy           <= 1'b1;
                done           <= 1'b0;
                fail           <= 1'b0;
                mask           <= '0;
                relock         <= 1'b0;
                active         <= '1;
                slip_found     <= '0;
                data_valid     <= '0;
                relock_request <= '0;
                if (stagger_released)
                    for (int dq = 0; dq < DQ_COUNT; dq++) begin
                        vref[dq*VREF_BITS +: VREF_BITS]              <= VREF_MID;
                        deskew_target[dq*DESKEW_BITS +: DESKEW_BITS] <= DESKEW_MID;
                        slip[dq*SLIP_BITS +: SLIP_BITS]              <= '0;
                    end
            end else if (state == IDLE && relock_request != 0) begin
                state          <= STEP_START;
                step           <= SLIP_SEARCH;
                step_words     <= '0;
                busy           <= 1'b1;
                relock         <= 1'b1;
                mask           <= mask & ~(relock_request | deskew_write);
                active         <= relock_request | deskew_write;
                slip_found     <= '0;
                relock_request <= '0;
            end else if (relock && in_step && deskew_write != 0) begin
                // A DESKEW write during a slip search restarts it with that DQ added
                state          <= STEP_START;
                step_words     <= '0;
                active         <= active | deskew_write;
                mask           <= mask & ~deskew_write;
                slip_found     <= slip_found & ~deskew_write;
                relock_request <= '0;
            end else if (state == STEP_END) begin

                // Step results
                step_words <= '0;
                for (int dq = 0; dq < DQ_COUNT; dq++)
                    if (still_active[dq])
                        case (step)
                            COARSE: begin
                                deskew_target[dq*DESKEW_BITS +: DESKEW_BITS] <= complete_found[dq]
                                    ? 7'(complete_centre[dq] * COARSE_STEP)
                                    : 7'(open_centre[dq] * COARSE_STEP);
                            end
                            VREF_SWEEP:   vref[dq*VREF_BITS +: VREF_BITS] <= complete_centre[dq];
                            DESKEW_SWEEP: deskew_target[dq*DESKEW_BITS +: DESKEW_BITS] <= complete_centre[dq];
                            default: ;
                        endcase

                mask   <= mask | step_failed;
                active <= still_active;

                if (step == SLIP_SEARCH || still_active == 0) begin
                    state      <= IDLE;
                    busy       <= 1'b0;
                    done       <= 1'b1;
                    fail       <= (mask | step_failed) != 0;
                    data_valid <= data_valid | still_active;
                    relock     <= 1'b0;
                end else begin
                    step       <= step_t'(step + 2'd1);
                    slip_found <= '0;
                end
            end else if (timed_out) begin
                state      <= IDLE;
                busy       <= 1'b0;
                done       <= 1'b1;
                fail       <= 1'b1;
                step_words <= '0;
                relock     <= 1'b0;
                if (step == SLIP_SEARCH) begin
                    mask       <= mask | (active & ~slip_found);
                    data_valid <= data_valid | (active & slip_found);
                end else begin
                    mask <= mask | active;
                end
            end
        end

endmodule
