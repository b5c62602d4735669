// Control logic around the channel model
`timescale 1ns/1ps
module lc_control_bench;
    localparam real Period = 100.0;
    localparam int ReadCycles = 38;
    localparam int FirstRead = 92;
    localparam int DoneCycle = 85;
    localparam int SearchStart = 43;
    localparam int StepCycles = 7;
    localparam int Steps = 6;
    localparam int CalibrationLimit = 100;
    localparam int ReleaseEdges = 2;
    localparam int Codes = 64;
    localparam real FullScale = 330e-15;
    localparam real FullScaleVolts = 1.1;

    // The pixel collects from the row's opening at the end of one flush to its opening
    // after the transfer, 20 cycles. Light is lit for 19 of them, from the middle of
    // cycle 37 before the read to the middle of cycle 18 of the read.
    localparam int CollectCycles = 20;
    localparam int LitCycles = 19;
    localparam int LowCycles = 15;
    localparam int MaxReads = 8;

    localparam real TieVolts = 1e-6;
    localparam real LevelVolts = 10e-6;
    localparam real DarkMatchVolts = 50e-6;

    typedef struct packed {
        logic reset;
        logic reset_fine;
        logic row_enable;
        logic sample;
        logic flip;
        logic autozero;
        logic strobe;
        logic comparator_enable;
    } phases_t;

    logic clock = 1'b0;
    logic reset_n;
    logic decision;
    logic reset, reset_fine, row_enable, sample, flip, autozero, strobe, comparator_enable;
    logic [5:0] trim;
    logic half, calibration_done;
    real photocurrent = 0.0;
    real ca_out, out;

    lc_control control (
        .clock, .reset_n, .decision, .sleep(1'b0), .calibrate(1'b0), .average(2'd0), .reset,
        .reset_fine, .row_enable, .sample, .flip, .autozero, .strobe, .comparator_enable, .trim, .half,
        .calibration_done, .power_down(), .asleep()
    );

    lc_channel channel (
        .reset, .reset_fine, .row_enable, .sample, .flip, .autozero, .strobe,
        .comparator_enable, .trim, .half, .photocurrent, .ca_out, .out, .decision
    );

    always #(Period / 2.0) clock = ~clock;

    // test conditions
    real dark_current = 0.0;
    real dark_charge;
    real threshold;
    int  trial_code [Steps];
    logic trial_decision [Steps];
    int  final_code;
    logic in_range;
    real half_band;

    // bench state
    int  failures = 0;
    int  cycle = -1;
    int  session = 0;
    int  reads = 0;
    real light [MaxReads];
    real read_out [MaxReads];
    int  overexposed_read = -1;
    phases_t last_phases;
    int  row_checks = 0;

    task automatic fail(input string what);
        failures++;
        $display("failure at %0.1f ns: %s", $realtime, what);
    endtask

    function automatic string place(input int c);
        if (c < FirstRead) return $sformatf("session %0d calibration cycle %0d", session, c);
        return $sformatf("session %0d read %0d cycle %0d", session,
                         (c - FirstRead) / ReadCycles, (c - FirstRead) % ReadCycles);
    endfunction

    // Take the channel's transfer from the model itself, so the bench judges the logic
    // and not the model's equations.
    function automatic real charge_amp(input real charge);
        return channel.charge_amp_level(charge);
    endfunction

    function automatic real held(input real level_in, input int code, input logic half_on);
        return channel.held_level(level_in, 6'(code), half_on);
    endfunction

    function automatic real dark_out(input int code, input logic half_on);
        return held(charge_amp(dark_charge), code, half_on);
    endfunction

    // Work out the search's trials and the code it must end on
    task automatic expect_search();
        int code, trial;
        real margin, step;
        dark_charge = dark_current * CollectCycles * Period * 1e-9;
        threshold = channel.vref - channel.comparator_offset;
        code = 0;
        for (int k = 0; k < Steps; k++) begin
            trial = code | (32 >> k);
            trial_code[k] = trial;
            margin = dark_out(trial, 1'b0) - threshold;
            trial_decision[k] = margin > 0.0;
            if (margin < TieVolts && margin > -TieVolts)
                fail($sformatf("test condition: trial code %0d lies %0.3g V from the threshold", trial, margin));
            if (!trial_decision[k]) code = trial;
        end
        final_code = code;
        in_range = dark_out(0, 1'b0) <= threshold && dark_out(Codes - 1, 1'b1) >= threshold;
        half_band = 0.0;
        for (int c = 1; c < Codes; c++) begin
            step = dark_out(c, 1'b0) - dark_out(c - 1, 1'b0);
            if (step / 2.0 > half_band) half_band = step / 2.0;
        end
        if ($test$plusargs("selftest_wrong_code")) begin
            final_code = (final_code + 1) % Codes;
            $display("bench: self-test, expected final code corrupted to %0d", final_code);
        end
        $display("bench: untrimmed dark output %0.4f mV from the threshold, expected trials %0d %0d %0d %0d %0d %0d, final code %0d",
                 1e3 * (dark_out(32, 1'b0) - threshold), trial_code[0], trial_code[1], trial_code[2],
                 trial_code[3], trial_code[4], trial_code[5], final_code);
        if (!in_range) $display("bench: the untrimmed offset lies past the DAC's range");
    endtask

    // Phases of a normal read, as tabulated in the user guide
    function automatic phases_t read_phases(input int c);
        phases_t p;
        p = '0;
        if (c <= 1)       {p.reset, p.reset_fine, p.row_enable, p.sample, p.flip} = 5'b11000;
        else if (c <= 7)  {p.reset, p.reset_fine, p.row_enable, p.sample, p.flip} = 5'b01000;
        else if (c == 8)  {p.reset, p.reset_fine, p.row_enable, p.sample, p.flip} = 5'b00000;
        else if (c <= 18) {p.reset, p.reset_fine, p.row_enable, p.sample, p.flip} = 5'b00100;
        else if (c == 19) {p.reset, p.reset_fine, p.row_enable, p.sample, p.flip} = 5'b00000;
        else if (c <= 23) {p.reset, p.reset_fine, p.row_enable, p.sample, p.flip} = 5'b00010;
        else if (c == 24) {p.reset, p.reset_fine, p.row_enable, p.sample, p.flip} = 5'b00001;
        else if (c <= 30) {p.reset, p.reset_fine, p.row_enable, p.sample, p.flip} = 5'b11101;
        else if (c <= 36) {p.reset, p.reset_fine, p.row_enable, p.sample, p.flip} = 5'b01101;
        else              {p.reset, p.reset_fine, p.row_enable, p.sample, p.flip} = 5'b01001;
        return p;
    endfunction

    // Phases of the calibration, as tabulated in the user guide. The sample-and-hold
    // is taken as parked (sample and flip low) through the flush, since it holds
    // nothing before the dark read.
    function automatic phases_t calibration_phases(input int c);
        phases_t p;
        if (c <= 11) begin
            p = '0;
            {p.reset, p.reset_fine, p.row_enable} = 3'b111;
        end
        else if (c <= 18) begin
            p = read_phases(c - 12 + 31);
            p.flip = 1'b0;
        end
        else if (c <= 42)
            p = read_phases(c - 19);
        else if (c == SearchStart)
            p = read_phases(24);
        else if (c < DoneCycle) begin
            p = '0;
            {p.reset, p.reset_fine, p.row_enable, p.flip} = 4'b1111;
        end
        else
            p = read_phases(c - DoneCycle + 31);
        p.comparator_enable = 1'b1;
        p.autozero = c <= 9;
        p.strobe = c >= SearchStart && c < DoneCycle && (c - SearchStart) % StepCycles == StepCycles - 1;
        return p;
    endfunction

    function automatic phases_t expected_phases(input int c);
        return c < FirstRead ? calibration_phases(c) : read_phases((c - FirstRead) % ReadCycles);
    endfunction

    function automatic int expected_code(input int c);
        if (c < SearchStart) return 32;
        if (c < DoneCycle) return trial_code[(c - SearchStart) / StepCycles];
        return final_code;
    endfunction

    function automatic string phase_names(input phases_t p);
        return $sformatf("reset %b reset_fine %b row_enable %b sample %b flip %b autozero %b strobe %b comparator_enable %b",
                         p.reset, p.reset_fine, p.row_enable, p.sample, p.flip, p.autozero,
                         p.strobe, p.comparator_enable);
    endfunction

    // Compare every output with the tables in the middle of each cycle
    task automatic check_cycle();
        phases_t want, got;
        logic want_done;
        int step;
        want = expected_phases(cycle);
        got = {reset, reset_fine, row_enable, sample, flip, autozero, strobe, comparator_enable};
        if (got !== want)
            fail($sformatf("%s: expected %s, got %s", place(cycle), phase_names(want), phase_names(got)));
        if (trim !== 6'(expected_code(cycle)))
            fail($sformatf("%s: expected trim %0d, got %0d", place(cycle), expected_code(cycle), trim));
        want_done = cycle >= DoneCycle;
        if (calibration_done !== want_done || half !== want_done)
            fail($sformatf("%s: expected calibration_done %b and half %b, got %b and %b",
                           place(cycle), want_done, want_done, calibration_done, half));

        // Check that the row opened a cycle before sampling starts
        if (sample === 1'b1 && last_phases.sample !== 1'b1) begin
            row_checks++;
            if (row_enable !== 1'b0 || last_phases.row_enable !== 1'b0)
                fail($sformatf("%s: sample rises with row_enable %b in this cycle and %b in the one before",
                               place(cycle), row_enable, last_phases.row_enable));
        end

        // Check each decision that the logic takes at the end of a strobe
        if (strobe === 1'b1 && cycle >= SearchStart && cycle < DoneCycle) begin
            step = (cycle - SearchStart) / StepCycles;
            if (decision !== trial_decision[step])
                fail($sformatf("%s: expected decision %b on trial code %0d, got %b",
                               place(cycle), trial_decision[step], trial_code[step], decision));
        end
        last_phases = got;
    endtask

    // Check the state that reset_n forces, with or without a clock edge
    task automatic check_reset_state(input string when);
        phases_t got;
        got = {reset, reset_fine, row_enable, sample, flip, autozero, strobe, comparator_enable};
        if (got !== 8'b11000000 || trim !== 6'd32 || half !== 1'b0 || calibration_done !== 1'b0)
            fail($sformatf("%s: expected the reset state (reset and reset_fine high, trim 32, all else low), got %s trim %0d half %b calibration_done %b",
                           when, phase_names(got), trim, half, calibration_done));
    endtask

    // Check the output of every read at the end of its valid window
    task automatic check_read(input int read);
        real want;
        read_out[read] = out;
        if (read == 0) begin
            if (in_range && (out - threshold > half_band + TieVolts || threshold - out > half_band + TieVolts))
                fail($sformatf("session %0d dark reference read: output %0.4f mV from the threshold, expected within %0.4f mV",
                               session, 1e3 * (out - threshold), 1e3 * half_band));
            $display("bench: session %0d dark reference read %0.4f mV from vref with code %0d",
                     session, 1e3 * (out - channel.vref), trim);
        end
        if (light[read] > FullScale) begin
            overexposed_read = read;
            if (out < channel.vref + FullScaleVolts)
                fail($sformatf("session %0d read %0d: overexposed output %0.4f V, expected above full scale",
                               session, read, out));
            return;
        end
        want = held(charge_amp(dark_charge + light[read]), final_code, 1'b1);
        if (out - want > LevelVolts || want - out > LevelVolts)
            fail($sformatf("session %0d read %0d of %0.1f fC: expected output %0.6f V, got %0.6f V",
                           session, read, 1e15 * light[read], want, out));
        if (light[read] == 0.0 && overexposed_read == read - 1 && read > 0
            && (out - read_out[0] > DarkMatchVolts || read_out[0] - out > DarkMatchVolts))
            fail($sformatf("session %0d read %0d: dark read after the overexposed one %0.4f mV from the dark reference read",
                           session, read, 1e3 * (out - read_out[0])));
    endtask

    // Count cycles from the release, and check each one
    always @(posedge clock)
        if (reset_n === 1'b1) cycle <= cycle + 1;

    always @(negedge clock) begin
        if (reset_n === 1'b0)
            check_reset_state($sformatf("session %0d in reset", session));
        else if (reset_n === 1'b1 && cycle < 0)
            check_reset_state($sformatf("session %0d, %0d edges before the logic leaves reset", session, -cycle));
        else if (reset_n === 1'b1 && cycle >= 0) begin
            check_cycle();
            if (cycle >= FirstRead && (cycle - FirstRead) % ReadCycles == ReadCycles - 1
                && (cycle - FirstRead) / ReadCycles < reads)
                check_read((cycle - FirstRead) / ReadCycles);
        end
    end

    // Count the reset synchronizer's edges before calibration cycle 0
    always @(negedge reset_n) begin
        cycle = -1 - ReleaseEdges;
        #1 check_reset_state($sformatf("session %0d, 1 ns after reset_n fell", session));
    end

    always @(half or calibration_done)
        #0.001 if (reset_n !== 1'bx && half !== calibration_done)
            fail($sformatf("half %b while calibration_done %b", half, calibration_done));

    always @(posedge calibration_done) begin
        $display("bench: session %0d calibration done at cycle %0d, %0d cycles after the release, on code %0d",
                 session, cycle, cycle + ReleaseEdges, trim);
        if (cycle + ReleaseEdges > CalibrationLimit)
            fail($sformatf("session %0d: calibration took %0d cycles from the release, the limit is %0d",
                           session, cycle + ReleaseEdges, CalibrationLimit));
    end

    // Light the pixel for each read, and keep the dark current on otherwise
    always @(negedge clock) begin
        int read;
        if (reset_n === 1'b1 && cycle >= FirstRead - 1) begin
            read = (cycle - FirstRead + 1) / ReadCycles;
            if ((cycle - FirstRead + 1) % ReadCycles == 0 && read < reads)
                photocurrent = dark_current + light[read] / (LitCycles * Period * 1e-9);
            else if ((cycle - FirstRead) % ReadCycles == 18)
                photocurrent = dark_current;
        end
    end

    // Hold reset_n low while the pixel leaks a charge, then release it
    task automatic power_up(input real leak, input string what);
        session++;
        reads = 0;
        overexposed_read = -1;
        last_phases = '0;
        @(negedge clock) #17;
        reset_n = 1'b0;
        photocurrent = leak / (LowCycles * Period * 1e-9);
        #(LowCycles * Period);
        photocurrent = dark_current;
        reset_n = 1'b1;
        $display("bench: session %0d released at %0.1f ns, pixel leaked to %s (%0.1f fC)",
                 session, $realtime, what, 1e15 * (leak < channel.pixel_full ? leak : channel.pixel_full));
    endtask

    task automatic wait_cycle(input int c);
        while (cycle < c) @(negedge clock);
    endtask

    task automatic set_reads(input real q0, q1, q2, q3, q4, q5, q6, input int count);
        light[0] = q0;
        light[1] = q1;
        light[2] = q2;
        light[3] = q3;
        light[4] = q4;
        light[5] = q5;
        light[6] = q6;
        reads = count;
    endtask

    // Run the sessions
    initial begin
        void'($value$plusargs("dark_current=%f", dark_current));
        wait (channel.ready);
        expect_search();
        reset_n = 1'bx;
        #1 reset_n = 1'b0;

        // power-up with the pixel leaked to nothing, reads, then reset_n in a read
        power_up(0.0, "nothing");
        set_reads(0.0, 0.25 * FullScale, FullScale, 2.2 * FullScale, 0.0, 0.0, 0.5 * FullScale, 7);
        wait_cycle(FirstRead + 6 * ReadCycles + 14);

        // leaked to full scale, reads, then reset_n in the fine reset of a read
        power_up(FullScale, "full scale");
        set_reads(0.0, FullScale, 0.0, 0.5 * FullScale, 0.0, 0.0, 0.0, 4);
        wait_cycle(FirstRead + 3 * ReadCycles + 5);

        // reset_n in the search
        power_up(0.0, "nothing");
        wait_cycle(60);

        // leaked past its full well, reads
        power_up(2.0 * channel.pixel_full, "its full well");
        set_reads(0.0, 2.2 * FullScale, 0.0, 0.5 * FullScale, 0.0, 0.0, 0.0, 4);
        wait_cycle(FirstRead + 4 * ReadCycles + 1);

        $display("bench: %0d sessions, %0d row-before-sample checks", session, row_checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
