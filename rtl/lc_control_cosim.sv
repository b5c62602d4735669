// Control wrapped for d_cosim
`timescale 1ns/1ps
module lc_control_cosim (
    input  logic [6:0]  inputs,
    output logic [17:0] outputs
);
    lc_control control (
        .clock(inputs[6]), .reset_n(inputs[5]), .decision(inputs[4]), .sleep(inputs[3]),
        .calibrate(inputs[2]), .average(inputs[1:0]),
        .reset(outputs[17]), .reset_fine(outputs[16]), .row_enable(outputs[15]),
        .sample(outputs[14]), .flip(outputs[13]), .autozero(outputs[12]), .strobe(outputs[11]),
        .comparator_enable(outputs[10]), .trim(outputs[9:4]), .half(outputs[3]),
        .calibration_done(outputs[2]), .power_down(outputs[1]), .asleep(outputs[0])
    );
endmodule
