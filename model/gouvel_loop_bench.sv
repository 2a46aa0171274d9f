// Closed-loop run of the loop model: RST, then free-running conversion. Each clock edge after RST writes
// its time (ns) and the code the model decided at the edge before to +codes=FILE.
// +clocks= and +reset_clocks= count clocks, +step= is the TGC step 0..3 and +cc_code= the Cc code.
`timescale 1ns / 1ps

module gouvel_loop_bench #(
    parameter int STEPS_BEFORE = 1,
    parameter int STEPS_AFTER = 3
);

    logic clock = 0;
    logic reset = 1;
    logic [3:0] gain;
    logic [5:0] cc_code;
    logic [6:0] thermometer;

    gouvel_loop_model #(.STEPS_BEFORE(STEPS_BEFORE), .STEPS_AFTER(STEPS_AFTER)) model (
        .clock(clock),
        .reset(reset),
        .gain(gain),
        .trim(1'b0),
        .trim_reset(1'b0),
        .trim_zero(1'b0),
        .pattern(1'b0),
        .cc_code(cc_code),
        .thermometer(thermometer)
    );

    // 200 MHz, first rising edge at 2.5 ns as on the transistor benches
    always #2.5 clock = ~clock;

    initial begin
        integer clocks, reset_clocks, step, code, file;
        string path;
        if (!$value$plusargs("clocks=%d", clocks) || !$value$plusargs("reset_clocks=%d", reset_clocks)
                || !$value$plusargs("step=%d", step) || !$value$plusargs("cc_code=%d", code)
                || !$value$plusargs("codes=%s", path))
            $fatal(1, "gouvel_loop_bench: give +clocks= +reset_clocks= +step= +cc_code= +codes=");
        gain = 4'b0001 << step;
        cc_code = code;
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "gouvel_loop_bench: cannot write %s", path);
        // release RST between edges
        repeat (reset_clocks) @(posedge clock);
        @(negedge clock) reset = 0;
        repeat (clocks) begin
            @(posedge clock);
            $fwrite(file, "%.3f %0d\n", $realtime, $countones(thermometer));
        end
        $fclose(file);
        $finish;
    end

endmodule
