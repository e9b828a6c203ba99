`timescale 1ns/1ps

// Loop filter

module ebering_loop_filter #(
    parameter logic [7:0] RESET_TRK = 8'd128
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [15:0]        alpha,
    input  logic [15:0]        beta,
    input  logic [15:0]        gain,
    input  logic signed [15:0] trk_offset,
    input  logic               hold,
    input  logic               open_loop,
    input  logic               preload,
    input  logic [7:0]         preload_code,
    input  logic signed [8:0]  shift,
    // only the upper 11 bits reach the multipliers
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic signed [15:0] phi,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [7:0]         trk_next,
    output logic               rail,
    output logic [27:0]        integrator
);

    localparam logic [27:0] INTEGRATOR_MAX = 28'hfffffff;

    logic [31:0]        alpha_product;
    logic [31:0]        beta_product;
    logic [18:0]        alpha_scaled;
    logic [20:0]        beta_scaled;
    logic signed [10:0] phase;
    logic signed [41:0] moved;
    logic signed [41:0] base;
    logic signed [30:0] proportional;
    logic signed [32:0] increment;
    logic signed [41:0] code_sum;
    logic signed [41:0] code_whole;
    logic signed [41:0] integrator_sum;
    logic               code_low;
    logic               code_high;
    logic               integrator_low;
    logic               integrator_high;

    // Scale the gains to tracking LSBs
    // The products are registered, so they sit off the per-cycle path and a
    // change of ALPHA, BETA or GAIN takes effect one cycle later. GAIN is
    // Q11.5, so the scaled gains are Q11.8 and Q11.10.
    assign alpha_product = alpha * gain;
    assign beta_product  = beta * gain;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            alpha_scaled <= 19'd0;
            beta_scaled  <= 21'd0;
        end else begin
            alpha_scaled <= 19'(alpha_product >> 13);
            beta_scaled  <= 21'(beta_product >> 11);
        end
    end

    // Truncate the phase to 2^-11 cycle, finer than a TDC step at every corner
    assign phase = phi[15:5];

    // Select the integrator start, moved by a recentring
    assign moved = $signed({14'd0, integrator}) + (42'(shift) <<< 20);
    assign base  = preload ? $signed({14'd0, preload_code, 20'd0})
                 : (moved < 0) ? 42'sd0
                 : (moved > $signed({14'd0, INTEGRATOR_MAX})) ? $signed({14'd0, INTEGRATOR_MAX})
                 : moved;

    // Form both paths, LSB 2^-19 and 2^-21 of a code
    assign proportional = $signed({1'b0, alpha_scaled}) * phase;
    assign increment    = $signed({1'b0, beta_scaled}) * phase;

    // Sum and round the tracking code
    assign code_sum = base
                    + (open_loop ? 42'sd0 : (42'(proportional) <<< 1))
                    + (42'(trk_offset) <<< 20)
                    + 42'sd524288;
    assign code_whole = code_sum >>> 20;
    assign code_low   = code_whole < 0;
    assign code_high  = code_whole > 42'sd255;

    assign trk_next = code_low  ? 8'd0
                    : code_high ? 8'd255
                    : 8'(code_whole);

    // Integrate with clamping at the rails
    assign integrator_sum  = base + (42'(increment) >>> 1);
    assign integrator_low  = integrator_sum < 0;
    assign integrator_high = integrator_sum > $signed({14'd0, INTEGRATOR_MAX});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            integrator <= {RESET_TRK, 20'd0};
        else if (hold)
            integrator <= base[27:0];
        else if (integrator_low)
            integrator <= 28'd0;
        else if (integrator_high)
            integrator <= INTEGRATOR_MAX;
        else
            integrator <= integrator_sum[27:0];
    end

    assign rail = code_low || code_high || (!hold && (integrator_low || integrator_high));

endmodule
