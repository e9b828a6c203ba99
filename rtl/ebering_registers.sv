`timescale 1ns/1ps

// Register block

module ebering_registers #(
    parameter logic [5:0]  RESET_ACQ          = 6'd32,
    parameter logic [7:0]  RESET_TRK          = 8'd128,
    parameter logic [15:0] RESET_PHASE_OFFSET = 16'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    input  logic [5:0]  live_acq,
    input  logic [7:0]  live_trk,
    input  logic [15:0] live_gain,
    input  logic [15:0] phase_error,
    input  logic [15:0] table_data,
    input  logic [2:0]  state,
    input  logic        lock,
    input  logic        loss_event,
    input  logic        rail_event,
    input  logic        fail_event,
    input  logic        tdc_event,
    input  logic        recentre_event,

    output logic        enable,
    output logic        manual,
    output logic        open_loop,
    output logic        restart,
    output logic        recalibrate,
    output logic [3:0]  fcw_int,
    output logic [15:0] fcw_frac,
    output logic [15:0] alpha,
    output logic [15:0] beta,
    output logic [15:0] bias_wait,
    output logic [13:0] lock_cfg,
    output logic [5:0]  code_acq,
    output logic [7:0]  code_trk,
    output logic [15:0] trk_offset,
    output logic        gain_write,
    output logic [4:0]  table_index,
    output logic        table_write,
    output logic [15:0] phase_offset,
    output logic        fcw_change,
    output logic [19:0] fcw_previous
);

    localparam logic [3:0] CTRL         = 4'd0;
    localparam logic [3:0] FCW_INT      = 4'd1;
    localparam logic [3:0] FCW_FRAC     = 4'd2;
    localparam logic [3:0] ALPHA        = 4'd3;
    localparam logic [3:0] BETA         = 4'd4;
    localparam logic [3:0] BIAS_WAIT    = 4'd5;
    localparam logic [3:0] LOCK_CFG     = 4'd6;
    localparam logic [3:0] CODES        = 4'd7;
    localparam logic [3:0] TRK_OFFSET   = 4'd8;
    localparam logic [3:0] STATUS       = 4'd9;
    localparam logic [3:0] GAIN         = 4'd10;
    localparam logic [3:0] CAL_INDEX    = 4'd11;
    localparam logic [3:0] CAL_DATA     = 4'd12;
    localparam logic [3:0] PHASE_ERROR  = 4'd13;
    localparam logic [3:0] PHASE_OFFSET = 4'd14;

    logic [3:0]  fcw_shadow;
    logic        frac_write;
    logic        fcw_valid;
    logic        status_write;
    logic        loss_seen;
    logic        fcw_refused;
    logic        rail_seen;
    logic        fail_seen;
    logic        tdc_seen;
    logic [6:0]  recentrings;

    // Check the whole FCW, fraction included, against 8 to 12
    // FCW_INT only fills its shadow; the FCW_FRAC write commits both as one change.
    assign frac_write   = reg_we && reg_addr == FCW_FRAC;
    assign fcw_valid    = fcw_shadow >= 4'd8
                       && (fcw_shadow < 4'd12 || (fcw_shadow == 4'd12 && reg_wdata == 16'd0));
    assign status_write = reg_we && reg_addr == STATUS;
    assign gain_write   = reg_we && reg_addr == GAIN;
    assign table_write  = reg_we && reg_addr == CAL_DATA;

    // Write the settings
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable       <= 1'b0;
            manual       <= 1'b0;
            open_loop    <= 1'b0;
            restart      <= 1'b0;
            recalibrate  <= 1'b0;
            fcw_shadow   <= 4'd10;
            fcw_int      <= 4'd10;
            fcw_frac     <= 16'd0;
            alpha        <= 16'd9830;
            beta         <= 16'd197;
            bias_wait    <= 16'd64;
            lock_cfg     <= 14'h1420;
            code_acq     <= RESET_ACQ;
            code_trk     <= RESET_TRK;
            trk_offset   <= 16'd0;
            table_index  <= 5'd0;
            phase_offset <= RESET_PHASE_OFFSET;
        end else begin
            restart     <= 1'b0;
            recalibrate <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    CTRL: begin
                        enable      <= reg_wdata[0];
                        manual      <= reg_wdata[1];
                        open_loop   <= reg_wdata[2];
                        restart     <= reg_wdata[3];
                        recalibrate <= reg_wdata[4];
                    end
                    FCW_INT:      fcw_shadow <= reg_wdata[3:0];
                    FCW_FRAC: if (fcw_valid) begin
                        fcw_int  <= fcw_shadow;
                        fcw_frac <= reg_wdata;
                    end
                    ALPHA:        alpha <= reg_wdata;
                    BETA:         beta <= reg_wdata;
                    BIAS_WAIT:    bias_wait <= reg_wdata;
                    LOCK_CFG:     lock_cfg <= reg_wdata[13:0];
                    CODES: begin
                        code_acq <= reg_wdata[13:8];
                        code_trk <= reg_wdata[7:0];
                    end
                    TRK_OFFSET:   trk_offset <= reg_wdata;
                    CAL_INDEX:    table_index <= reg_wdata[4:0];
                    PHASE_OFFSET: phase_offset <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    // Flag an accepted change of FCW, with the value it replaced
    // Only bits [3:0] of FCW_INT reach the shadow. A value above 15 is flagged
    // when it is written, and the next FCW_FRAC write commits its low bits if
    // they lie within 8 to 12.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fcw_change   <= 1'b0;
            fcw_previous <= 20'ha0000;
        end else begin
            fcw_change   <= frac_write && fcw_valid && {fcw_shadow, reg_wdata} != {fcw_int, fcw_frac};
            if (frac_write)
                fcw_previous <= {fcw_int, fcw_frac};
        end
    end

    // Hold the sticky flags until written with a one
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            loss_seen   <= 1'b0;
            fcw_refused <= 1'b0;
            rail_seen   <= 1'b0;
            fail_seen   <= 1'b0;
            tdc_seen    <= 1'b0;
            recentrings <= 7'd0;
        end else begin
            loss_seen   <= (loss_seen && !(status_write && reg_wdata[4])) || loss_event;
            fcw_refused <= (fcw_refused && !(status_write && reg_wdata[5]))
                        || (frac_write && !fcw_valid)
                        || (reg_we && reg_addr == FCW_INT && reg_wdata > 16'd15);
            rail_seen   <= (rail_seen && !(status_write && reg_wdata[6])) || rail_event;
            fail_seen   <= (fail_seen && !(status_write && reg_wdata[7])) || fail_event;
            tdc_seen    <= (tdc_seen && !(status_write && reg_wdata[8])) || tdc_event;
            if (status_write && reg_wdata[9])
                recentrings <= 7'd0;
            else if (recentre_event && recentrings != 7'd127)
                recentrings <= recentrings + 7'd1;
        end
    end

    // Read back
    always_comb begin
        case (reg_addr)
            CTRL:         reg_rdata = {11'd0, recalibrate, restart, open_loop, manual, enable};
            FCW_INT:      reg_rdata = {12'd0, fcw_shadow};
            FCW_FRAC:     reg_rdata = fcw_frac;
            ALPHA:        reg_rdata = alpha;
            BETA:         reg_rdata = beta;
            BIAS_WAIT:    reg_rdata = bias_wait;
            LOCK_CFG:     reg_rdata = {2'd0, lock_cfg};
            CODES:        reg_rdata = {2'd0, live_acq, live_trk};
            TRK_OFFSET:   reg_rdata = trk_offset;
            STATUS:       reg_rdata = {recentrings, tdc_seen, fail_seen, rail_seen, fcw_refused,
                                       loss_seen, lock, state};
            GAIN:         reg_rdata = live_gain;
            CAL_INDEX:    reg_rdata = {11'd0, table_index};
            CAL_DATA:     reg_rdata = table_data;
            PHASE_ERROR:  reg_rdata = phase_error;
            PHASE_OFFSET: reg_rdata = phase_offset;
            default:      reg_rdata = 16'd0;
        endcase
    end

endmodule
