// ============================================================================
// stelpa_pkg.sv  PRBS7 seeds, register map and training constants
// ============================================================================

`timescale 1ps/1ps

package stelpa_pkg;

    // ------------------------------------------------------------------------
    // Slice widths
    // ------------------------------------------------------------------------

    localparam int DQ_COUNT    = 16;
    localparam int WORD_BITS   = 16;
    localparam int VREF_BITS   = 7;
    localparam int DESKEW_BITS = 7;
    localparam int SLIP_BITS   = 5;
    localparam int TAP_BITS    = 5;

    // ------------------------------------------------------------------------
    // PRBS7
    // ------------------------------------------------------------------------

    // x^7 + x^6 + 1, so b[n] = b[n-6] ^ b[n-7]. The state holds the last
    // seven bits with the oldest in bit 0, and bit 0 of a word leaves first.
    localparam logic [7:0] PRBS_POLYNOMIAL = 8'b1100_0001;
    localparam int         PRBS_PERIOD     = 127;

    // DQ n starts 30 n bits (mod 127) into the sequence that the all-ones
    // state begins. Pair mates and both neighbours sit 30 bits or more apart
    // and any two DQ at least 7 bits apart.
    localparam int PRBS_OFFSET_STEP = 30;

    function automatic logic [6:0] prbs_seed(input int dq);
        case (dq)
            //  seed         offset (bits)
            0 : return 7'h7F;  //   0
            1 : return 7'h1E;  //  30
            2 : return 7'h05;  //  60
            3 : return 7'h6F;  //  90
            4 : return 7'h2A;  // 120
            5 : return 7'h14;  //  23
            6 : return 7'h79;  //  53
            7 : return 7'h35;  //  83
            8 : return 7'h33;  // 113
            9 : return 7'h18;  //  16
            10: return 7'h2E;  //  46
            11: return 7'h59;  //  76
            12: return 7'h5D;  // 106
            13: return 7'h10;  //   9
            14: return 7'h34;  //  39
            15: return 7'h11;  //  69
            default: return 7'h7F;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Register map
    // ------------------------------------------------------------------------

    localparam logic [7:0] REG_CTRL    = 8'h00;
    localparam logic [7:0] REG_TAP     = 8'h01;
    localparam logic [7:0] REG_TIMEOUT = 8'h02;
    localparam logic [7:0] REG_STATUS  = 8'h03;
    localparam logic [7:0] REG_VALID   = 8'h04;
    localparam logic [7:0] REG_VREF    = 8'h10;
    localparam logic [7:0] REG_DESKEW  = 8'h20;
    localparam logic [7:0] REG_SLIP    = 8'h30;

    localparam int CTRL_START   = 0;
    localparam int CTRL_PRBS    = 1;
    localparam int CTRL_STAGGER = 2;

    localparam int STATUS_BUSY = 0;
    localparam int STATUS_DONE = 1;
    localparam int STATUS_FAIL = 2;
    localparam int STATUS_MASK = 16;

    // ------------------------------------------------------------------------
    // Reset values
    // ------------------------------------------------------------------------

    localparam logic                   RESET_STAGGER = 1'b1;
    localparam logic [15:0]            RESET_TIMEOUT = 16'd8192;
    localparam logic [VREF_BITS-1:0]   VREF_MID      = 7'd64;
    localparam logic [DESKEW_BITS-1:0] DESKEW_MID    = 7'd64;

    // ------------------------------------------------------------------------
    // Training
    // ------------------------------------------------------------------------

    localparam int SETTLE_WORDS        = 8;
    localparam int DWELL_WORDS         = 32;
    localparam int FIFO_RESET_WORDS    = 2;
    localparam int COARSE_STEP         = 8;
    localparam int COARSE_CODES        = 16;
    localparam int STAGGER_HOLD_WORDS  = 16;
    // Word delay at which every DQ meets its reference generator. The path
    // from generator to checker is 109 to 122 bits at slip 0 with 4 bits of
    // line delay, so 8 words leave about 12 bits of slip for longer lines.
    localparam int COMMON_WORD_DELAY   = 8;

endpackage
