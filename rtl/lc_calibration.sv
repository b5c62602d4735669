// Trim search
`timescale 1ns/1ps
module lc_calibration (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       decide,
    input  logic       decision,
    output logic [5:0] trim,
    output logic       half,
    output logic       done
);
    logic [5:0] trial_bit;

    // Keep the half cell off while searching and switch it on with done, so the
    // largest code whose output stays at or below vref lands within half a step.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            trim      <= 6'd32;
            trial_bit <= 6'd32;
            half      <= 1'b0;
            done      <= 1'b0;
        end else if (decide && !done) begin
            trial_bit <= trial_bit >> 1;
            trim      <= (decision ? trim & ~trial_bit : trim) | (trial_bit >> 1);
            if (trial_bit == 6'd1) begin
                half <= 1'b1;
                done <= 1'b1;
            end
        end
    end
endmodule
