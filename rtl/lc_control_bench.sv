// Control logic around the channel model
`timescale 1ns/1ps
module lc_control_bench;
    localparam real Period = 100.0;
    localparam int ReadCycles = 38;
    localparam int CalibrationCycles = 92;
    localparam int BlockStart = 19;
    localparam int BlockCycles = 73;
    localparam int DoneCycle = 85;
    localparam int SearchStart = 43;
    localparam int StepCycles = 7;
    localparam int Steps = 6;
    localparam int CalibrationLimit = 100;
    localparam int ReleaseEdges = 2;
    localparam int Codes = 64;
    localparam real FullScale = 330e-15;
    localparam real FullScaleVolts = 1.1;

    // The logic's wake: its wait for the bias, then the flush. Change both here and in
    // the sequencer when the wake simulations set the wait.
    localparam int WakeCycles = 100;
    localparam int FlushCycles = 12;

    // The pixel collects from the row's opening at the end of one flush to its opening
    // after the transfer, 20 cycles. Light is lit for 19 of them, from the middle of
    // cycle 37 before the read to the middle of cycle 18 of the read.
    localparam int CollectCycles = 20;
    localparam int LitCycles = 19;
    localparam int LowCycles = 15;
    localparam int ShortLowCycles = 2;

    // Light the dark reads of a recalibration by a few tenths of a trim step each, as the
    // read noise does in silicon, so that its searches end on different codes.
    localparam int Dithers = 8;
    localparam real DitherSteps = 0.37;

    localparam real TieVolts = 1e-6;
    localparam real LevelVolts = 10e-6;
    localparam real DarkMatchVolts = 50e-6;
    localparam int PrintedFailures = 60;

    typedef enum {NONE, CALIBRATION, READ, SLEEP, WAKE} segment_t;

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

    localparam phases_t Parked = 8'b11000000;

    logic clock = 1'b0;
    logic running = 1'b1;
    logic reset_n;
    logic sleep = 1'b0;
    logic calibrate = 1'b0;
    logic [1:0] average = 2'd0;
    logic decision;
    logic reset, reset_fine, row_enable, sample, flip, autozero, strobe, comparator_enable;
    logic [5:0] trim;
    logic half, calibration_done, power_down, asleep;
    real photocurrent = 0.0;
    real ca_out, out;

    // In the sweeps the model idles on fixed inputs and the bench answers each strobe from
    // the search it worked out on the model's own transfer, because the model's reads cost
    // about 0.2 ms a cycle and the sweeps run over a million cycles.
    logic model_on = 1'b1;
    logic channel_decision;
    logic table_decision;
    logic channel_reset, channel_reset_fine, channel_row_enable, channel_sample, channel_flip;
    logic channel_autozero, channel_strobe, channel_comparator_enable, channel_half;
    logic [5:0] channel_trim;

    assign decision = model_on ? channel_decision : table_decision;
    assign channel_reset = model_on ? reset : 1'b1;
    assign channel_reset_fine = model_on ? reset_fine : 1'b1;
    assign channel_row_enable = model_on && row_enable;
    assign channel_sample = model_on && sample;
    assign channel_flip = model_on && flip;
    assign channel_autozero = model_on && autozero;
    assign channel_strobe = model_on && strobe;
    assign channel_comparator_enable = model_on && comparator_enable;
    assign channel_trim = model_on ? trim : 6'd32;
    assign channel_half = model_on && half;

    lc_control control (
        .clock, .reset_n, .decision, .sleep, .calibrate, .average, .reset, .reset_fine, .row_enable,
        .sample, .flip, .autozero, .strobe, .comparator_enable, .trim, .half, .calibration_done,
        .power_down, .asleep
    );

    lc_channel channel (
        .reset(channel_reset), .reset_fine(channel_reset_fine), .row_enable(channel_row_enable),
        .sample(channel_sample), .flip(channel_flip), .autozero(channel_autozero),
        .strobe(channel_strobe), .comparator_enable(channel_comparator_enable), .trim(channel_trim),
        .half(channel_half), .photocurrent, .ca_out, .out, .decision(channel_decision)
    );

    always #(Period / 2.0) if (running) clock = ~clock;

    // test conditions
    string mode = "offsets";
    real dark_current = 0.0;
    real dark_charge;
    real dither_charge;
    real threshold;
    int  trial_code [Dithers * Steps];
    logic trial_decision [Dithers * Steps];
    int  final_code [Dithers];
    logic in_range;
    real half_band;
    int  sleep_stage = 1;
    int  wake_cycles = WakeCycles;
    real average_half_steps = 1.5;
    logic [1:0] sweep_setting = 2'd0;

    // cycles asleep at which sleep falls or calibrate is asked for, and wake cycles at
    // which calibrate or reset_n comes
    int  falls [4] = '{0, 1, 5, 40};
    int  asks [3] = '{0, 1, 3};
    int  wake_asks [4] = '{0, 50, 109, 111};
    int  wake_sleeps [11] = '{0, 1, 2, 50, 98, 99, 100, 101, 109, 110, 111};
    int  wake_resets [3] = '{0, 99, 105};

    // bench state
    int  failures = 0;
    int  cycle = -1;
    int  session = 0;
    int  row_checks = 0;
    int  checked_reads = 0;
    int  sleeps = 0;
    int  wakes = 0;
    int  recalibrations = 0;
    phases_t last_phases;

    // what the logic must do, as the bench works it out
    segment_t segment = NONE;
    int  position = 0;
    int  block = 0;
    int  block_position = 0;
    int  dither = 0;
    int  reads_now = 1;
    int  calibration_end = CalibrationCycles - 1;
    int  calibrations = 0;
    logic [2:0] sleep_seen = '0;
    logic [2:0] calibrate_seen = '0;
    logic request_seen = 1'b0;
    int  setting_code = 32;
    logic setting_half = 1'b0;
    logic done_seen = 1'b0;
    segment_t peek_segment;
    int  peek_position;
    int  peek_block;
    int  peek_block_position;
    logic peek_take;

    // phases by cycle, and the search step of each calibration cycle (-1 outside the search)
    phases_t read_table [ReadCycles];
    phases_t calibration_table [CalibrationCycles];
    int  search_step [CalibrationCycles];

    // monitors that judge the outputs alone
    int  read_cycle = -1;
    logic read_complete = 1'b0;
    int  calibration_count = 0;
    int  calibration_reads = 1;
    logic calibration_ended = 1'b0;
    int  strobes_seen = 0;
    int  watched_sum = 0;
    int  watched_searches = 0;
    int  wake_count = -1;
    logic [17:0] last_outputs;
    logic last_valid = 1'b0;

    // reads of the model
    real lights [$];
    real current_light = 0.0;
    real flush_end_time = 0.0;
    real collected_time = 0.0;
    real dark_reference_out;
    logic dark_reference_due = 1'b0;
    logic dark_reference_taken = 1'b0;
    logic last_overexposed = 1'b0;

    task automatic fail(input string what);
        failures++;
        if (failures <= PrintedFailures)
            $display("failure at %0.1f ns: %s", $realtime, what);
        else if (failures == PrintedFailures + 1)
            $display("bench: further failures are counted but not printed");
    endtask

    function automatic string segment_name(input segment_t s);
        case (s)
            CALIBRATION: return "calibration";
            READ: return "read";
            SLEEP: return "sleep";
            WAKE: return "wake";
            default: return "release";
        endcase
    endfunction

    function automatic string place();
        return $sformatf("session %0d %s cycle %0d", session, segment_name(segment), position);
    endfunction

    function automatic int calibration_length(input int reads);
        return BlockStart + BlockCycles * reads;
    endfunction

    function automatic int reads_for(input logic [1:0] setting);
        return setting == 2'd0 ? 1 : (setting == 2'd1 ? 4 : 16);
    endfunction

    // No dither in the start-up calibration, and a hash of the calibration and the dark
    // read after it, so that the sums of the codes take every residue of the rounding
    function automatic int dither_of(input int calibration, input int dark_read);
        int mixed;
        if (calibration <= 1) return 0;
        mixed = 97 * calibration + 31 * dark_read + 13 * calibration * dark_read;
        return (mixed ^ (mixed >> 3)) % Dithers;
    endfunction

    // Setting in half steps for searches whose codes sum to total
    function automatic int rounded_mean(input int total, input int searches);
        return $rtoi($floor((2.0 * total + average_half_steps * searches) / searches));
    endfunction

    // Take the channel's transfer from the model itself, so the bench judges the logic
    // and not the model's equations.
    function automatic real charge_amp(input real charge);
        return channel.charge_amp_level(charge);
    endfunction

    function automatic real held(input real level_in, input int code, input logic half_on);
        return channel.held_level(level_in, 6'(code), half_on);
    endfunction

    function automatic real dark_total();
        return dark_current + channel.pixel_leakage;
    endfunction

    // Work out the trials of one search on a dark read that collected charge
    task automatic expect_trials(input int dither, input real charge);
        int code, trial;
        real level, margin;
        level = charge_amp(charge);
        code = 0;
        for (int k = 0; k < Steps; k++) begin
            trial = code | (32 >> k);
            trial_code[dither * Steps + k] = trial;
            margin = held(level, trial, 1'b0) - threshold;
            trial_decision[dither * Steps + k] = margin > 0.0;
            if (margin < TieVolts && margin > -TieVolts)
                fail($sformatf("test condition: trial code %0d lies %0.3g V from the threshold with dither %0d",
                               trial, margin, dither));
            if (margin <= 0.0) code = trial;
        end
        final_code[dither] = code;
    endtask

    // Work out the search's trials and the code it must end on, for every dither
    task automatic expect_search();
        real level, step;
        real code_out [Codes];
        dark_charge = dark_total() * CollectCycles * Period * 1e-9;
        threshold = channel.vref - channel.comparator_offset;
        expect_trials(0, dark_charge);
        level = charge_amp(dark_charge);
        step = (held(level, 33, 1'b0) - held(level, 31, 1'b0)) / 2.0;
        dither_charge = DitherSteps * step * channel.cf;
        if (mode != "offsets")
            for (int d = 1; d < Dithers; d++) expect_trials(d, dark_charge + d * dither_charge);
        $display("bench: untrimmed dark output %0.4f mV from the threshold, expected trials %0d %0d %0d %0d %0d %0d, final code %0d",
                 1e3 * (held(level, 32, 1'b0) - threshold), trial_code[0], trial_code[1], trial_code[2],
                 trial_code[3], trial_code[4], trial_code[5], final_code[0]);
        if (mode != "offsets")
            $display("bench: dither of %0.3f fC a count; final codes %0d %0d %0d %0d %0d %0d %0d %0d",
                     1e15 * dither_charge, final_code[0], final_code[1], final_code[2], final_code[3],
                     final_code[4], final_code[5], final_code[6], final_code[7]);

        // Band of the dark reference read, half the largest of the steps next to the final code
        if (model_on) begin
            in_range = held(level, 0, 1'b0) <= threshold && held(level, Codes - 1, 1'b1) >= threshold;
            half_band = 0.0;
            for (int c = final_code[0] - 1; c <= final_code[0] + 2; c++)
                if (c >= 0 && c < Codes) code_out[c] = held(level, c, 1'b0);
            for (int c = final_code[0]; c <= final_code[0] + 2; c++)
                if (c >= 1 && c < Codes && (code_out[c] - code_out[c - 1]) / 2.0 > half_band)
                    half_band = (code_out[c] - code_out[c - 1]) / 2.0;
            if (!in_range) $display("bench: the untrimmed offset lies past the DAC's range");
        end
        if ($test$plusargs("selftest_wrong_code")) begin
            final_code[0] = (final_code[0] + 1) % Codes;
            $display("bench: self-test, expected final code corrupted to %0d", final_code[0]);
        end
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
    // nothing before the dark read. A recalibration repeats cycles 19 to 91 for each
    // dark read after the first.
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

    task automatic fill_tables();
        for (int c = 0; c < ReadCycles; c++) read_table[c] = read_phases(c);
        for (int c = 0; c < CalibrationCycles; c++) begin
            calibration_table[c] = calibration_phases(c);
            search_step[c] = c >= SearchStart && c < DoneCycle ? (c - SearchStart) / StepCycles : -1;
        end
    endtask

    function automatic string phase_names(input phases_t p);
        return $sformatf("reset %b reset_fine %b row_enable %b sample %b flip %b autozero %b strobe %b comparator_enable %b",
                         p.reset, p.reset_fine, p.row_enable, p.sample, p.flip, p.autozero,
                         p.strobe, p.comparator_enable);
    endfunction

    // Work out the segment of the coming cycle. The logic sees sleep through two registers
    // and a calibrate pulse one register later, as a request held from its rising edge.
    // At a boundary a request goes before sleep. A calibration repeats cycles 19 to 91 of
    // the start-up calibration for each dark read after the first.
    task automatic predict();
        peek_take = 1'b0;
        peek_segment = segment;
        peek_position = position + 1;
        peek_block = block;
        peek_block_position = block_position + 1;
        if ((segment == READ && position == ReadCycles - 1)
                || (segment == CALIBRATION && position == calibration_end)) begin
            peek_position = 0;
            peek_block = 0;
            peek_block_position = 0;
            if (request_seen) begin
                peek_segment = CALIBRATION;
                peek_take = 1'b1;
            end else if (sleep_seen[sleep_stage])
                peek_segment = SLEEP;
            else
                peek_segment = READ;
        end else if (segment == CALIBRATION && peek_block_position == CalibrationCycles) begin
            peek_block++;
            peek_block_position = BlockStart;
        end else if (segment == SLEEP) begin
            if (!sleep_seen[sleep_stage]) begin
                peek_segment = WAKE;
                peek_position = 0;
            end
        end else if (segment == WAKE && position == wake_cycles + FlushCycles - 1) begin
            peek_segment = READ;
            peek_position = 0;
        end
    endtask

    // Advance the bench's own account at every edge after the release
    always @(posedge clock) begin
        if (reset_n === 1'b1) begin
            cycle++;
            if (cycle == 0) begin
                segment = CALIBRATION;
                position = 0;
                block = 0;
                block_position = 0;
                dither = 0;
                reads_now = 1;
                calibration_end = CalibrationCycles - 1;
                calibrations = 1;
            end else if (cycle > 0) begin
                predict();
                if (peek_take) begin
                    reads_now = reads_for(average);
                    calibration_end = calibration_length(reads_now) - 1;
                    calibrations++;
                    recalibrations++;
                end
                segment = peek_segment;
                position = peek_position;
                block = peek_block;
                block_position = peek_block_position;
                if (segment == CALIBRATION && (position == 0 || block_position == BlockStart))
                    dither = dither_of(calibrations, block);
                if (segment == CALIBRATION && block == reads_now - 1 && block_position == DoneCycle) begin
                    done_seen = 1'b1;
                    {setting_code, setting_half} = {26'd0, 7'(rounded_mean(watched_sum, watched_searches))};
                end
            end
            if (cycle >= 0) begin
                request_seen = calibrate_seen[1] && !calibrate_seen[2] ? 1'b1 : (peek_take ? 1'b0 : request_seen);
                calibrate_seen = {calibrate_seen[1:0], calibrate};
                sleep_seen = {sleep_seen[1:0], sleep};
                peek_take = 1'b0;
            end
        end
    end

    // Compare every output with the bench's account in the middle of each cycle
    task automatic check_cycle();
        phases_t want, got;
        int want_code, step;
        logic want_half;
        want = segment == READ ? read_table[position] : (segment == CALIBRATION ? calibration_table[block_position] : Parked);
        got = {reset, reset_fine, row_enable, sample, flip, autozero, strobe, comparator_enable};
        if (got !== want)
            fail($sformatf("%s: expected %s, got %s", place(), phase_names(want), phase_names(got)));

        // the trial code of the search in progress, else the setting in use
        step = segment == CALIBRATION ? search_step[block_position] : -1;
        want_code = step >= 0 ? trial_code[dither * Steps + step] : setting_code;
        want_half = step < 0 && setting_half;
        if (trim !== 6'(want_code) || half !== want_half)
            fail($sformatf("%s: expected trim %0d half %b, got %0d and %b", place(), want_code, want_half, trim, half));
        if (calibration_done !== done_seen)
            fail($sformatf("%s: expected calibration_done %b, got %b", place(), done_seen, calibration_done));
        if (power_down !== (segment == SLEEP) || asleep !== (segment == SLEEP || segment == WAKE))
            fail($sformatf("%s: expected power_down %b and asleep %b, got %b and %b", place(),
                           segment == SLEEP, segment == SLEEP || segment == WAKE, power_down, asleep));

        // Check that the row opened a cycle before sampling starts
        if (sample === 1'b1 && last_phases.sample !== 1'b1) begin
            row_checks++;
            if (row_enable !== 1'b0 || last_phases.row_enable !== 1'b0)
                fail($sformatf("%s: sample rises with row_enable %b in this cycle and %b in the one before",
                               place(), row_enable, last_phases.row_enable));
        end

        // Check each decision that the logic takes at the end of a strobe
        if (strobe === 1'b1 && step >= 0) begin
            if (decision !== trial_decision[dither * Steps + step])
                fail($sformatf("%s: expected decision %b on trial code %0d, got %b", place(),
                               trial_decision[dither * Steps + step], trial_code[dither * Steps + step], decision));
        end
        last_phases = got;
    endtask

    // Judge the read, calibration, sleep and setting rules on the outputs alone
    task automatic monitor();
        logic [4:0] now, previous;
        logic [17:0] outputs;
        phases_t want;
        logic read_ended;
        int steps;
        now = {reset, reset_fine, row_enable, sample, flip};
        outputs = {reset, reset_fine, row_enable, sample, flip, autozero, strobe, comparator_enable,
                   trim, half, calibration_done, power_down, asleep};
        previous = last_outputs[17:13];
        read_ended = read_complete;
        read_complete = 1'b0;
        calibration_ended = 1'b0;

        // Every normal read runs all 38 cycles
        if (read_cycle >= 0) begin
            read_cycle++;
            want = read_table[read_cycle];
            if (now !== want[7:3] || comparator_enable !== 1'b0) begin
                fail($sformatf("%s: read cut short at its cycle %0d", place(), read_cycle));
                read_cycle = -1;
            end else if (read_cycle == ReadCycles - 1) begin
                read_cycle = -1;
                read_complete = 1'b1;
            end
        end else if (last_valid && now === 5'b01000 && previous === 5'b11000 && comparator_enable === 1'b0)
            read_cycle = 2;

        // Every calibration runs 19 + 73 N cycles from its auto-zero, and ends on the
        // rounded mean of the codes that its searches ended on
        if (calibration_count > 0 && (comparator_enable !== 1'b1 || (autozero === 1'b1 && last_outputs[12] !== 1'b1))) begin
            calibration_ended = 1'b1;
            steps = rounded_mean(watched_sum, calibration_reads);
            if (calibration_count != calibration_length(calibration_reads))
                fail($sformatf("%s: calibration of %0d reads ran %0d cycles, not %0d", place(), calibration_reads,
                               calibration_count, calibration_length(calibration_reads)));
            else if (watched_searches != calibration_reads)
                fail($sformatf("%s: calibration of %0d reads ran %0d searches", place(), calibration_reads,
                               watched_searches));
            else if ({trim, half} !== 7'(steps))
                fail($sformatf("%s: %0d searches on codes summing to %0d give %0d half steps; got trim %0d half %b",
                               place(), watched_searches, watched_sum, steps, trim, half));
            if (model_on)
                $display("bench: session %0d calibration on %0d reads, codes summing to %0d, ends on code %0d half %b",
                         session, calibration_reads, watched_sum, trim, half);
            calibration_count = 0;
        end
        if (comparator_enable === 1'b1 && autozero === 1'b1 && last_outputs[12] !== 1'b1) begin
            calibration_reads = reads_now;
            strobes_seen = 0;
            watched_sum = 0;
            watched_searches = 0;
        end
        if (comparator_enable === 1'b1) calibration_count++;

        // Sum the codes that the searches end on, each its last trial less the last decision
        if (strobe === 1'b1 && comparator_enable === 1'b1) begin
            strobes_seen++;
            if (strobes_seen % Steps == 0) begin
                watched_sum += decision ? trim & 6'd62 : trim;
                watched_searches++;
            end
        end

        // power_down rises only where a read or a calibration has just ended
        if (power_down === 1'b1 && last_valid && last_outputs[1] !== 1'b1) begin
            sleeps++;
            if (!read_ended && !calibration_ended)
                fail($sformatf("%s: power_down rose outside a read boundary", place()));
            if (asleep !== 1'b1 || last_outputs[0] === 1'b1)
                fail($sformatf("%s: power_down rose without asleep rising with it", place()));
        end

        // Nothing changes while asleep but power_down, and the channel is parked
        if (asleep === 1'b1 && last_valid && last_outputs[0] === 1'b1 && outputs[17:2] !== last_outputs[17:2])
            fail($sformatf("%s: outputs changed while asleep", place()));
        if (asleep === 1'b1 && {now, autozero, strobe, comparator_enable} !== Parked)
            fail($sformatf("%s: channel not parked while asleep", place()));

        // The setting changes only within a calibration
        if (last_valid && comparator_enable !== 1'b1 && last_outputs[10] !== 1'b1
                && outputs[9:2] !== last_outputs[9:2])
            fail($sformatf("%s: setting changed outside a calibration, trim %0d half %b calibration_done %b",
                           place(), trim, half, calibration_done));

        // The first read after a wake starts only when the wait and the flush have passed
        if (power_down !== 1'b1 && asleep === 1'b1 && last_valid && last_outputs[1] === 1'b1)
            wake_count = 0;
        if (wake_count >= 0 && asleep === 1'b1) wake_count++;
        if (asleep !== 1'b1 && last_valid && last_outputs[0] === 1'b1) begin
            wakes++;
            if (wake_count < wake_cycles + FlushCycles)
                fail($sformatf("%s: asleep fell %0d cycles after power_down, before the wait and flush of %0d",
                               place(), wake_count, wake_cycles + FlushCycles));
            wake_count = -1;
        end

        last_outputs = outputs;
        last_valid = 1'b1;
    endtask

    // Check the state that reset_n forces, with or without a clock edge
    task automatic check_reset_state(input string when);
        phases_t got;
        got = {reset, reset_fine, row_enable, sample, flip, autozero, strobe, comparator_enable};
        if (got !== Parked || trim !== 6'd32 || half !== 1'b0 || calibration_done !== 1'b0
                || power_down !== 1'b0 || asleep !== 1'b0)
            fail($sformatf("%s: expected the reset state (reset and reset_fine high, trim 32, all else low), got %s trim %0d half %b calibration_done %b power_down %b asleep %b",
                           when, phase_names(got), trim, half, calibration_done, power_down, asleep));
    endtask

    // Check the output of every normal read at the end of its valid window
    task automatic check_read();
        real want, charge;
        checked_reads++;
        if (current_light > FullScale) begin
            last_overexposed = 1'b1;
            if (out < channel.vref + FullScaleVolts)
                fail($sformatf("%s: overexposed output %0.4f V, expected above full scale", place(), out));
            return;
        end
        charge = dark_total() * collected_time + current_light;
        if (charge > channel.pixel_full) charge = channel.pixel_full;
        want = held(charge_amp(charge), setting_code, setting_half);
        if (out - want > LevelVolts || want - out > LevelVolts)
            fail($sformatf("%s: read of %0.1f fC after %0.2f us: expected output %0.6f V, got %0.6f V",
                           place(), 1e15 * current_light, 1e6 * collected_time, want, out));
        if (dark_reference_due && current_light == 0.0 && collected_time < (CollectCycles + 0.5) * Period * 1e-9) begin
            dark_reference_out = out;
            dark_reference_taken = 1'b1;
            if (in_range && (out - threshold > half_band + TieVolts || threshold - out > half_band + TieVolts))
                fail($sformatf("session %0d dark reference read: output %0.4f mV from the threshold, expected within %0.4f mV",
                               session, 1e3 * (out - threshold), 1e3 * half_band));
            $display("bench: session %0d dark reference read %0.4f mV from vref with code %0d",
                     session, 1e3 * (out - channel.vref), trim);
        end
        if (current_light == 0.0 && last_overexposed && dark_reference_taken
                && (out - dark_reference_out > DarkMatchVolts || dark_reference_out - out > DarkMatchVolts))
            fail($sformatf("%s: dark read after the overexposed one %0.4f mV from the dark reference read",
                           place(), 1e3 * (out - dark_reference_out)));
        dark_reference_due = 1'b0;
        last_overexposed = 1'b0;
    endtask

    // Light the pixel for each read of the model, and for each dark read of a calibration
    // by its dither; keep the dark current on otherwise
    task automatic light_pixel();
        predict();
        if (peek_segment == READ && peek_position == 0) begin
            current_light = lights.size() > 0 ? lights.pop_front() : 0.0;
            photocurrent = dark_current + current_light / (LitCycles * Period * 1e-9);
        end else if (peek_segment == CALIBRATION && peek_block_position == BlockStart) begin
            photocurrent = dark_current
                           + dither_of(calibrations, peek_block) * dither_charge / (LitCycles * Period * 1e-9);
        end else if ((segment == READ && position == 18)
                     || (segment == CALIBRATION && block_position == BlockStart + 18))
            photocurrent = dark_current;
    endtask

    // Time each read's collection from the row's opening at the end of a flush
    task automatic time_collection();
        if (row_enable === 1'b0 && last_phases.row_enable === 1'b1) begin
            if (last_phases.reset_fine === 1'b1) flush_end_time = $realtime - Period / 2.0;
            else collected_time = ($realtime - Period / 2.0 - flush_end_time) * 1e-9;
        end
    endtask

    always @(negedge clock) begin
        if (reset_n === 1'b0)
            check_reset_state($sformatf("session %0d in reset", session));
        else if (reset_n === 1'b1 && cycle < 0)
            check_reset_state($sformatf("session %0d, %0d edges before the logic leaves reset", session, -cycle));
        else if (reset_n === 1'b1 && cycle >= 0) begin
            if (model_on) time_collection();
            check_cycle();
            monitor();
            if (model_on && segment == READ && position == ReadCycles - 1) check_read();
            if (segment == CALIBRATION && position == calibration_end && calibrations == 1)
                dark_reference_due = 1'b1;
            if (model_on) light_pixel();
        end
    end

    // Answer each strobe in the sweeps as the model would
    always @(posedge strobe)
        if (!model_on && segment == CALIBRATION && search_step[block_position] >= 0)
            table_decision <= trial_decision[dither * Steps + search_step[block_position]];

    // Clear the bench's account as reset_n clears the logic, and count the reset
    // synchronizer's edges before calibration cycle 0
    always @(negedge reset_n) begin
        cycle = -1 - ReleaseEdges;
        segment = NONE;
        position = 0;
        block = 0;
        block_position = 0;
        calibrations = 0;
        reads_now = 1;
        sleep_seen = '0;
        calibrate_seen = '0;
        request_seen = 1'b0;
        setting_code = 32;
        setting_half = 1'b0;
        done_seen = 1'b0;
        read_cycle = -1;
        read_complete = 1'b0;
        calibration_count = 0;
        wake_count = -1;
        last_valid = 1'b0;
        last_outputs = '0;
        last_phases = '0;
        dark_reference_due = 1'b0;
        dark_reference_taken = 1'b0;
        last_overexposed = 1'b0;
        #1 check_reset_state($sformatf("session %0d, 1 ns after reset_n fell", session));
    end

    always @(half or calibration_done)
        #0.001 if (reset_n !== 1'bx && calibrations <= 1 && half !== calibration_done)
            fail($sformatf("half %b while calibration_done %b", half, calibration_done));

    always @(posedge calibration_done)
        if (calibrations == 1) begin
            $display("bench: session %0d calibration done at cycle %0d, %0d cycles after the release, on code %0d",
                     session, cycle, cycle + ReleaseEdges, trim);
            if (cycle + ReleaseEdges > CalibrationLimit)
                fail($sformatf("session %0d: calibration took %0d cycles from the release, the limit is %0d",
                               session, cycle + ReleaseEdges, CalibrationLimit));
            if (trim !== 6'(final_code[0]))
                fail($sformatf("session %0d: start-up calibration ended on code %0d, expected %0d",
                               session, trim, final_code[0]));
        end

    // Drive an input in the middle of a cycle, as the system would between edges
    task automatic middle();
        @(negedge clock) #17;
    endtask

    // Hold reset_n low from now while the pixel leaks a charge, then release it
    task automatic hold_reset(input real leak, input string what, input int low_cycles, input logic keep_sleep);
        session++;
        lights.delete();
        reset_n = 1'b0;
        if (!keep_sleep) sleep = 1'b0;
        calibrate = 1'b0;
        photocurrent = leak / (low_cycles * Period * 1e-9);
        #(low_cycles * Period);
        photocurrent = dark_current;
        reset_n = 1'b1;
        if (model_on)
            $display("bench: session %0d released at %0.1f ns, pixel leaked to %s (%0.1f fC)",
                     session, $realtime, what, 1e15 * (leak < channel.pixel_full ? leak : channel.pixel_full));
    endtask

    task automatic power_up(input real leak, input string what, input int low_cycles);
        middle();
        hold_reset(leak, what, low_cycles, 1'b0);
    endtask

    task automatic wait_cycle(input int c);
        while (cycle < c) @(negedge clock);
    endtask

    // Wait for the middle of a cycle of the bench's account, then 17 ns more
    task automatic wait_for(input segment_t s, input int p);
        do @(negedge clock); while (!(segment == s && position == p));
        #17;
    endtask

    task automatic set_reads(input real q0, q1, q2, q3, q4, q5, q6, input int count);
        real given [7];
        given = '{q0, q1, q2, q3, q4, q5, q6};
        lights.delete();
        for (int i = 0; i < count; i++) lights.push_back(given[i]);
    endtask

    task automatic pulse_calibrate(input logic [1:0] setting);
        average = setting;
        calibrate = 1'b1;
        repeat (3) @(negedge clock);
        #17 calibrate = 1'b0;
    endtask

    task automatic stop_clock(input int periods);
        running = 1'b0;
        #(periods * Period);
        running = 1'b1;
    endtask

    // Run the offset case's sessions
    task automatic offset_sessions();
        // power-up with the pixel leaked to nothing, reads, then reset_n in a read
        power_up(0.0, "nothing", LowCycles);
        set_reads(0.0, 0.25 * FullScale, FullScale, 2.2 * FullScale, 0.0, 0.0, 0.5 * FullScale, 7);
        wait_cycle(CalibrationCycles + 6 * ReadCycles + 14);

        // leaked to full scale, reads, then reset_n in the fine reset of a read
        power_up(FullScale, "full scale", LowCycles);
        set_reads(0.0, FullScale, 0.0, 0.5 * FullScale, 0.0, 0.0, 0.0, 4);
        wait_cycle(CalibrationCycles + 3 * ReadCycles + 5);

        // reset_n in the search
        power_up(0.0, "nothing", LowCycles);
        wait_cycle(60);

        // leaked past its full well, reads
        power_up(2.0 * channel.pixel_full, "its full well", LowCycles);
        set_reads(0.0, 2.2 * FullScale, 0.0, 0.5 * FullScale, 0.0, 0.0, 0.0, 4);
        wait_cycle(CalibrationCycles + 4 * ReadCycles + 1);
    endtask

    // Run every mode change once on the model, and check the reads around them
    task automatic scenes();
        // sleep from readout, with the clock stopped while asleep
        power_up(0.0, "nothing", LowCycles);
        set_reads(0.0, 0.5 * FullScale, FullScale, 0.25 * FullScale, 0.0, 0.0, 0.0, 4);
        repeat (2) wait_for(READ, 0);
        wait_for(READ, 20);
        sleep = 1'b1;
        wait_for(SLEEP, 2);
        stop_clock(30);
        middle();
        middle();
        sleep = 1'b0;
        set_reads(0.25 * FullScale, 0.0, 0.75 * FullScale, 0.0, 0.0, 0.0, 0.0, 3);
        wait_for(WAKE, 0);
        repeat (3) wait_for(READ, 0);

        // recalibration on one read, then reads on its setting
        wait_for(READ, 5);
        pulse_calibrate(2'd0);
        wait_for(CALIBRATION, 0);
        set_reads(0.0, 0.5 * FullScale, 0.0, 0.0, 0.0, 0.0, 0.0, 2);
        repeat (3) wait_for(READ, 0);

        // recalibration on four reads with sleep asked for in its second read
        wait_for(READ, 10);
        pulse_calibrate(2'd1);
        wait_for(CALIBRATION, 1);
        average = 2'd0;
        wait_for(CALIBRATION, 100);
        sleep = 1'b1;
        wait_for(SLEEP, 3);
        sleep = 1'b0;
        set_reads(0.0, 0.75 * FullScale, 0.0, 0.0, 0.0, 0.0, 0.0, 2);
        repeat (3) wait_for(READ, 0);

        // recalibration on sixteen reads
        wait_for(READ, 0);
        pulse_calibrate(2'd2);
        wait_for(CALIBRATION, 0);
        set_reads(0.0, FullScale, 0.0, 0.0, 0.0, 0.0, 0.0, 2);
        repeat (3) wait_for(READ, 0);

        // calibrate and sleep pending at one boundary: the recalibration runs first
        wait_for(READ, 2);
        pulse_calibrate(2'd0);
        sleep = 1'b1;
        wait_for(SLEEP, 1);
        sleep = 1'b0;
        repeat (2) wait_for(READ, 0);

        // sleep in the start-up calibration, taken at its end
        power_up(FullScale, "full scale", LowCycles);
        wait_for(CALIBRATION, 30);
        sleep = 1'b1;
        wait_for(SLEEP, 1);
        sleep = 1'b0;
        set_reads(0.0, 0.5 * FullScale, 0.0, 0.0, 0.0, 0.0, 0.0, 2);
        repeat (3) wait_for(READ, 0);

        // reset_n in sleep with the clock stopped, then reads after the start-up
        wait_for(READ, 30);
        sleep = 1'b1;
        wait_for(SLEEP, 2);
        running = 1'b0;
        #(10 * Period);
        reset_n = 1'b0;
        #(10 * Period);
        running = 1'b1;
        middle();
        hold_reset(0.0, "nothing", LowCycles, 1'b0);
        set_reads(0.0, 0.25 * FullScale, 0.0, 0.0, 0.0, 0.0, 0.0, 2);
        wait_for(CALIBRATION, 0);
        repeat (3) wait_for(READ, 0);
    endtask

    // Sweep sleep over every cycle of a normal read, falling after a few cycles asleep
    task automatic sleep_read();
        power_up(0.0, "nothing", ShortLowCycles);
        for (int k = 0; k < ReadCycles; k++) begin
            wait_for(READ, k);
            sleep = 1'b1;
            wait_for(SLEEP, k % 4);
            if (k % 7 == 3) begin
                stop_clock(20);
                middle();
            end
            sleep = 1'b0;
        end
        wait_for(READ, 0);
    endtask

    // Sweep sleep over every cycle of the start-up calibration
    task automatic sleep_startup();
        for (int k = 0; k < CalibrationCycles; k++) begin
            power_up(0.0, "nothing", ShortLowCycles);
            wait_for(CALIBRATION, k);
            sleep = 1'b1;
            wait_for(SLEEP, 1);
            sleep = 1'b0;
            wait_for(READ, 0);
        end
    endtask

    // Sweep sleep over every cycle of a recalibration on one or four reads. On sixteen
    // reads, take the first cycle of every dark read and every cycle of the last, since
    // each position costs the whole recalibration and all of them would take 75 s.
    task automatic sleep_recalibration(input logic [1:0] setting);
        int length;
        length = calibration_length(reads_for(setting));
        power_up(0.0, "nothing", ShortLowCycles);
        wait_for(READ, 0);
        for (int k = 0; k < length; k++) begin
            if (reads_for(setting) == 16 && k != 0 && (k - BlockStart) % BlockCycles != 0
                    && k < length - BlockCycles)
                continue;
            pulse_calibrate(setting);
            wait_for(CALIBRATION, k);
            average = setting == 2'd0 ? 2'd2 : 2'd0;
            sleep = 1'b1;
            wait_for(SLEEP, 1);
            sleep = 1'b0;
            wait_for(READ, 0);
        end
    endtask

    // Let sleep fall at several points, and rise again at every cycle of the wake
    task automatic wake();
        power_up(0.0, "nothing", ShortLowCycles);
        foreach (falls[i]) begin
            wait_for(READ, 10);
            sleep = 1'b1;
            wait_for(SLEEP, falls[i]);
            sleep = 1'b0;
        end

        // after the clock stopped and restarted
        wait_for(READ, 10);
        sleep = 1'b1;
        wait_for(SLEEP, 2);
        stop_clock(50);
        repeat (3) middle();
        sleep = 1'b0;

        // a pulse that ends before the boundary is not taken
        wait_for(READ, 5);
        sleep = 1'b1;
        wait_for(READ, 20);
        sleep = 1'b0;

        // The wake completes, one read runs, and the logic sleeps again at its end
        foreach (wake_sleeps[i]) begin
            wait_for(READ, 10);
            sleep = 1'b1;
            wait_for(SLEEP, 1);
            sleep = 1'b0;
            wait_for(WAKE, wake_sleeps[i]);
            sleep = 1'b1;
            wait_for(SLEEP, 1);
            sleep = 1'b0;
        end
        wait_for(READ, 0);
    endtask

    // Sweep calibrate over every cycle of a normal read
    task automatic calibrate_read();
        power_up(0.0, "nothing", ShortLowCycles);
        wait_for(READ, 0);
        for (int k = 0; k < ReadCycles; k++) begin
            wait_for(READ, k);
            pulse_calibrate(k % 5 == 1 ? 2'd1 : (k % 13 == 7 ? 2'd3 : 2'd0));
            wait_for(CALIBRATION, 0);
            average = ~average;
            wait_for(READ, 0);
        end
    endtask

    // Ask for a recalibration while asleep, as the clock restarts, and in the wake
    task automatic calibrate_sleep();
        power_up(0.0, "nothing", ShortLowCycles);
        foreach (asks[i]) begin
            wait_for(READ, 10);
            sleep = 1'b1;
            wait_for(SLEEP, asks[i]);
            pulse_calibrate(2'(i % 3));
            sleep = 1'b0;
            wait_for(CALIBRATION, 0);
            wait_for(READ, 0);
        end

        wait_for(READ, 10);
        sleep = 1'b1;
        wait_for(SLEEP, 2);
        stop_clock(40);
        middle();
        pulse_calibrate(2'd0);
        sleep = 1'b0;
        wait_for(CALIBRATION, 0);
        wait_for(READ, 0);

        foreach (wake_asks[i]) begin
            wait_for(READ, 10);
            sleep = 1'b1;
            wait_for(SLEEP, 1);
            sleep = 1'b0;
            wait_for(WAKE, wake_asks[i]);
            pulse_calibrate(2'd0);
            wait_for(CALIBRATION, 0);
            wait_for(READ, 0);
        end
    endtask

    // Sweep calibrate over every cycle of the start-up calibration
    task automatic calibrate_startup();
        for (int k = 0; k < CalibrationCycles; k++) begin
            power_up(0.0, "nothing", ShortLowCycles);
            wait_for(CALIBRATION, k);
            pulse_calibrate(k % 8 == 1 ? 2'd1 : 2'd0);
            wait_for(CALIBRATION, 0);
            wait_for(READ, 0);
        end
    endtask

    // Sweep reset_n over every cycle of a recalibration on four reads
    task automatic reset_recalibration();
        power_up(0.0, "nothing", ShortLowCycles);
        for (int k = 0; k < calibration_length(4); k++) begin
            wait_for(CALIBRATION, 0);
            pulse_calibrate(2'd1);
            wait_for(CALIBRATION, 0);
            if (k > 0) wait_for(CALIBRATION, k);
            hold_reset(0.0, "nothing", ShortLowCycles, 1'b0);
        end
        wait_for(READ, 0);
    endtask

    // Assert reset_n asleep with the clock running and stopped, and in the wake
    task automatic reset_sleep();
        power_up(0.0, "nothing", ShortLowCycles);

        // asleep with the clock running; sleep stays high, so the logic sleeps after the start-up
        wait_for(READ, 10);
        sleep = 1'b1;
        wait_for(SLEEP, 3);
        hold_reset(0.0, "nothing", ShortLowCycles, 1'b1);
        wait_for(SLEEP, 2);
        sleep = 1'b0;
        wait_for(READ, 0);

        // asleep with the clock stopped
        wait_for(READ, 10);
        sleep = 1'b1;
        wait_for(SLEEP, 2);
        running = 1'b0;
        #(5 * Period);
        reset_n = 1'b0;
        #(5 * Period);
        running = 1'b1;
        middle();
        hold_reset(0.0, "nothing", ShortLowCycles, 1'b0);
        wait_for(READ, 0);

        // in the wait and in the flush of a wake
        foreach (wake_resets[i]) begin
            wait_for(READ, 10);
            sleep = 1'b1;
            wait_for(SLEEP, 1);
            sleep = 1'b0;
            wait_for(WAKE, wake_resets[i]);
            hold_reset(0.0, "nothing", ShortLowCycles, 1'b0);
            wait_for(READ, 0);
        end
    endtask

    // Short run of each new check, for the self-tests with a wrong expectation
    task automatic self_test();
        power_up(0.0, "nothing", ShortLowCycles);
        wait_for(READ, 35);
        sleep = 1'b1;
        wait_for(SLEEP, 1);
        sleep = 1'b0;
        for (int setting = 0; setting < 3; setting++) begin
            wait_for(READ, 0);
            pulse_calibrate(2'(setting));
            wait_for(CALIBRATION, 0);
            wait_for(READ, 0);
        end
    endtask

    // Run the sessions of the chosen mode
    initial begin
        void'($value$plusargs("dark_current=%f", dark_current));
        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("average=%d", sweep_setting));
        if ($test$plusargs("selftest_wrong_average")) begin
            average_half_steps = 0.5;
            $display("bench: self-test, the rounded mean expected without the half step added back");
        end
        if ($test$plusargs("selftest_wrong_wake")) begin
            wake_cycles = WakeCycles + 1;
            $display("bench: self-test, the wake expected one cycle longer");
        end
        if ($test$plusargs("selftest_late_sleep")) begin
            sleep_stage = 2;
            $display("bench: self-test, sleep expected through three registers");
        end
        model_on = mode == "offsets" || mode == "scenes";
        wait (channel.ready);
        fill_tables();
        expect_search();
        reset_n = 1'bx;
        #1 reset_n = 1'b0;

        if (mode == "offsets") offset_sessions();
        else if (mode == "scenes") scenes();
        else if (mode == "sleep_read") sleep_read();
        else if (mode == "sleep_startup") sleep_startup();
        else if (mode == "sleep_recalibration") sleep_recalibration(sweep_setting);
        else if (mode == "wake") wake();
        else if (mode == "calibrate_read") calibrate_read();
        else if (mode == "calibrate_sleep") calibrate_sleep();
        else if (mode == "calibrate_startup") calibrate_startup();
        else if (mode == "reset_recalibration") reset_recalibration();
        else if (mode == "reset_sleep") reset_sleep();
        else if (mode == "self_test") self_test();
        else $fatal(1, "lc_control_bench: unknown mode %s", mode);

        $display("bench: %0d sessions, %0d row-before-sample checks, %0d reads checked, %0d sleeps, %0d wakes, %0d recalibrations",
                 session, row_checks, checked_reads, sleeps, wakes, recalibrations);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
