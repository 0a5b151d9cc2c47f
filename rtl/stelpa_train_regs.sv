// ============================================================================
// stelpa_train_regs.sv  Training register port and decode
// ============================================================================

`timescale 1ps/1ps

module stelpa_train_regs
    import stelpa_pkg::*;
(
    input  logic                         clk,
    input  logic                         reset,

    // Register port
    input  logic                         reg_valid,
    input  logic                         reg_write,
    input  logic [7:0]                   reg_address,
    input  logic [15:0]                  reg_write_data,
    output logic [31:0]                  reg_read_data,

    // Control
    output logic                         prbs_enable,
    output logic                         stagger,
    output logic [TAP_BITS-1:0]          tap,
    output logic [15:0]                  timeout,
    output logic                         start,
    output logic                         stagger_change,

    // Code writes
    output logic [DQ_COUNT-1:0]          vref_write,
    output logic [DQ_COUNT-1:0]          deskew_write,
    output logic [DQ_COUNT-1:0]          slip_write,
    output logic [6:0]                   code_write,

    // Read back
    input  logic                         busy,
    input  logic                         done,
    input  logic                         fail,
    input  logic [DQ_COUNT-1:0]          mask,
    input  logic [DQ_COUNT-1:0]          data_valid,
    input  logic [DQ_COUNT*VREF_BITS-1:0]   vref,
    input  logic [DQ_COUNT*DESKEW_BITS-1:0] deskew,
    input  logic [DQ_COUNT*SLIP_BITS-1:0]   slip
);

    // ------------------------------------------------------------------------
    // Decode
    // ------------------------------------------------------------------------

    logic       write;
    logic [3:0] offset;
    logic [3:0] page;

    assign write      = reg_valid && reg_write;
    assign page       = reg_address[7:4];
    assign offset     = reg_address[3:0];
    assign code_write = reg_write_data[6:0];

    always_comb begin
        vref_write   = '0;
        deskew_write = '0;
        slip_write   = '0;
        if (write && page == REG_VREF[7:4])   vref_write[offset]   = 1'b1;
        if (write && page == REG_DESKEW[7:4]) deskew_write[offset] = 1'b1;
        if (write && page == REG_SLIP[7:4])   slip_write[offset]   = 1'b1;
    end

    // ------------------------------------------------------------------------
    // CTRL, TAP, TIMEOUT
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            prbs_enable    <= 1'b0;
            stagger        <= RESET_STAGGER;
            tap            <= '0;
            timeout        <= RESET_TIMEOUT;
            start          <= 1'b0;
            stagger_change <= 1'b0;
        end else begin
            start          <= 1'b0;
            stagger_change <= 1'b0;
            if (write && reg_address == REG_CTRL) begin
                prbs_enable    <= reg_write_data[CTRL_PRBS];
                stagger        <= reg_write_data[CTRL_STAGGER];
                stagger_change <= reg_write_data[CTRL_STAGGER] != stagger;
                start          <= reg_write_data[CTRL_START]
                               && reg_write_data[CTRL_STAGGER] == stagger;
            end
            if (write && reg_address == REG_TAP)     tap     <= reg_write_data[TAP_BITS-1:0];
            if (write && reg_address == REG_TIMEOUT) timeout <= reg_write_data;
        end

    // ------------------------------------------------------------------------
    // Read back
    // ------------------------------------------------------------------------

    always_comb begin
        reg_read_data = '0;
        case (page)
            4'h0:
                case (offset)
                    REG_CTRL[3:0]:    reg_read_data = {29'd0, stagger, prbs_enable, 1'b0};
                    REG_TAP[3:0]:     reg_read_data = {27'd0, tap};
                    REG_TIMEOUT[3:0]: reg_read_data = {16'd0, timeout};
                    REG_STATUS[3:0]:  reg_read_data = {mask, 13'd0, fail, done, busy};
                    REG_VALID[3:0]:   reg_read_data = {16'd0, data_valid};
                    default:          reg_read_data = '0;
                endcase
            REG_VREF[7:4]:   reg_read_data = {25'd0, vref[offset*VREF_BITS +: VREF_BITS]};
            REG_DESKEW[7:4]: reg_read_data = {25'd0, deskew[offset*DESKEW_BITS +: DESKEW_BITS]};
            REG_SLIP[7:4]:   reg_read_data = {27'd0, slip[offset*SLIP_BITS +: SLIP_BITS]};
            default:         reg_read_data = '0;
        endcase
    end

endmodule
