// Read and calibration phases
`timescale 1ns/1ps
module lc_sequencer (
    input  logic clock,
    input  logic reset_n,
    output logic reset,
    output logic row_enable,
    output logic sample,
    output logic flip,
    output logic autozero,
    output logic strobe,
    output logic comparator_enable
);
    typedef enum logic [1:0] {CALIBRATE, FLUSH, READ} mode_t;

    localparam int CalibrationCycles = 86;
    localparam int FlushCycles = 12;
    localparam int ReadCycles = 24;
    localparam int SearchStart = 26;
    localparam int StepCycles = 10;

    mode_t mode, next_mode;
    logic [6:0] cycle, next_cycle;
    logic [6:0] step_cycle;

    // Advance mode and cycle
    always_comb begin
        next_mode  = mode;
        next_cycle = cycle + 7'd1;
        case (mode)
            CALIBRATE: if (cycle == CalibrationCycles - 1) begin
                next_mode  = FLUSH;
                next_cycle = '0;
            end
            FLUSH: if (cycle == FlushCycles - 1) begin
                next_mode  = READ;
                next_cycle = '0;
            end
            default: if (cycle == ReadCycles - 1) next_cycle = '0;
        endcase
    end

    assign step_cycle = (next_cycle - 7'(SearchStart)) % 7'(StepCycles);

    // Register the phases of the coming cycle
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            // Start one count before cycle 0, so the first edge after release
            // registers the phases of calibration cycle 0.
            mode              <= CALIBRATE;
            cycle             <= '1;
            reset             <= 1'b1;
            row_enable        <= 1'b0;
            sample            <= 1'b0;
            flip              <= 1'b0;
            autozero          <= 1'b0;
            strobe            <= 1'b0;
            comparator_enable <= 1'b0;
        end else begin
            mode  <= next_mode;
            cycle <= next_cycle;
            case (next_mode)
                CALIBRATE: begin
                    reset             <= next_cycle < 14;
                    row_enable        <= next_cycle <= 10 || (next_cycle >= 14 && next_cycle <= 23);
                    autozero          <= next_cycle <= 11;
                    comparator_enable <= 1'b1;
                    sample            <= (next_cycle >= 22 && next_cycle < SearchStart)
                                         || (next_cycle >= SearchStart && step_cycle < 3);
                    flip              <= next_cycle >= SearchStart && step_cycle >= 3;
                    strobe            <= next_cycle >= SearchStart && step_cycle == StepCycles - 1;
                end
                FLUSH: begin
                    reset             <= 1'b1;
                    row_enable        <= next_cycle <= 10;
                    autozero          <= 1'b0;
                    comparator_enable <= 1'b0;
                    sample            <= 1'b0;
                    flip              <= 1'b0;
                    strobe            <= 1'b0;
                end
                default: begin
                    // Flush the pixel just read while the output is held, so an
                    // overexposed pixel leaves no charge for the next frame.
                    reset             <= next_cycle <= 1 || next_cycle >= 14;
                    // Open the row switch two cycles before sampling ends, so its charge
                    // injection is part of every sampled level, the calibration's included.
                    row_enable        <= (next_cycle >= 2 && next_cycle <= 11)
                                         || (next_cycle >= 14 && next_cycle <= 22);
                    autozero          <= 1'b0;
                    comparator_enable <= 1'b0;
                    sample            <= next_cycle >= 10 && next_cycle <= 13;
                    flip              <= next_cycle >= 14;
                    strobe            <= 1'b0;
                end
            endcase
        end
    end
endmodule
