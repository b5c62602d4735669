// Control wrapped for d_cosim
`timescale 1ns/1ps
module lc_control_cosim (
    input  logic [2:0]  inputs,
    output logic [15:0] outputs
);
    lc_control control (
        .clock(inputs[2]), .reset_n(inputs[1]), .decision(inputs[0]),
        .reset(outputs[15]), .reset_fine(outputs[14]), .row_enable(outputs[13]),
        .sample(outputs[12]), .flip(outputs[11]), .autozero(outputs[10]), .strobe(outputs[9]),
        .comparator_enable(outputs[8]), .trim(outputs[7:2]), .half(outputs[1]),
        .calibration_done(outputs[0])
    );
endmodule
