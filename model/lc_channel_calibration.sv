// Start-up calibration of the channel model
`timescale 1ns/1ps
module lc_channel_calibration;
    localparam real Period = 100.0;
    localparam int ResetCycles = 3;
    // Give up well after the 87 cycles of the calibration and the dark reference read.
    localparam int TimeoutCycles = 400;

    logic clock = 1'b0, reset_n = 1'b0;
    logic reset, reset_fine, row_enable, sample, flip, autozero, strobe, comparator_enable;
    logic [5:0] trim;
    logic half, calibration_done, decision;
    logic sleep = 1'b0, calibrate = 1'b0;
    logic [1:0] average = 2'd0;
    logic power_down, asleep;
    real photocurrent = 0.0;
    real ca_out, out;
    real released, done;
    int unknown = 0;

    lc_control control (.*);
    lc_channel channel (.*);

    always #(Period / 2) clock = !clock;

    // Count the strobes that found the comparator unsettled
    always @(negedge strobe)
        if (comparator_enable && $isunknown(decision)) unknown++;

    // Release reset_n on a falling edge, as the benches do
    initial begin
        repeat (ResetCycles) @(negedge clock);
        reset_n = 1'b1;
        released = $realtime;
    end

    // Hold out the dark reference read, the first read after calibration
    initial begin
        fork
            begin
                @(posedge calibration_done);
                done = $realtime;
                @(posedge flip);
                #(13.5 * Period);
                $display("calibration code %0d half %0d cycles %0d unknown %0d residual_mv %.6f",
                         trim, half, $rtoi((done - released) / Period), unknown, (out - channel.vref) * 1.0e3);
            end
            begin
                #(TimeoutCycles * Period);
                $fatal(1, "lc_channel_calibration: no dark reference read in %0d cycles", TimeoutCycles);
            end
        join_any
        $finish;
    end
endmodule
