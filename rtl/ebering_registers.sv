`timescale 1ns/1ps

// Register block

module ebering_registers #(
    parameter logic [5:0]  RESET_ACQ          = 6'd32,
    parameter logic [7:0]  RESET_TRK          = 8'd128,
    parameter logic [15:0] RESET_NORM         = 16'd7340,
    parameter logic [63:0] RESET_WIDTHS       = {8{8'd71}},
    parameter logic [15:0] RESET_GAIN         = 16'd20000,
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
    input  logic [15:0] phase_error,
    input  logic [2:0]  state,
    input  logic        lock,
    input  logic        rail_event,
    input  logic        bubble_event,
    input  logic        saturated_event,

    output logic        enable,
    output logic        manual,
    output logic        open_loop,
    output logic        restart,
    output logic [3:0]  fcw_int,
    output logic [15:0] fcw_frac,
    output logic [15:0] alpha,
    output logic [15:0] beta,
    output logic [13:0] lock_cfg,
    output logic [5:0]  code_acq,
    output logic [7:0]  code_trk,
    output logic [15:0] trk_offset,
    output logic [15:0] gain,
    output logic [15:0] norm,
    output logic [15:0] phase_offset,
    output logic [63:0] widths,
    output logic        fcw_change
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
    localparam logic [3:0] NORM         = 4'd12;
    localparam logic [3:0] PHASE_ERROR  = 4'd13;
    localparam logic [3:0] PHASE_OFFSET = 4'd14;
    localparam logic [3:0] TDC_TABLE    = 4'd15;

    logic [15:0] bias_wait;
    logic        fcw_refused;
    logic        rail_seen;
    logic        bubble_seen;
    logic        saturated_seen;
    logic        int_write;
    logic        frac_write;
    logic        int_valid;
    logic        frac_valid;
    logic        fcw_refusal;
    logic        status_write;
    logic [2:0]  table_index;

    // Check the whole FCW, fraction included, against 8 to 12
    assign int_write    = reg_we && reg_addr == FCW_INT;
    assign frac_write   = reg_we && reg_addr == FCW_FRAC;
    assign int_valid    = reg_wdata >= 16'd8
                       && (reg_wdata < 16'd12 || (reg_wdata == 16'd12 && fcw_frac == 16'd0));
    assign frac_valid   = fcw_int < 4'd12 || reg_wdata == 16'd0;
    assign fcw_refusal  = (int_write && !int_valid) || (frac_write && !frac_valid);
    assign status_write = reg_we && reg_addr == STATUS;

    // Write the settings
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable       <= 1'b0;
            manual       <= 1'b0;
            open_loop    <= 1'b0;
            restart      <= 1'b0;
            fcw_int      <= 4'd10;
            fcw_frac     <= 16'd0;
            alpha        <= 16'd9830;
            beta         <= 16'd197;
            bias_wait    <= 16'd64;
            lock_cfg     <= 14'h1420;
            code_acq     <= RESET_ACQ;
            code_trk     <= RESET_TRK;
            trk_offset   <= 16'd0;
            gain         <= RESET_GAIN;
            norm         <= RESET_NORM;
            phase_offset <= RESET_PHASE_OFFSET;
            widths       <= RESET_WIDTHS;
            table_index  <= 3'd0;
        end else begin
            restart <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    CTRL: begin
                        enable    <= reg_wdata[0];
                        manual    <= reg_wdata[1];
                        open_loop <= reg_wdata[2];
                        restart   <= reg_wdata[3];
                    end
                    FCW_INT:      if (int_valid) fcw_int <= reg_wdata[3:0];
                    FCW_FRAC:     if (frac_valid) fcw_frac <= reg_wdata;
                    ALPHA:        alpha <= reg_wdata;
                    BETA:         beta <= reg_wdata;
                    BIAS_WAIT:    bias_wait <= reg_wdata;
                    LOCK_CFG:     lock_cfg <= reg_wdata[13:0];
                    CODES: begin
                        code_acq <= reg_wdata[13:8];
                        code_trk <= reg_wdata[7:0];
                    end
                    TRK_OFFSET:   trk_offset <= reg_wdata;
                    GAIN:         gain <= reg_wdata;
                    NORM:         norm <= reg_wdata;
                    PHASE_OFFSET: phase_offset <= reg_wdata;
                    TDC_TABLE: begin
                        table_index                       <= reg_wdata[15:13];
                        widths[8 * reg_wdata[15:13] +: 8] <= reg_wdata[7:0];
                    end
                    default: ;
                endcase
            end
        end
    end

    // Flag an accepted change of FCW
    // The flag is registered, so it comes in the first cycle that runs on the
    // new FCW.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            fcw_change <= 1'b0;
        else
            fcw_change <= (int_write && int_valid && reg_wdata[3:0] != fcw_int)
                       || (frac_write && frac_valid && reg_wdata != fcw_frac);
    end

    // Hold the sticky flags until written with a one
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fcw_refused    <= 1'b0;
            rail_seen      <= 1'b0;
            bubble_seen    <= 1'b0;
            saturated_seen <= 1'b0;
        end else begin
            fcw_refused    <= (fcw_refused && !(status_write && reg_wdata[5])) || fcw_refusal;
            rail_seen      <= (rail_seen && !(status_write && reg_wdata[6])) || rail_event;
            bubble_seen    <= (bubble_seen && !(status_write && reg_wdata[7])) || bubble_event;
            saturated_seen <= (saturated_seen && !(status_write && reg_wdata[8])) || saturated_event;
        end
    end

    // Read back
    always_comb begin
        case (reg_addr)
            CTRL:         reg_rdata = {12'd0, restart, open_loop, manual, enable};
            FCW_INT:      reg_rdata = {12'd0, fcw_int};
            FCW_FRAC:     reg_rdata = fcw_frac;
            ALPHA:        reg_rdata = alpha;
            BETA:         reg_rdata = beta;
            BIAS_WAIT:    reg_rdata = bias_wait;
            LOCK_CFG:     reg_rdata = {2'd0, lock_cfg};
            CODES:        reg_rdata = {2'd0, live_acq, live_trk};
            TRK_OFFSET:   reg_rdata = trk_offset;
            STATUS:       reg_rdata = {7'd0, saturated_seen, bubble_seen, rail_seen,
                                       fcw_refused, 1'b0, lock, state};
            GAIN:         reg_rdata = gain;
            NORM:         reg_rdata = norm;
            PHASE_ERROR:  reg_rdata = phase_error;
            PHASE_OFFSET: reg_rdata = phase_offset;
            TDC_TABLE:    reg_rdata = {table_index, 5'd0, widths[8 * table_index +: 8]};
            default:      reg_rdata = 16'd0;
        endcase
    end

endmodule
