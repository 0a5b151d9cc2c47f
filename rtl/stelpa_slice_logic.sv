// ============================================================================
// stelpa_slice_logic.sv  Training, PRBS and gearboxes of 16 DQ
// ============================================================================

`timescale 1ps/1ps

module stelpa_slice_logic
    import stelpa_pkg::*;
(
    // Clocks from stelpa_txclk and reset
    input  logic                            word_clk,
    input  logic                            ck200,
    input  logic                            ckr200,
    input  logic                            por,

    // Register port, on the word clock
    input  logic                            reg_valid,
    input  logic                            reg_write,
    input  logic [7:0]                      reg_address,
    input  logic [15:0]                     reg_write_data,
    output logic [31:0]                     reg_read_data,

    // Core words, bit 0 first on the line
    input  logic [DQ_COUNT*WORD_BITS-1:0]   tx_word,
    output logic [DQ_COUNT*WORD_BITS-1:0]   rx_word,
    output logic [DQ_COUNT-1:0]             data_valid,

    // Serializers and deserializers
    output logic [DQ_COUNT*8-1:0]           tx_byte,
    input  logic [DQ_COUNT*8-1:0]           rx_byte,
    input  logic [DQ_COUNT-1:0]             rx_byte_clock,

    // Analog codes
    output logic [DQ_COUNT*VREF_BITS-1:0]   vref_code,
    output logic [DQ_COUNT*DESKEW_BITS-1:0] deskew_code,
    output logic [TAP_BITS-1:0]             tap_code,
    output logic                            stagger_select
);

    // ------------------------------------------------------------------------
    // Word-clock reset
    // ------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset;

    always_ff @(posedge word_clk or posedge por)
        if (por) reset_sync <= 2'b11;
        else     reset_sync <= {reset_sync[0], 1'b0};

    assign reset = reset_sync[1];

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic                            prbs_enable;
    logic [15:0]                     timeout;
    logic                            start;
    logic                            stagger_change;
    logic [DQ_COUNT-1:0]             vref_write;
    logic [DQ_COUNT-1:0]             deskew_write;
    logic [DQ_COUNT-1:0]             slip_write;
    logic [6:0]                      code_write;
    logic                            busy;
    logic [DQ_COUNT-1:0]             trained;
    logic [DQ_COUNT-1:0]             prbs_select;
    logic                            done;
    logic                            fail;
    logic [DQ_COUNT-1:0]             mask;
    logic [DQ_COUNT*DESKEW_BITS-1:0] deskew_target;
    logic [DQ_COUNT*SLIP_BITS-1:0]   slip;

    stelpa_train_regs registers (
        .clk            (word_clk),
        .reset          (reset),
        .reg_valid      (reg_valid),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .prbs_enable    (prbs_enable),
        .stagger        (stagger_select),
        .tap            (tap_code),
        .timeout        (timeout),
        .start          (start),
        .stagger_change (stagger_change),
        .vref_write     (vref_write),
        .deskew_write   (deskew_write),
        .slip_write     (slip_write),
        .code_write     (code_write),
        .busy           (busy),
        .done           (done),
        .fail           (fail),
        .mask           (mask),
        .data_valid     (trained),
        .vref           (vref_code),
        .deskew         (deskew_target),
        .slip           (slip)
    );

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic [DQ_COUNT-1:0] sweep_error;
    logic [DQ_COUNT-1:0] align_error;
    logic [DQ_COUNT-1:0] walking;
    logic [DQ_COUNT-1:0] fifo_reset;

    stelpa_train_seq sequencer (
        .clk            (word_clk),
        .reset          (reset),
        .start          (start),
        .stagger_change (stagger_change),
        .timeout        (timeout),
        .vref_write     (vref_write),
        .deskew_write   (deskew_write),
        .slip_write     (slip_write),
        .code_write     (code_write),
        .sweep_error    (sweep_error),
        .align_error    (align_error),
        .walking        (walking),
        .vref           (vref_code),
        .deskew_target  (deskew_target),
        .slip           (slip),
        .fifo_reset     (fifo_reset),
        .busy           (busy),
        .done           (done),
        .fail           (fail),
        .mask           (mask),
        .data_valid     (trained),
        .prbs_select    (prbs_select)
    );

    // ------------------------------------------------------------------------
    // Reference delay
    // ------------------------------------------------------------------------

    // The reference generators start COMMON_WORD_DELAY words after the
    // transmit generators, so every DQ is aligned to the same word delay.
    logic [3:0] reference_hold;
    logic       reference_run;

    assign reference_run = reference_hold == 4'(COMMON_WORD_DELAY);

    always_ff @(posedge word_clk or posedge reset)
        if (reset)               reference_hold <= '0;
        else if (!reference_run) reference_hold <= reference_hold + 4'd1;

    // ------------------------------------------------------------------------
    // Per-DQ PRBS, checkers, deskew walk and receive gearbox
    // ------------------------------------------------------------------------

    logic [DQ_COUNT*WORD_BITS-1:0] prbs_word;
    logic [DQ_COUNT*WORD_BITS-1:0] send_word;

    for (genvar dq = 0; dq < DQ_COUNT; dq++) begin : lane

        logic [WORD_BITS-1:0]         reference_word;
        logic [WORD_BITS-1:0]         received;
        logic                         prbs_sent;
        logic [COMMON_WORD_DELAY-1:0] core_sent;

        assign prbs_sent = prbs_enable || prbs_select[dq];
        assign send_word[dq*WORD_BITS +: WORD_BITS] = prbs_sent ? prbs_word[dq*WORD_BITS +: WORD_BITS]
                                                                : tx_word[dq*WORD_BITS +: WORD_BITS];

        // Data valid waits until the words coming back are core words again,
        // because PRBS from training is still in flight for the common delay.
        always_ff @(posedge word_clk or posedge reset)
            if (reset) core_sent <= '0;
            else       core_sent <= {core_sent[COMMON_WORD_DELAY-2:0], !prbs_sent};

        assign data_valid[dq] = trained[dq] && core_sent[COMMON_WORD_DELAY-1];

        stelpa_prbs7_gen #(.SEED(prbs_seed(dq))) generator (
            .clk    (word_clk),
            .reset  (reset),
            .enable (1'b1),
            .word   (prbs_word[dq*WORD_BITS +: WORD_BITS])
        );

        stelpa_prbs7_gen #(.SEED(prbs_seed(dq))) reference (
            .clk    (word_clk),
            .reset  (reset),
            .enable (reference_run),
            .word   (reference_word)
        );

        stelpa_prbs7_check prbs_check (
            .clk    (word_clk),
            .reset  (reset),
            .word   (received),
            .error  (sweep_error[dq])
        );

        always_ff @(posedge word_clk or posedge reset)
            if (reset) align_error[dq] <= 1'b0;
            else       align_error[dq] <= received != reference_word;

        stelpa_deskew_walk walker (
            .clk     (word_clk),
            .reset   (reset),
            .target  (deskew_target[dq*DESKEW_BITS +: DESKEW_BITS]),
            .code    (deskew_code[dq*DESKEW_BITS +: DESKEW_BITS]),
            .walking (walking[dq])
        );

        // One gearbox a DQ, so each FIFO is reset on its own
        stelpa_rx_gearbox #(.NUM_DQ(1)) receiver (
            .word_clk   (word_clk),
            .ckr200     (ckr200),
            .reset      (por),
            .fifo_reset (fifo_reset[dq]),
            .qck        (rx_byte_clock[dq]),
            .q          (rx_byte[dq*8 +: 8]),
            .slip       (slip[dq*SLIP_BITS +: SLIP_BITS]),
            .word_out   (received)
        );

        assign rx_word[dq*WORD_BITS +: WORD_BITS] = received;
    end

    // ------------------------------------------------------------------------
    // Transmit gearbox
    // ------------------------------------------------------------------------

    stelpa_tx_gearbox #(.NUM_DQ(DQ_COUNT)) transmitter (
        .word_clk (word_clk),
        .ck200    (ck200),
        .reset    (por),
        .word     (send_word),
        .d        (tx_byte)
    );

endmodule
