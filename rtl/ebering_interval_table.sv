`timescale 1ns/1ps

// TDC interval table

module ebering_interval_table #(
    parameter logic [63:0] RESET_WIDTHS = {8{8'd71}},
    parameter logic [15:0] RESET_NORM   = 16'd7384,
    parameter logic [11:0] RESET_FCW    = 12'ha00
) (
    input  logic        clk,
    input  logic        rst_n,
    // learning from the sweep
    input  logic        learn,
    input  logic        learn_clear,
    input  logic        learn_commit,
    input  logic [2:0]  interval,
    input  logic        valid,
    // drift in lock, from the interval before the last tap
    input  logic        drift,
    input  logic [4:0]  span,
    input  logic        span_valid,
    // register access and FCW, Q4.8
    input  logic        write,
    input  logic [2:0]  write_index,
    input  logic [7:0]  write_width,
    input  logic [11:0] fcw,
    input  logic        fcw_change,
    output logic [63:0] widths,
    output logic [15:0] norm,
    output logic        busy
);

    // Fewest samples in an interval for a learnt width
    localparam logic [9:0] ENOUGH = 10'd4;

    // Spans averaged for each drift estimate
    localparam logic [7:0] SPANS = 8'd255;

    typedef enum logic [2:0] {IDLE, WIDTH, TOTAL, SCALE, DRIFT, FOLLOW} step_t;

    step_t       step;
    logic [9:0]  hits [8];
    logic [14:0] sums [8];
    logic [2:0]  index;
    logic        enough;
    logic [15:0] norm_table;
    logic [11:0] fcw_table;
    logic        rescale;
    logic        retotal;
    logic [10:0] total;
    logic [15:0] norm_reference;
    logic [7:0]  span_count;
    logic [12:0] span_sum;
    logic [15:0] width_sum;
    logic [2:0]  interval_before;
    logic [7:0]  width_before;
    logic [15:0] difference;
    logic        drift_held;
    logic [15:0] drift_reference;
    logic [15:0] drift_estimate;
    logic [15:0] norm_locked;
    logic [15:0] factor_left;
    logic [15:0] factor_right;

    logic        divide;
    logic [33:0] dividend;
    logic [20:0] divisor;
    logic [4:0]  bits;
    logic [15:0] quotient;
    logic        divider_busy;
    logic        divider_done;

    // Accumulate the spans seen of each interval
    // Where E changed twice in the fine word, the distance between the changes is
    // the width of the interval before the last tap, a whole number of steps
    // that reads one or the other side of the width as the phase sweeps, so the
    // mean span is the width itself.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < 8; k++) begin
                hits[k] <= 10'd0;
                sums[k] <= 15'd0;
            end
        end else if (learn_clear) begin
            for (int k = 0; k < 8; k++) begin
                hits[k] <= 10'd0;
                sums[k] <= 15'd0;
            end
        end else if (learn && valid && span_valid && hits[interval_before] != 10'h3ff) begin
            hits[interval_before] <= hits[interval_before] + 10'd1;
            sums[interval_before] <= sums[interval_before] + 15'(span);
        end
    end

    always_comb begin
        enough = 1'b1;
        total  = 11'd0;
        for (int k = 0; k < 8; k++) begin
            enough = enough && hits[k] >= ENOUGH;
            total  = total + 11'(widths[8 * k +: 8]);
        end
    end

    // Sum the spans seen in lock against the table's widths
    // In lock the reference edge sits at one phase, so each span reads the
    // same interval's width to within one step; the sum over many spans
    // follows the drift of the fine step with temperature.
    assign interval_before = interval - 3'd1;
    assign width_before    = widths[8 * interval_before +: 8];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            span_count <= 8'd0;
            span_sum   <= 13'd0;
            width_sum  <= 16'd0;
        end else if (!drift || step == DRIFT) begin
            span_count <= 8'd0;
            span_sum   <= 13'd0;
            width_sum  <= 16'd0;
        end else if (span_valid && valid && span_count != SPANS) begin
            span_count <= span_count + 8'd1;
            span_sum   <= span_sum + 13'(span);
            width_sum  <= width_sum + 16'(width_before);
        end
    end

    // Divide for the widths, NORM and its FCW scaling
    ebering_divider divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (divide),
        .dividend (dividend),
        .divisor  (divisor),
        .bits     (bits),
        .quotient (quotient),
        .busy     (divider_busy),
        .done     (divider_done)
    );

    // One multiplier serves both rescalings
    assign factor_left  = (step == DRIFT) ? norm_reference : (step == FOLLOW) ? norm_locked : norm_table;
    assign factor_right = (step == DRIFT) ? width_sum : (step == FOLLOW) ? drift_estimate : {4'd0, fcw};
    assign difference   = (drift_estimate > drift_reference) ? drift_estimate - drift_reference
                                                             : drift_reference - drift_estimate;

    always_comb begin
        dividend = 34'd0;
        divisor  = 21'd1;
        bits     = 5'd16;
        case (step)
            WIDTH: begin
                dividend = 34'({sums[index], 3'd0});
                divisor  = 21'(hits[index]);
                bits     = 5'd8;
            end
            TOTAL: begin
                dividend = 34'd1 << 22;
                divisor  = 21'(total);
            end
            SCALE: begin
                dividend = 34'(factor_left) * 34'(factor_right);
                divisor  = 21'(fcw_table);
            end
            DRIFT: begin
                dividend = 34'(factor_left) * 34'(factor_right);
                divisor  = 21'({span_sum, 3'd0});
            end
            FOLLOW: begin
                dividend = 34'(factor_left) * 34'(factor_right);
                divisor  = 21'(drift_reference);
            end
            default: ;
        endcase
    end

    // Sequence the updates
    // A learnt table or a written width gives a new NORM for the FCW of the
    // moment; an FCW change rescales NORM by the ratio of the FCWs, because
    // the widths in fine steps follow the DCO period.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step       <= IDLE;
            index      <= 3'd0;
            divide     <= 1'b0;
            widths     <= RESET_WIDTHS;
            norm_table <= RESET_NORM;
            fcw_table  <= RESET_FCW;
            norm       <= RESET_NORM;
            norm_reference <= RESET_NORM;
            drift_held      <= 1'b0;
            drift_reference <= 16'd0;
            drift_estimate  <= 16'd0;
            norm_locked     <= RESET_NORM;
            rescale    <= 1'b0;
            retotal    <= 1'b0;
        end else begin
            divide <= 1'b0;
            if (write) begin
                widths[8 * write_index +: 8] <= write_width;
                retotal <= 1'b1;
            end
            if (fcw_change)
                rescale <= 1'b1;
            if (!drift)
                drift_held <= 1'b0;
            case (step)
                IDLE: begin
                    if (learn_commit && enough) begin
                        step   <= WIDTH;
                        index  <= 3'd0;
                        divide <= 1'b1;
                    end else if (retotal) begin
                        step    <= TOTAL;
                        retotal <= 1'b0;
                    end else if (rescale) begin
                        step    <= SCALE;
                        rescale <= 1'b0;
                        divide  <= 1'b1;
                    end else if (drift && span_count == SPANS) begin
                        step   <= DRIFT;
                        divide <= 1'b1;
                    end
                end
                WIDTH: if (divider_done) begin
                    widths[8 * index +: 8] <= quotient[7:0];
                    index <= index + 3'd1;
                    if (index == 3'd7)
                        step <= TOTAL;
                    else
                        divide <= 1'b1;
                end
                TOTAL: begin
                    if (!divide && !divider_busy && !divider_done)
                        divide <= 1'b1;
                    if (divider_done) begin
                        norm_table     <= quotient;
                        norm_reference <= quotient;
                        norm           <= quotient;
                        fcw_table      <= fcw;
                        step       <= IDLE;
                    end
                end
                SCALE: if (divider_done) begin
                    norm_reference <= quotient;
                    norm           <= quotient;
                    step           <= IDLE;
                end

                // Compare the estimate with the first one in this lock
                // At a fixed lock phase every span can read the same step short or
                // long, up to 1/5 of the shortest interval at slow, 600 MHz, so only
                // the change from the first estimate is followed, and only beyond 3/16.
                DRIFT: if (divider_done) begin
                    if (!drift_held) begin
                        drift_held      <= 1'b1;
                        drift_reference <= quotient;
                        norm_locked     <= norm;
                        step            <= IDLE;
                    end else begin
                        drift_estimate <= quotient;
                        step           <= FOLLOW;
                    end
                end
                FOLLOW: begin
                    if (!divide && !divider_busy && !divider_done) begin
                        if (difference > {4'd0, drift_reference[15:4]} + {3'd0, drift_reference[15:3]})
                            divide <= 1'b1;
                        else
                            step <= IDLE;
                    end
                    if (divider_done) begin
                        norm <= quotient;
                        step <= IDLE;
                    end
                end
                default: step <= IDLE;
            endcase
        end
    end


    assign busy = step != IDLE || learn_commit;

endmodule
