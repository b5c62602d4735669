// Trim search
`timescale 1ns/1ps
module lc_calibration (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    input  logic       decide,
    input  logic       decision,
    input  logic       last,
    input  logic [1:0] average,
    output logic [5:0] trim,
    output logic       half,
    output logic       done
);
    logic [5:0] trial_bit;
    logic [6:0] setting;
    logic [9:0] sum;
    logic [5:0] code;
    logic [9:0] total;
    logic [6:0] steps;

    // Round the mean of the searches to half a step. Each search truncates, so its mean
    // lies half a step low, and 1.5 half steps go back in before the floor:
    // floor((2S + 1.5N)/N) half steps for N searches whose codes sum to S.
    always_comb begin
        code  = decision ? trim & ~trial_bit : trim;
        total = sum + 10'(code);
        case (average)
            2'd0:    steps = {code, 1'b1};
            2'd1:    steps = 7'((total + 10'd3) >> 1);
            default: steps = 7'((total + 10'd12) >> 3);
        endcase
    end

    // Search with the half cell off from code 32, and keep the setting in use on trim and
    // half outside the searches. The last search replaces it with the rounded mean, so the
    // largest code whose output stays at or below vref lands within half a step.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            trim      <= 6'd32;
            half      <= 1'b0;
            done      <= 1'b0;
            trial_bit <= 6'd0;
            setting   <= {6'd32, 1'b0};
            sum       <= '0;
        end else if (start) begin
            trim      <= 6'd32;
            half      <= 1'b0;
            trial_bit <= 6'd32;
        end else if (decide && trial_bit != 6'd0) begin
            trial_bit <= trial_bit >> 1;
            if (trial_bit != 6'd1)
                trim <= code | (trial_bit >> 1);
            else if (last) begin
                {trim, half} <= steps;
                setting      <= steps;
                sum          <= '0;
                done         <= 1'b1;
            end else begin
                {trim, half} <= setting;
                sum          <= total;
            end
        end
    end
endmodule
