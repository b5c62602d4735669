// Channel control
`timescale 1ns/1ps
module lc_control (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       decision,
    input  logic       sleep,
    input  logic       calibrate,
    input  logic [1:0] average,
    output logic       reset,
    output logic       reset_fine,
    output logic       row_enable,
    output logic       sample,
    output logic       flip,
    output logic       autozero,
    output logic       strobe,
    output logic       comparator_enable,
    output logic [5:0] trim,
    output logic       half,
    output logic       calibration_done,
    output logic       power_down,
    output logic       asleep
);
    logic [1:0] release_stages;
    logic logic_reset_n;

    // Assert reset at once and release it two edges later, so every register leaves
    // reset on the same edge however reset_n's release falls against the clock.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) release_stages <= '0;
        else release_stages <= {release_stages[0], 1'b1};
    end
    assign logic_reset_n = release_stages[1];

    // not yet built: sleep and recalibration
    assign power_down = 1'b0;
    assign asleep = 1'b0;

    lc_sequencer sequencer (
        .clock, .reset_n(logic_reset_n), .reset, .reset_fine, .row_enable, .sample, .flip,
        .autozero, .strobe, .comparator_enable
    );

    // Take each decision at the edge that ends its strobe
    lc_calibration calibration (
        .clock, .reset_n(logic_reset_n), .decide(strobe), .decision,
        .trim, .half, .done(calibration_done)
    );
endmodule
