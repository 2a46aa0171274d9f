// Reset test of the control logic: every output known after reset, inputs held at known values
`timescale 1ns / 1ps

module control_reset;

    logic       clock = 1'b0;
    logic       reset_n = 1'bx;
    logic [1:0] tgc_step = 2'd1;
    logic       trim_start = 1'b0;
    logic [6:0] thermometer = 7'b0001111;
    logic [3:0] gain;
    logic       trim;
    logic       trim_reset;
    logic       trim_zero;
    logic       pattern;
    logic [5:0] cc_code;
    logic       trim_done;

    gouvel_control dut (.*);

    always #2.5 clock = ~clock;

    // one flag per output port
    logic [6:0] unknown = '0;
    string names[7] = '{"gain", "trim", "trim_reset", "trim_zero", "pattern", "cc_code", "trim_done"};

    task automatic check(input string when);
        logic [6:0] now;
        now = {$isunknown(trim_done), $isunknown(cc_code), $isunknown(pattern), $isunknown(trim_zero),
               $isunknown(trim_reset), $isunknown(trim), $isunknown(gain)};
        for (int k = 0; k < 7; k++)
            if (now[k] && !unknown[k])
                $display("unknown: %s %s at %0t", names[k], when, $realtime);
        unknown |= now;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        // unknown until reset, asserted before the first edge
        #1 reset_n = 1'b0;
        repeat (3) @(posedge clock);
        #1 check("in reset");
        @(negedge clock) reset_n = 1'b1;
        repeat (20) begin
            @(posedge clock);
            #1 check("after reset");
        end
        // a search on a steady code keeps every output known
        @(negedge clock) trim_start = 1'b1;
        @(negedge clock) trim_start = 1'b0;
        repeat (400) begin
            @(posedge clock);
            #1 check("during a search");
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
