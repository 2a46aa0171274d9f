// Cc trim search on the loop model: the control logic, with its own parameter defaults, drives TRIM,
// TRIM_RESET, PAT and the code; the found code is printed as "cc_code = N". As on the transistor trim
// bench, the search starts at 20 ns and RST falls with it, half a clock before the edge that raises TRIM,
// so E floats with the DAC at the quantizer's reset code; run the model with +trim_references.
// +tgc_step= is the step outside the search.
`timescale 1ns / 1ps

module gouvel_trim_bench #(
    parameter int STEPS_BEFORE = 1,
    parameter int STEPS_AFTER = 3,
    // the search must end within this many clocks
    parameter int LIMIT_CLOCKS = 2000
);

    logic clock = 0;
    logic reset = 1;
    logic reset_n = 1;
    logic trim_start = 0;
    logic [1:0] tgc_step;
    logic [3:0] gain;
    logic trim, trim_reset, trim_zero, pattern, trim_done;
    logic [5:0] cc_code;
    logic [6:0] thermometer;

    gouvel_control control (
        .clock(clock),
        .reset_n(reset_n),
        .tgc_step(tgc_step),
        .trim_start(trim_start),
        .thermometer(thermometer),
        .gain(gain),
        .trim(trim),
        .trim_reset(trim_reset),
        .trim_zero(trim_zero),
        .pattern(pattern),
        .cc_code(cc_code),
        .trim_done(trim_done)
    );

    gouvel_loop_model #(.STEPS_BEFORE(STEPS_BEFORE), .STEPS_AFTER(STEPS_AFTER)) model (
        .clock(clock),
        .reset(reset),
        .gain(gain),
        .trim(trim),
        .trim_reset(trim_reset),
        .trim_zero(trim_zero),
        .pattern(pattern),
        .cc_code(cc_code),
        .thermometer(thermometer)
    );

    always #2.5 clock = ~clock;

    initial begin
        integer step;
        if (!$value$plusargs("tgc_step=%d", step))
            step = 0;
        tgc_step = step;
        #1 reset_n = 0;
        #0.1 reset_n = 1;
        #18.9 trim_start = 1;
        reset = 0;
        repeat (LIMIT_CLOCKS) begin
            @(posedge clock);
            if (trim_done) begin
                $display("cc_code = %0d", cc_code);
                $finish;
            end
        end
        $fatal(1, "gouvel_trim_bench: the search did not end within %0d clocks", LIMIT_CLOCKS);
    end

endmodule
