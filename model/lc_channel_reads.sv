// Normal reads of the channel model
`timescale 1ns/1ps
module lc_channel_reads;
    localparam real Period = 100.0;
    localparam int ReadCycles = 38;
    localparam real LightLead = 80.0;
    localparam real LightWindow = 200.0;
    localparam int MaxReads = 4096;

    logic reset = 1'b1, reset_fine = 1'b1, row_enable = 1'b0, sample = 1'b0, flip = 1'b0;
    logic autozero = 1'b0, strobe = 1'b0, comparator_enable = 1'b0;
    logic [5:0] trim = 6'd32;
    logic half = 1'b1;
    real photocurrent = 0.0;
    real ca_out, out;
    logic decision;
    real charges [MaxReads];
    int reads;

    lc_channel channel (.*);

    // Read the charge of each read in fC, one a line
    task automatic read_charges();
        string path, line;
        int fd;
        real charge;
        if (!$value$plusargs("charges=%s", path))
            $fatal(1, "lc_channel_reads: no charge file, give +charges=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "lc_channel_reads: cannot open %s", path);
        reads = 0;
        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "%f", charge) != 1 || charge < 0.0)
                $fatal(1, "lc_channel_reads: unparsed charge in %s: %s", path, line);
            if (reads == MaxReads) $fatal(1, "lc_channel_reads: more than %0d reads", MaxReads);
            charges[reads] = charge;
            reads++;
        end
        $fclose(fd);
        if (reads == 0) $fatal(1, "lc_channel_reads: %s holds no charge", path);
    endtask

    // Phases of cycle c of a normal read, as the sequencer makes them
    task automatic set_phases(input int c);
        reset      = c <= 1 || (c >= 25 && c <= 30);
        reset_fine = c <= 7 || c >= 25;
        row_enable = (c >= 9 && c <= 18) || (c >= 25 && c <= 36);
        sample     = c >= 20 && c <= 23;
        flip       = c >= 24;
    endtask

    // Light the pixel in the window that opens 80 ns before read k starts
    task automatic light(input int k);
        real start;
        start = k * ReadCycles * Period - LightLead;
        #(start - $realtime);
        photocurrent = charges[k - 1] * 1.0e-15 / (LightWindow * 1.0e-9);
        #(LightWindow);
        photocurrent = 0.0;
    endtask

    // Run the reads; read 0 is dark and not printed
    initial begin
        read_charges();
        fork
            for (int k = 1; k <= reads; k++)
                if (charges[k - 1] > 0.0) light(k);
            for (int k = 0; k <= reads; k++)
                for (int c = 0; c < ReadCycles; c++) begin
                    set_phases(c);
                    if (k > 0 && c == ReadCycles - 1) begin
                        #(Period / 2);
                        $display("model read %0d charge_fc %.6g out_v %.9f", k - 1, charges[k - 1], out);
                        #(Period / 2);
                    end
                    else #(Period);
                end
        join
        $finish;
    end
endmodule
