`timescale 1ns/1ps

// Sequential divider

module ebering_divider (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [33:0] dividend,
    input  logic [20:0] divisor,
    // quotient bits wanted, at most 16; the quotient saturates above them
    input  logic [4:0]  bits,
    output logic [15:0] quotient,
    output logic        busy,
    output logic        done
);

    logic [33:0] remainder;
    logic [20:0] held;
    logic [15:0] result;
    logic [4:0]  remaining;
    logic        overflow;
    // the top bits only hold the borrow
    /* verilator lint_off UNUSEDSIGNAL */
    logic [36:0] trial;
    /* verilator lint_on UNUSEDSIGNAL */

    // Try the divisor at the next quotient bit
    assign trial = {3'd0, remainder} - ({16'd0, held} << (remaining - 5'd1));

    // Restoring division, one quotient bit a cycle
    // The quotient saturates when the dividend holds more than the wanted bits,
    // and a zero divisor reads as saturation.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= 34'd0;
            held      <= 21'd0;
            result    <= 16'd0;
            remaining <= 5'd0;
            overflow  <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= dividend;
                held      <= divisor;
                result    <= 16'd0;
                remaining <= bits;
                overflow  <= divisor == 21'd0
                          || ({3'd0, dividend} >= ({16'd0, divisor} << bits));
                busy      <= 1'b1;
            end else if (busy) begin
                if (remaining == 5'd0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    remaining <= remaining - 5'd1;
                    if (!trial[36]) begin
                        remainder <= trial[33:0];
                        result    <= {result[14:0], 1'b1};
                    end else begin
                        result    <= {result[14:0], 1'b0};
                    end
                end
            end
        end
    end

    assign quotient = overflow ? ((bits >= 5'd16) ? 16'hffff : 16'((17'd1 << bits) - 17'd1)) : result;

endmodule
