// Reset test of the control logic
`timescale 1ns/1ps
module lc_control_reset;
    localparam real Period = 100.0;
    localparam int ResetCycles = 5;
    localparam int ReleasedCycles = 130;
    localparam int Outputs = 16;
    localparam logic [5:0] Decisions = 6'b101100;

    logic clock = 1'b0;
    logic running = 1'b0;
    logic reset_n;
    logic decision;
    logic reset, reset_fine, row_enable, sample, flip, autozero, strobe, comparator_enable;
    logic [5:0] trim;
    logic half, calibration_done;

    lc_control control (
        .clock, .reset_n, .decision, .sleep(1'b0), .calibrate(1'b0), .average(2'd0), .reset,
        .reset_fine, .row_enable, .sample, .flip, .autozero, .strobe, .comparator_enable, .trim, .half,
        .calibration_done, .power_down(), .asleep()
    );

    logic [Outputs-1:0] outputs;
    assign outputs = {reset, reset_fine, row_enable, sample, flip, autozero, strobe,
                      comparator_enable, trim, half, calibration_done};

    logic [Outputs-1:0] unknown = '0;
    logic checking = 1'b0;
    int strobes = 0;

    function automatic string bit_name(input int i);
        case (i)
            15: return "reset";
            14: return "reset_fine";
            13: return "row_enable";
            12: return "sample";
            11: return "flip";
            10: return "autozero";
            9: return "strobe";
            8: return "comparator_enable";
            1: return "half";
            0: return "calibration_done";
            default: return $sformatf("trim[%0d]", i - 2);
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

        // Clock the logic in reset, then release it between edges
        running = 1'b1;
        repeat (ResetCycles) @(posedge clock);
        #(Period / 4.0) reset_n = 1'b1;
        $display("reset test: released at %0.1f ns", $realtime);
        repeat (ReleasedCycles) @(posedge clock);
        #(Period / 2.0);

        $display("reset test: %0d strobes answered, calibration_done %b, trim %0d", strobes,
                 calibration_done, trim);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end
endmodule
