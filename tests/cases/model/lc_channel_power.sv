// Dark reads of the channel model around a power-down
`timescale 1ns/1ps
module lc_channel_power;
    localparam real Period = 100.0;
    localparam int ReadCycles = 38;
    localparam int Reads = 8;

    logic reset = 1'b1, reset_fine = 1'b1, row_enable = 1'b0, sample = 1'b0, flip = 1'b0;
    logic autozero = 1'b0, strobe = 1'b0, comparator_enable = 1'b1;
    logic [5:0] trim = 6'd32;
    logic half = 1'b1;
    logic power_down = 1'b0;
    real photocurrent = 0.0;
    real ca_out, out;
    logic decision;
    real down_at, up_at;

    lc_channel channel (.*);

    // Phases of cycle c of a normal read
    task automatic set_phases(input int c);
        reset      = c <= 1 || (c >= 25 && c <= 30);
        reset_fine = c <= 7 || c >= 25;
        row_enable = (c >= 9 && c <= 18) || (c >= 25 && c <= 36);
        sample     = c >= 20 && c <= 23;
        flip       = c >= 24;
    endtask

    // Hold power_down high from +down_at to +up_at, in ns
    initial begin
        if (!$value$plusargs("down_at=%f", down_at) || !$value$plusargs("up_at=%f", up_at))
            $fatal(1, "lc_channel_power: give +down_at and +up_at");
        #(down_at);
        power_down = 1'b1;
        #(up_at - down_at);
        power_down = 1'b0;
    end

    // Strobe the comparator in the hold of every read, and while powered down
    always @(posedge flip) begin
        #(8 * Period);
        strobe = 1'b1;
        #(Period / 2);
        $display("power strobe at %0.0f ns decision %b", $realtime, decision);
        strobe = 1'b0;
    end

    initial begin
        for (int k = 0; k < Reads; k++)
            for (int c = 0; c < ReadCycles; c++) begin
                set_phases(c);
                if (c == ReadCycles - 1) begin
                    #(Period / 2);
                    $display("power read %0d out_v %.9f", k, out);
                    #(Period / 2);
                end
                else #(Period);
            end
        $finish;
    end
endmodule
