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
    logic [1:0] sleep_stages;
    logic [2:0] calibrate_stages;
    logic request;
    logic taken;
    logic search_start;
    logic last_search;
    logic [1:0] average_taken;

    // Assert reset at once and release it two edges later, so every register leaves
    // reset on the same edge however reset_n's release falls against the clock.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) release_stages <= '0;
        else release_stages <= {release_stages[0], 1'b1};
    end
    assign logic_reset_n = release_stages[1];

    // Bring sleep and calibrate in through two registers each. A calibrate pulse is kept
    // as a request from its rising edge until a read boundary takes it.
    always_ff @(posedge clock or negedge logic_reset_n) begin
        if (!logic_reset_n) begin
            sleep_stages     <= '0;
            calibrate_stages <= '0;
            request          <= 1'b0;
        end else begin
            sleep_stages     <= {sleep_stages[0], sleep};
            calibrate_stages <= {calibrate_stages[1:0], calibrate};
            if (calibrate_stages[1] && !calibrate_stages[2]) request <= 1'b1;
            else if (taken) request <= 1'b0;
        end
    end

    lc_sequencer sequencer (
        .clock, .reset_n(logic_reset_n), .sleep(sleep_stages[1]), .calibrate(request), .average,
        .reset, .reset_fine, .row_enable, .sample, .flip, .autozero, .strobe, .comparator_enable,
        .power_down, .asleep, .taken, .search_start, .last_search, .average_taken
    );

    // Take each decision at the edge that ends its strobe
    lc_calibration calibration (
        .clock, .reset_n(logic_reset_n), .start(search_start), .decide(strobe), .decision,
        .last(last_search), .average(average_taken), .trim, .half, .done(calibration_done)
    );
endmodule
