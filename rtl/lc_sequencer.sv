// Read and calibration phases
`timescale 1ns/1ps
module lc_sequencer (
    input  logic       clock,
    input  logic       reset_n,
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
    output logic       power_down,
    output logic       asleep,
    output logic       taken,
    output logic       search_start,
    output logic       last_search,
    output logic [1:0] average_taken
);
    // The encoding puts asleep on one register bit and power_down on the AND of both,
    // so neither glitches on any mode change that the sequencer makes.
    typedef enum logic [1:0] {READ = 2'b00, CALIBRATE = 2'b01, WAKE = 2'b10, SLEEP = 2'b11} mode_t;

    // normal read
    localparam int ReadCycles = 38;
    localparam int HoldStart = 24;
    localparam int FlushEnd = 31;

    // calibration: flush, end of flush, then for each dark read the read up to its hold,
    // the search in the hold and the end of the flush
    localparam int FlushCycles = 12;
    localparam int AutozeroCycles = 10;
    localparam int StepCycles = 7;
    localparam int Steps = 6;
    localparam int ReadStart = FlushCycles + ReadCycles - FlushEnd;
    localparam int SearchStart = ReadStart + HoldStart;
    localparam int SearchEnd = SearchStart + Steps * StepCycles;
    localparam int CalibrationCycles = SearchEnd + ReadCycles - FlushEnd;

    // Wait for the bias and the amplifiers after power_down falls, then flush Cf. The
    // wait is a placeholder until the wake simulations at the slow corner set it.
    localparam int WakeCycles = 100;
    localparam int WakeEnd = WakeCycles + FlushCycles;

    typedef struct packed {
        logic reset;
        logic reset_fine;
        logic row_enable;
        logic sample;
        logic flip;
    } phases_t;

    // pixel flushed, sample-and-hold parked or holding; channel parked
    localparam phases_t FlushParked = 5'b11100;
    localparam phases_t FlushHolding = 5'b11101;
    localparam phases_t Parked = 5'b11000;

    mode_t mode, next_mode;
    logic [6:0] cycle, next_cycle;
    logic [6:0] step_cycle;
    logic [3:0] remaining, next_remaining;
    logic boundary;
    phases_t next_phases;

    // Phases of a normal read at cycle c. The wide reset opens first and the weak path
    // band-limits the frozen column level. The row opens a cycle before sampling, so the
    // line's kick reaches the column alone. The pixel is flushed in the hold and its reset
    // level frozen with reset_fine still closed. The wide reset stays closed for six cycles
    // of the flush, because an overexposed read leaves the amplifier at its upper rail and
    // it needs about four to return at ss, -20 C.
    function automatic phases_t read_at(input logic [6:0] c);
        read_at.reset      = c <= 1 || (c >= 25 && c <= 30);
        read_at.reset_fine = c <= 7 || c >= 25;
        read_at.row_enable = (c >= 9 && c <= 18) || (c >= 25 && c <= 36);
        read_at.sample     = c >= 20 && c <= 23;
        read_at.flip       = c >= HoldStart;
    endfunction

    // Change mode only where a normal read or a whole calibration ends
    assign boundary = (mode == READ && cycle == ReadCycles - 1)
                      || (mode == CALIBRATE && cycle == CalibrationCycles - 1 && remaining == 0);
    assign taken = boundary && calibrate;

    // Advance mode and cycle. A calibration request goes before sleep, so a recalibration
    // asked for with the LEDs off runs before the channel sleeps.
    always_comb begin
        next_mode      = mode;
        next_cycle     = cycle + 7'd1;
        next_remaining = remaining;
        if (boundary) begin
            next_cycle = '0;
            if (calibrate) begin
                next_mode      = CALIBRATE;
                next_remaining = average == 2'd0 ? 4'd0 : (average == 2'd1 ? 4'd3 : 4'd15);
            end else if (sleep)
                next_mode = SLEEP;
            else
                next_mode = READ;
        end else if (mode == CALIBRATE && cycle == CalibrationCycles - 1) begin
            next_cycle     = 7'(ReadStart);
            next_remaining = remaining - 4'd1;
        end else if (mode == SLEEP) begin
            next_cycle = '0;
            if (!sleep) next_mode = WAKE;
        end else if (mode == WAKE && cycle == WakeEnd - 1) begin
            next_mode  = READ;
            next_cycle = '0;
        end
    end

    assign step_cycle = 7'((next_cycle - 7'(SearchStart)) % StepCycles);

    // Map the calibration onto the read's own phases, and park the channel asleep and waking
    always_comb begin
        next_phases = read_at(next_cycle);
        if (next_mode == SLEEP || next_mode == WAKE)
            next_phases = Parked;
        else if (next_mode == CALIBRATE) begin
            if (next_cycle < FlushCycles)
                next_phases = FlushParked;
            else if (next_cycle < ReadStart) begin
                next_phases = read_at(7'(next_cycle - FlushCycles + FlushEnd));
                next_phases.flip = 1'b0;
            end else if (next_cycle < SearchStart)
                next_phases = read_at(7'(next_cycle - ReadStart));
            else if (next_cycle == SearchStart)
                next_phases = read_at(7'(HoldStart));
            else if (next_cycle < SearchEnd)
                next_phases = FlushHolding;
            else
                next_phases = read_at(7'(next_cycle - SearchEnd + FlushEnd));
        end
    end

    assign search_start = next_mode == CALIBRATE && next_cycle == SearchStart;
    assign last_search = remaining == 0;
    assign power_down = mode[1] & mode[0];
    assign asleep = mode[1];

    // Register the phases of the coming cycle
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            // Start one count before cycle 0, so the first edge after release
            // registers the phases of calibration cycle 0.
            mode              <= CALIBRATE;
            cycle             <= '1;
            remaining         <= '0;
            average_taken     <= '0;
            reset             <= 1'b1;
            reset_fine        <= 1'b1;
            row_enable        <= 1'b0;
            sample            <= 1'b0;
            flip              <= 1'b0;
            autozero          <= 1'b0;
            strobe            <= 1'b0;
            comparator_enable <= 1'b0;
        end else begin
            mode              <= next_mode;
            cycle             <= next_cycle;
            remaining         <= next_remaining;
            if (taken) average_taken <= average;
            reset             <= next_phases.reset;
            reset_fine        <= next_phases.reset_fine;
            row_enable        <= next_phases.row_enable;
            sample            <= next_phases.sample;
            flip              <= next_phases.flip;
            autozero          <= next_mode == CALIBRATE && next_cycle < AutozeroCycles;
            comparator_enable <= next_mode == CALIBRATE;
            strobe            <= next_mode == CALIBRATE && next_cycle >= SearchStart
                                 && next_cycle < SearchEnd && step_cycle == StepCycles - 1;
        end
    end
endmodule
