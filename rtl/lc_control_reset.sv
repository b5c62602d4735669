// Reset test of the control logic
`timescale 1ns/1ps
module lc_control_reset;
    localparam real Period = 100.0;
    localparam int ResetCycles = 5;
    localparam int Outputs = 18;
    localparam int CalibrateCycle = 100;
    localparam int SleepCycle = 100;
    localparam int AsleepCycles = 20;
    localparam int AwakeCycles = 200;
    localparam logic [5:0] Decisions = 6'b101100;

    logic clock = 1'b0;
    logic running = 1'b0;
    logic reset_n;
    logic decision;
    logic sleep, calibrate;
    logic [1:0] average;
    logic reset, reset_fine, row_enable, sample, flip, autozero, strobe, comparator_enable;
    logic [5:0] trim;
    logic half, calibration_done, power_down, asleep;

    lc_control control (
        .clock, .reset_n, .decision, .sleep, .calibrate, .average, .reset, .reset_fine, .row_enable,
        .sample, .flip, .autozero, .strobe, .comparator_enable, .trim, .half, .calibration_done,
        .power_down, .asleep
    );

    logic [Outputs-1:0] outputs;
    assign outputs = {reset, reset_fine, row_enable, sample, flip, autozero, strobe,
                      comparator_enable, trim, half, calibration_done, power_down, asleep};

    logic [Outputs-1:0] unknown = '0;
    logic checking = 1'b0;
    int strobes = 0;

    function automatic string bit_name(input int i);
        case (i)
            17: return "reset";
            16: return "reset_fine";
            15: return "row_enable";
            14: return "sample";
            13: return "flip";
            12: return "autozero";
            11: return "strobe";
            10: return "comparator_enable";
            3: return "half";
            2: return "calibration_done";
            1: return "power_down";
            0: return "asleep";
            default: return $sformatf("trim[%0d]", i - 4);
        endcase
    endfunction

    // Note each output bit the first time it is unknown or floating
    task automatic check(input string when);
        for (int i = 0; i < Outputs; i++)
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("unknown output at %0.1f ns (%s): %s is %b", $realtime, when, bit_name(i), outputs[i]);
            end
    endtask

    always #(Period / 2.0) if (running) clock = ~clock;

    always @(clock) if (checking) #1 check(reset_n ? "after release" : "in reset");

    // Answer each strobe as the comparator would, and leave decision unknown until the first
    always @(posedge strobe) begin
        decision = Decisions[5 - strobes % 6];
        strobes++;
    end

    initial begin
        int start_unknown;

        // Start with every register and input unknown
        #10;
        start_unknown = 0;
        for (int i = 0; i < Outputs; i++) start_unknown += $isunknown(outputs[i]);
        $display("reset test: %0d of %0d output bits unknown before reset", start_unknown, Outputs);

        // Assert reset_n with the clock stopped, since the reset is asynchronous
        reset_n = 1'b0;
        checking = 1'b1;
        #1 check("1 ns after reset_n fell, clock stopped");

        // Clock the logic in reset with sleep, calibrate and average still unknown, then
        // drive them and release reset_n between edges
        running = 1'b1;
        repeat (ResetCycles) @(posedge clock);
        {sleep, calibrate, average} = '0;
        repeat (ResetCycles) @(posedge clock);
        #(Period / 4.0) reset_n = 1'b1;
        $display("reset test: released at %0.1f ns", $realtime);

        // Ask for a recalibration on four reads after the start-up calibration has passed a
        // boundary, and for sleep in the recalibration, then wake
        repeat (CalibrateCycle) @(posedge clock);
        #(Period / 4.0) {calibrate, average} = 3'b101;
        repeat (3) @(posedge clock);
        #(Period / 4.0) calibrate = 1'b0;
        repeat (SleepCycle) @(posedge clock);
        #(Period / 4.0) sleep = 1'b1;
        wait (asleep === 1'b1);
        repeat (AsleepCycles) @(posedge clock);
        #(Period / 4.0) sleep = 1'b0;
        repeat (AwakeCycles) @(posedge clock);
        #(Period / 2.0);

        $display("reset test: %0d strobes answered, calibration_done %b, trim %0d half %b, asleep %b",
                 strobes, calibration_done, trim, half, asleep);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end
endmodule
