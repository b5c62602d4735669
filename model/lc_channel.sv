// Channel model
`timescale 1ns/1ps
module lc_channel (
    input  logic       reset,
    input  logic       reset_fine,
    input  logic       row_enable,
    input  logic       sample,
    input  logic       flip,
    input  logic       autozero,
    input  logic       strobe,
    input  logic       comparator_enable,
    input  logic [5:0] trim,
    input  logic       half,
    input  real        photocurrent,
    output real        ca_out,
    output real        out,
    output logic       decision,
    input  logic       power_down = 1'b0
);
    localparam int Codes = 64;
    localparam int MaxPoints = 32;
    localparam int Bisections = 60;
    localparam int Iterations = 12;
    localparam real Tolerance = 1.0e-12;

    // parameters, each from the file named by +parameters=FILE
    real vref;
    real cf;
    real cf_coefficient;
    real cf_level;
    real ca_offset;
    real ca_feedback;
    real ca_low;
    real ca_high;
    real sh_offset;
    real sh_feedback;
    real trim_gain;
    real settle_error;
    real out_low;
    real out_high;
    real dac_half;
    real comparator_offset;
    real pixel_full;
    real pixel_leakage;
    real trim_settle_ns;
    real hold_settle_ns;
    real wake_ns;
    int  gain_points;
    real dac_shift [Codes];
    real gain_level [MaxPoints];
    real ca_gain_db [MaxPoints];
    real sh_gain_db [MaxPoints];

    localparam int Scalars = 22;
    logic [Scalars-1:0] scalar_read = '0;
    logic [Codes-1:0] dac_read = '0;
    logic [MaxPoints-1:0] level_read = '0, ca_gain_read = '0, sh_gain_read = '0;
    logic ready = 1'b0;

    // temporal noise, off unless +read_noise or +comparator_noise is given with +seed
    real read_noise = 0.0;
    real comparator_noise = 0.0;
    integer seed = 0;
    logic noisy = 1'b1;

    // state
    real pixel_charge = 0.0;
    real cf_charge = 0.0;
    real sampled;
    real pixel_time = 0.0;
    real last_current = 0.0;
    logic last_reset = 1'b0, last_fine = 1'b0, last_row = 1'b0;
    real settled_from = 0.0;
    real settle_ns = 0.0;
    logic [6:0] held_code = '0;
    real tracked;
    logic last_sample = 1'b0;

    // Amplifiers and comparator work only while awake, from wake_ns after power_down falls.
    // A read whose integration on Cf began before then is spoiled.
    logic awake = 1'b1;
    logic spoiled = 1'b0;
    real wakes_at = 0.0;

    // Read the parameters, then settle the state on the inputs present, since an input
    // event before the file was read was ignored.
    initial begin
        string path;
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "lc_channel: no parameter file, give +parameters=FILE");
        load_parameters(path);
        read_noise_settings();
        awake = power_down !== 1'b1;
        sampled = vref;
        tracked = vref;
        ca_out = vref;
        out = vref;
        decision = 1'b0;
        pixel_time = $realtime;
        ready = 1'b1;
        update_charge_amp();
        update_sample_hold();
    end

    // Take the noise amplitudes and their seed
    task automatic read_noise_settings();
        logic given;
        given = $value$plusargs("read_noise=%f", read_noise);
        given = $value$plusargs("comparator_noise=%f", comparator_noise) || given;
        if (read_noise < 0.0 || comparator_noise < 0.0)
            $fatal(1, "lc_channel: noise amplitudes must not be negative");
        if (given && !$value$plusargs("seed=%d", seed))
            $fatal(1, "lc_channel: noise needs a seed, give +seed=N");
    endtask

    // Draw in millionths of sigma, since $dist_normal returns an integer
    function automatic real normal(input real sigma);
        if (sigma == 0.0 || !noisy) return 0.0;
        return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Read "name value" and "name[index] value" lines, and refuse a file that leaves one out.
    // A bench may call it again to go on with other parameters.
    task automatic load_parameters(input string path);
        string line, key, extra;
        int fd, index, fields;
        real value;
        string name;
        int known;
        scalar_read = '0;
        dac_read = '0;
        level_read = '0;
        ca_gain_read = '0;
        sh_gain_read = '0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "lc_channel: cannot open parameters %s", path);
        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            fields = $sscanf(line, "%s %f %s", key, value, extra);
            if (fields != 2)
                $fatal(1, "lc_channel: unparsed parameter line in %s: %s", path, line);
            name = key;
            index = -1;
            for (int i = 0; i < key.len(); i++)
                if (key[i] == "[") begin
                    if (key[key.len() - 1] != "]"
                            || $sscanf(key.substr(i + 1, key.len() - 2), "%d", index) != 1 || index < 0)
                        $fatal(1, "lc_channel: bad index in %s", key);
                    key = key.substr(0, i - 1);
                    break;
                end
            // A line that sets no new read bit gives its parameter a second time.
            known = read_count();
            set_parameter(key, index, value);
            if (read_count() == known) $fatal(1, "lc_channel: %s given twice in %s", name, path);
        end
        $fclose(fd);
        if (!(&scalar_read) || !(&dac_read))
            $fatal(1, "lc_channel: %s leaves parameters out (scalars %b, DAC codes %h)",
                   path, scalar_read, dac_read);
        if (gain_points < 2 || gain_points > MaxPoints)
            $fatal(1, "lc_channel: gain_points must lie in 2 to %0d", MaxPoints);
        for (int i = 0; i < gain_points; i++)
            if (!level_read[i] || !ca_gain_read[i] || !sh_gain_read[i])
                $fatal(1, "lc_channel: %s leaves gain point %0d out", path, i);
        for (int i = 1; i < gain_points; i++)
            if (gain_level[i] <= gain_level[i - 1])
                $fatal(1, "lc_channel: gain levels must rise");
        if (cf <= 0.0 || ca_feedback <= 0.0 || sh_feedback <= 0.0)
            $fatal(1, "lc_channel: cf, ca_feedback and sh_feedback must be positive");
        if (wake_ns < 0.0)
            $fatal(1, "lc_channel: wake_ns must not be negative");
    endtask

    function automatic int read_count();
        return $countones({scalar_read, dac_read, level_read, ca_gain_read, sh_gain_read});
    endfunction

    task automatic set_parameter(input string key, input int index, input real value);
        if (index >= 0) begin
            if (key == "dac_shift" && index < Codes) begin
                dac_shift[index] = value;
                dac_read[index] = 1'b1;
            end
            else if (key == "gain_level" && index < MaxPoints) begin
                gain_level[index] = value;
                level_read[index] = 1'b1;
            end
            else if (key == "ca_gain_db" && index < MaxPoints) begin
                ca_gain_db[index] = value;
                ca_gain_read[index] = 1'b1;
            end
            else if (key == "sh_gain_db" && index < MaxPoints) begin
                sh_gain_db[index] = value;
                sh_gain_read[index] = 1'b1;
            end
            else $fatal(1, "lc_channel: unknown table entry %s[%0d]", key, index);
        end
        else if (key == "vref") begin
            vref = value;
            scalar_read[0] = 1'b1;
        end
        else if (key == "cf") begin
            cf = value;
            scalar_read[1] = 1'b1;
        end
        else if (key == "ca_offset") begin
            ca_offset = value;
            scalar_read[2] = 1'b1;
        end
        else if (key == "ca_feedback") begin
            ca_feedback = value;
            scalar_read[3] = 1'b1;
        end
        else if (key == "ca_low") begin
            ca_low = value;
            scalar_read[4] = 1'b1;
        end
        else if (key == "ca_high") begin
            ca_high = value;
            scalar_read[5] = 1'b1;
        end
        else if (key == "sh_offset") begin
            sh_offset = value;
            scalar_read[6] = 1'b1;
        end
        else if (key == "sh_feedback") begin
            sh_feedback = value;
            scalar_read[7] = 1'b1;
        end
        else if (key == "trim_gain") begin
            trim_gain = value;
            scalar_read[8] = 1'b1;
        end
        else if (key == "settle_error") begin
            settle_error = value;
            scalar_read[9] = 1'b1;
        end
        else if (key == "out_low") begin
            out_low = value;
            scalar_read[10] = 1'b1;
        end
        else if (key == "out_high") begin
            out_high = value;
            scalar_read[11] = 1'b1;
        end
        else if (key == "dac_half") begin
            dac_half = value;
            scalar_read[12] = 1'b1;
        end
        else if (key == "comparator_offset") begin
            comparator_offset = value;
            scalar_read[13] = 1'b1;
        end
        else if (key == "pixel_full") begin
            pixel_full = value;
            scalar_read[14] = 1'b1;
        end
        else if (key == "trim_settle_ns") begin
            trim_settle_ns = value;
            scalar_read[15] = 1'b1;
        end
        else if (key == "hold_settle_ns") begin
            hold_settle_ns = value;
            scalar_read[16] = 1'b1;
        end
        else if (key == "gain_points") begin
            gain_points = int'(value);
            scalar_read[17] = 1'b1;
        end
        else if (key == "pixel_leakage") begin
            pixel_leakage = value;
            scalar_read[18] = 1'b1;
        end
        else if (key == "cf_coefficient") begin
            cf_coefficient = value;
            scalar_read[19] = 1'b1;
        end
        else if (key == "cf_level") begin
            cf_level = value;
            scalar_read[20] = 1'b1;
        end
        else if (key == "wake_ns") begin
            wake_ns = value;
            scalar_read[21] = 1'b1;
        end
        else $fatal(1, "lc_channel: unknown parameter %s", key);
    endtask

    // Open-loop gain in dB at an output level, linear between table points and flat below them.
    // Above the table the last segment goes on where it falls, toward the rail, and stays
    // flat where it rises.
    function automatic real gain_db_at(input real level, input logic sample_hold);
        real low_db, high_db, share;
        int i;
        if (level <= gain_level[0])
            return sample_hold ? sh_gain_db[0] : ca_gain_db[0];
        for (i = 1; i < gain_points - 1 && level > gain_level[i]; i++);
        low_db = sample_hold ? sh_gain_db[i - 1] : ca_gain_db[i - 1];
        high_db = sample_hold ? sh_gain_db[i] : ca_gain_db[i];
        if (level >= gain_level[i] && high_db >= low_db)
            return high_db;
        share = (level - gain_level[i - 1]) / (gain_level[i] - gain_level[i - 1]);
        return low_db + share * (high_db - low_db);
    endfunction

    // Differential input that moves the output from start to finish, the integral of dv/A(v).
    // Each table segment is integrated exactly, since its gain is exponential in the level.
    function automatic real input_error(input real start, input real finish, input logic sample_hold);
        real low, high, next, low_db, high_db, rate, total;
        if (finish < start) return -input_error(finish, start, sample_hold);
        total = 0.0;
        low = start;
        while (low < finish) begin
            next = finish;
            for (int i = 0; i < gain_points; i++)
                if (gain_level[i] > low && gain_level[i] < next) next = gain_level[i];
            low_db = gain_db_at(low, sample_hold);
            high_db = gain_db_at(next, sample_hold);
            rate = (high_db - low_db) / (next - low) * $ln(10.0) / 20.0;
            if ((rate < 0.0 ? -rate : rate) * (next - low) < 1.0e-9)
                total += (next - low) * 10.0 ** (-low_db / 20.0);
            else
                total += 10.0 ** (-low_db / 20.0) * (1.0 - $exp(-rate * (next - low))) / rate;
            low = next;
        end
        return total;
    endfunction

    function automatic real clip(input real level, input real low, input real high);
        return level < low ? low : (level > high ? high : level);
    endfunction

    // Output level v with v + (1/beta) * integral of dv/A(v) from start = ideal. Iterate on the
    // input error, which converges in a few steps while A beta is large, and bisect where it
    // does not, near the rails.
    function automatic real closed_loop(input real start, input real ideal, input real feedback,
                                        input logic sample_hold);
        real low, high, middle, level, next;
        level = ideal;
        for (int i = 0; i < Iterations; i++) begin
            next = ideal - input_error(start, level, sample_hold) / feedback;
            if ((next > level ? next - level : level - next) < Tolerance) return next;
            level = next;
        end
        low = ideal < start ? ideal : start;
        high = ideal < start ? start : ideal;
        repeat (Bisections) begin
            middle = (low + high) / 2.0;
            if (middle + input_error(start, middle, sample_hold) / feedback < ideal) low = middle;
            else high = middle;
        end
        return (low + high) / 2.0;
    endfunction

    // Level at which Cf holds a charge from start, with Cf = cf (1 + cf_coefficient (v - cf_level)).
    // The root is taken in the form that stays exact as the coefficient goes to zero.
    function automatic real charged_level(input real start, input real charge);
        real slope, ratio, root;
        slope = 1.0 + cf_coefficient * (start - cf_level);
        ratio = charge / cf;
        root = slope * slope + 2.0 * cf_coefficient * ratio;
        return start + 2.0 * ratio / (slope + $sqrt(root > 0.0 ? root : 0.0));
    endfunction

    // vout = the level that holds Q on Cf from the reset level vref + Vos, less
    // (1/beta) * integral of dv/A(v) from there
    function automatic real charge_amp_level(input real charge);
        real start;
        start = vref + ca_offset;
        return clip(closed_loop(start, charged_level(start, charge), ca_feedback, 1'b0), ca_low, ca_high);
    endfunction

    function automatic real trim_shift(input logic [5:0] code, input logic half_on);
        return dac_shift[code] + (half_on ? dac_half : 0.0);
    endfunction

    // vout = vin + (vtrim - vref)(1 + Cp/Cs) + Vos, less the settled error of a normal read
    // and (1/beta) * integral of dv/A(v) from vref
    function automatic real held_level(input real level_in, input logic [5:0] code, input logic half_on);
        real ideal;
        ideal = level_in + trim_gain * trim_shift(code, half_on) + sh_offset;
        ideal = ideal - settle_error * (level_in - vref);
        return clip(closed_loop(vref, ideal, sh_feedback, 1'b1), out_low, out_high);
    endfunction

    // Integrate the photocurrent and the pixel's leakage since the last event, in the phases
    // that held until now
    task automatic collect();
        real charge;
        charge = (last_current + pixel_leakage) * ($realtime - pixel_time) * 1.0e-9;
        pixel_time = $realtime;
        last_current = photocurrent;
        if (last_row && (last_reset || last_fine)) pixel_charge = 0.0;
        else if (last_row) cf_charge += charge;
        else pixel_charge = pixel_charge + charge > pixel_full ? pixel_full : pixel_charge + charge;
    endtask

    // Charge amplifier
    task automatic update_charge_amp();
        collect();
        if (reset) begin
            cf_charge = 0.0;
            if (row_enable) pixel_charge = 0.0;
        end
        else if (row_enable && !reset_fine) begin
            cf_charge += pixel_charge;
            pixel_charge = 0.0;
        end
        if (!awake) begin
            cf_charge = 0.0;
            spoiled = 1'b1;
        end
        else if (reset) spoiled = 1'b0;
        ca_out = !awake ? 0.0 : reset ? vref + ca_offset : charge_amp_level(cf_charge);
        {last_reset, last_fine, last_row} = {reset, reset_fine, row_enable};
    endtask

    always @(reset or reset_fine or row_enable or photocurrent)
        if (ready) update_charge_amp();

    // Sample-and-hold onto the output line, which is cleared to vref while it neither samples nor
    // holds. The sample is frozen with one draw of the read noise, and a spoiled read
    // freezes the unpowered level, 0 V.
    task automatic update_sample_hold();
        real level;
        if (sample)
            tracked = ca_out;
        else if (last_sample)
            sampled = spoiled ? 0.0 : tracked + normal(read_noise);
        last_sample = sample;
        if (sample)
            level = ca_out;
        else if (flip)
            level = awake ? held_level(sampled, trim, half) : 0.0;
        else
            level = vref;
        if (level != out) begin
            settled_from = $realtime;
            settle_ns = flip && {trim, half} != held_code ? trim_settle_ns : hold_settle_ns;
        end
        held_code = {trim, half};
        out = level;
    endtask

    always @(sample or flip or ca_out or trim or half)
        if (ready) update_sample_hold();

    // Power down at once, and wake once power_down has stayed low for wake_ns
    always @(power_down)
        if (ready) begin
            if (power_down === 1'b1) awake = 1'b0;
            else wakes_at = $realtime + wake_ns;
            update_charge_amp();
            update_sample_hold();
        end

    // A wait shorter than the 1 ps precision rounds to zero, so the loop stops short of it.
    always @(negedge power_down) begin
        #(wake_ns);
        while (power_down === 1'b0 && wakes_at - $realtime >= 1.0e-3) #(wakes_at - $realtime);
        if (ready && power_down === 1'b0 && !awake) begin
            awake = 1'b1;
            update_charge_amp();
            update_sample_hold();
        end
    end

    // Comparator, unsettled when strobed too soon after the output moved, and unknown while
    // powered down or waking. Its offset and noise add to the input, so it trips where
    // out - vref = -comparator_offset.
    always @(posedge strobe) begin
        if (!ready || !comparator_enable || autozero || !awake)
            decision <= 1'bx;
        else if ($realtime - settled_from < settle_ns)
            decision <= 1'bx;
        else
            decision <= out - vref + comparator_offset + normal(comparator_noise) > 0.0;
    end
endmodule
