// gouvel_control as one input and one output vector for ngspice's d_cosim, whose Verilator shim
// reorders separate ports; the most significant bit is the first node of each d_cosim vector.
`timescale 1ns / 1ps

module gouvel_control_cosim (
    // {clock, reset_n, tgc_step[1:0], trim_start, thermometer[6:0]}
    input  logic [11:0] inputs,
    // {gain[3:0], trim, trim_reset, trim_zero, pattern, cc_code[5:0], trim_done}
    output logic [14:0] outputs
);

    gouvel_control control (
        .clock(inputs[11]),
        .reset_n(inputs[10]),
        .tgc_step(inputs[9:8]),
        .trim_start(inputs[7]),
        .thermometer(inputs[6:0]),
        .gain(outputs[14:11]),
        .trim(outputs[10]),
        .trim_reset(outputs[9]),
        .trim_zero(outputs[8]),
        .pattern(outputs[7]),
        .cc_code(outputs[6:1]),
        .trim_done(outputs[0])
    );

endmodule
