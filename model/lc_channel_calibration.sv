// Calibrations of the channel model
`timescale 1ns/1ps
module lc_channel_calibration;
    localparam real Period = 100.0;
    localparam int ResetCycles = 3;
    // Give up well after the 87 cycles of the start-up calibration and its dark reference
    // read, and after the 1,187 cycles of a recalibration of 16 reads.
    localparam int StartupTimeout = 400;
    localparam int RecalibrationTimeout = 1600;
    localparam int PulseCycles = 2;

    logic clock = 1'b0, reset_n = 1'b0;
    logic reset, reset_fine, row_enable, sample, flip, autozero, strobe, comparator_enable;
    logic [5:0] trim;
    logic half, calibration_done, decision;
    logic sleep = 1'b0, calibrate = 1'b0;
    logic [1:0] average = 2'd0;
    logic power_down, asleep;
    real photocurrent = 0.0;
    real ca_out, out;
    int unknown = 0;
    string files [$];
    real offsets [$];

    lc_control control (.*);
    lc_channel channel (.*);

    always #(Period / 2) clock = !clock;

    // Count the strobes that found the comparator unsettled
    always @(negedge strobe)
        if (comparator_enable && $isunknown(decision)) unknown++;

    // Stop the run when an awaited event has not come in time
    task automatic time_out(input string what, input int cycles);
        #(cycles * Period);
        $fatal(1, "lc_channel_calibration: no %s in %0d cycles", what, cycles);
    endtask

    // Residual of the dark reference read, the first normal read after the setting is
    // complete. Its sample is taken without noise, so the residual is the setting's alone.
    task automatic reference_read(output real residual_mv);
        channel.noisy = 1'b0;
        fork
            @(posedge flip);
            time_out("dark reference read", StartupTimeout);
        join_any
        disable fork;
        #(13.5 * Period);
        residual_mv = (out - channel.vref) * 1.0e3;
        channel.noisy = 1'b1;
    endtask

    task automatic report(input int draw, input string setting, input int cycles, input real residual_mv);
        $display("calibration draw %0d setting %s code %0d half %0d cycles %0d unknown %0d residual_mv %.6f",
                 draw, setting, trim, half, cycles, unknown, residual_mv);
    endtask

    // Start-up calibration from reset_n released on a falling edge, as the benches do
    task automatic startup(input int draw);
        real released, done, residual_mv;
        reset_n = 1'b0;
        unknown = 0;
        repeat (ResetCycles) @(negedge clock);
        reset_n = 1'b1;
        released = $realtime;
        fork
            @(posedge calibration_done);
            time_out("calibration_done", StartupTimeout);
        join_any
        disable fork;
        done = $realtime;
        reference_read(residual_mv);
        report(draw, "startup", $rtoi((done - released) / Period), residual_mv);
    endtask

    // Recalibration of 1, 4 or 16 dark reads, asked for with a pulse on calibrate. It runs
    // while comparator_enable is high.
    task automatic recalibration(input int draw, input int reads);
        real started, ended, residual_mv;
        string setting;
        average = reads == 1 ? 2'd0 : reads == 4 ? 2'd1 : 2'd2;
        unknown = 0;
        @(negedge clock);
        calibrate = 1'b1;
        repeat (PulseCycles) @(negedge clock);
        calibrate = 1'b0;
        fork
            @(posedge comparator_enable);
            time_out("recalibration", StartupTimeout);
        join_any
        disable fork;
        started = $realtime;
        fork
            @(negedge comparator_enable);
            time_out("end of the recalibration", RecalibrationTimeout);
        join_any
        disable fork;
        ended = $realtime;
        setting.itoa(reads);
        reference_read(residual_mv);
        report(draw, setting, $rtoi((ended - started) / Period), residual_mv);
    endtask

    // Read a list of draws, each a parameter file and an offset in volts added to the held output
    task automatic read_draws(input string path);
        string line, file;
        real offset;
        int fd;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "lc_channel_calibration: cannot open draws %s", path);
        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "%s %f", file, offset) != 2)
                $fatal(1, "lc_channel_calibration: unparsed draw in %s: %s", path, line);
            files.push_back(file);
            offsets.push_back(offset);
        end
        $fclose(fd);
        if (files.size() == 0) $fatal(1, "lc_channel_calibration: %s holds no draw", path);
    endtask

    // The start-up calibration, then each recalibration asked for by +recalibrate1,
    // +recalibrate4 and +recalibrate16 in that order
    task automatic calibrations(input int draw);
        startup(draw);
        if ($test$plusargs("recalibrate1")) recalibration(draw, 1);
        if ($test$plusargs("recalibrate4")) recalibration(draw, 4);
        if ($test$plusargs("recalibrate16")) recalibration(draw, 16);
    endtask

    // Run on +parameters, or on each line of +draws=FILE. A file named again is not read
    // again, which keeps a long list of offsets fast.
    initial begin
        string path;
        real base_offset;
        if ($value$plusargs("draws=%s", path)) begin
            read_draws(path);
            foreach (files[draw]) begin
                reset_n = 1'b0;
                if (draw == 0 || files[draw] != files[draw - 1]) begin
                    channel.load_parameters(files[draw]);
                    base_offset = channel.sh_offset;
                end
                channel.sh_offset = base_offset + offsets[draw];
                channel.update_charge_amp();
                channel.update_sample_hold();
                calibrations(draw);
            end
        end
        else calibrations(0);
        $finish;
    end
endmodule
