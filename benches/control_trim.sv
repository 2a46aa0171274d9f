// Self-checking bench of the control logic around the loop model at one Cp (+cp_scale= to the model,
// which runs on the trim references). It first probes the model's trim difference at every Cc code
// with its own drive, timed as the sequencer: RST falls half a clock before TRIM rises, the first PAT
// high half is half as long, Cf is released at phase 7 of each PAT period, and the first period after
// a release is not read while TRIM_ZERO holds the VGA's correction. It takes the right code from the search rule: the highest code whose
// difference is not negative, less one, saturating at 0. It then resets the model and lets the
// control logic search. The code found must equal a reference search run on the levels that the
// logic read, lie within one code of the rule (the model's element keeps some charge from the codes
// tried before, so a difference near zero can change sign), and leave Cc at or below Cp; every TGC
// step and the trim step must select their gain.
`timescale 1ns / 1ps

module control_trim;

    localparam int PERIODS_PER_BIT = 2;
    localparam int PREROLL_PERIODS = 4;
    // the sequencer's own timing, which gouvel_control does not pass through
    localparam int HALF_PERIOD = 4;
    localparam int RELEASE_PHASE = 7;
    localparam int SETTLE_PERIODS = 1;
    localparam int CODES = 64;
    // clocks of a search, with margin, before it counts as hung
    localparam int SEARCH_LIMIT = 2000;

    logic       clock = 1'b0;
    logic       reset_n = 1'bx;
    logic       model_reset = 1'b1;
    logic [1:0] tgc_step = 2'd0;
    logic       trim_start = 1'b0;
    logic [6:0] thermometer;

    // the control logic
    logic [3:0] gain;
    logic       trim;
    logic       trim_reset;
    logic       trim_zero;
    logic       pattern;
    logic [5:0] cc_code;
    logic       trim_done;

    gouvel_control #(
        .PERIODS_PER_BIT(PERIODS_PER_BIT),
        .PREROLL_PERIODS(PREROLL_PERIODS)
    ) dut (.*);

    // the bench's own drive for the probe
    logic       probing = 1'b0;
    logic       probe_trim = 1'b0;
    logic       probe_trim_reset = 1'b0;
    logic       probe_trim_zero = 1'b0;
    logic [5:0] probe_code = '0;
    logic [2:0] probe_phase = '0;
    logic       probe_pattern;

    assign probe_pattern = probe_trim && (probe_phase < 3'(HALF_PERIOD));

    gouvel_loop_model model (
        .clock(clock),
        .reset(model_reset),
        .gain(probing ? 4'b0001 << dut.TRIM_STEP : gain),
        .trim(probing ? probe_trim : trim),
        .trim_reset(probing ? probe_trim_reset : trim_reset),
        .trim_zero(probing ? probe_trim_zero : trim_zero),
        .pattern(probing ? probe_pattern : pattern),
        .cc_code(probing ? probe_code : cc_code),
        .thermometer(thermometer)
    );

    always #2.5 clock = ~clock;

    // every clock's quantizer level, as a register of the logic captures it
    int         edges = 0;
    logic [3:0] level_at [0:16383];

    always_ff @(posedge clock) begin
        level_at[edges] <= 4'($countones(thermometer));
        edges <= edges + 1;
        // the first high half is half as long
        probe_phase <= probe_trim ? probe_phase + 1'b1 : 3'(HALF_PERIOD / 2);
    end

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("failure: %s", message);
    endtask

    // the edge that ends cycle p of the PAT period
    task automatic edge_ending(input int p);
        do @(posedge clock); while (probe_phase != 3'(p));
    endtask

    // trim difference at each code
    int difference [CODES];

    // RST falls half a clock before the edge that raises TRIM, as on the trim bench
    task automatic probe_all();
        int high_edge [CODES][PERIODS_PER_BIT];
        int low_edge [CODES][PERIODS_PER_BIT];
        probing = 1'b1;
        @(negedge clock) model_reset = 1'b0;
        @(posedge clock);
        probe_trim <= 1'b1;
        probe_trim_reset <= 1'b1;
        probe_trim_zero <= 1'b1;
        probe_code <= 6'd0;
        // pre-roll with Cf shorted
        repeat (PREROLL_PERIODS) edge_ending(2 * HALF_PERIOD - 1);
        // Cf released for the last clock of a low half, and the VGA's correction as many periods later
        // as the settle periods; the quantizer's decision at the end of each half arrives one clock
        // later; the next code comes with the short at phase 3, as after the sequencer's decision
        for (int c = 0; c < CODES; c++) begin
            if (c > 0) begin
                edge_ending(2);
                probe_code <= 6'(c);
                probe_trim_reset <= 1'b1;
                probe_trim_zero <= 1'b1;
            end
            edge_ending(RELEASE_PHASE - 1);
            probe_trim_reset <= 1'b0;
            repeat (SETTLE_PERIODS) edge_ending(RELEASE_PHASE - 1);
            probe_trim_zero <= 1'b0;
            for (int k = 0; k < PERIODS_PER_BIT; k++) begin
                edge_ending(HALF_PERIOD);
                high_edge[c][k] = edges;
                edge_ending(0);
                low_edge[c][k] = edges;
            end
        end
        @(posedge clock);
        @(posedge clock);
        probe_trim <= 1'b0;
        for (int c = 0; c < CODES; c++) begin
            difference[c] = 0;
            for (int k = 0; k < PERIODS_PER_BIT; k++)
                difference[c] += int'(level_at[high_edge[c][k]]) - int'(level_at[low_edge[c][k]]);
        end
        @(posedge clock);
        probing = 1'b0;
    endtask

    // gain selects: registered, so each clock shows the step of the clock before
    logic [3:0] gain_expected;
    logic       gain_checked = 1'b0;

    always_ff @(posedge clock) begin
        gain_expected <= 4'b0001 << (trim ? dut.TRIM_STEP : tgc_step);
        gain_checked <= reset_n && !probing;
    end

    always @(negedge clock)
        if (gain_checked && reset_n && gain !== gain_expected)
            fail($sformatf("gain %b at step %0d, trim %b, expected %b at %0t", gain, tgc_step, trim,
                           gain_expected, $realtime));

    task automatic sweep_steps();
        for (int s = 0; s < 4; s++) begin
            @(negedge clock) tgc_step = 2'(s);
            repeat (3) @(negedge clock);
            if (gain !== 4'b0001 << s)
                fail($sformatf("step %0d selects gain %b", s, gain));
        end
    endtask

    // reference search on the levels the logic reads: at the end of the first clock after each PAT
    // edge once Cf is released, high reads after falling edges and low reads after rising ones, the
    // first SETTLE_PERIODS periods after each release left out
    logic       pattern_last = 1'b0;
    logic       high_pending = 1'b0;
    int         high_read = 0;
    int         reads = 0;
    int         high_sum = 0;
    int         low_sum = 0;
    int         reference_bit = 5;
    int         reference_kept = 0;
    int         reference_code = -1;
    logic       measuring = 1'b0;

    always_ff @(posedge clock) begin
        pattern_last <= pattern;
        if (!trim) begin
            measuring <= 1'b0;
        end else if (trim_reset) begin
            measuring <= 1'b0;
            high_pending <= 1'b0;
            high_sum = 0;
            low_sum = 0;
            reads = 0;
        end else begin
            measuring <= 1'b1;
        end
        if (measuring && pattern_last && !pattern) begin
            high_read = int'($countones(thermometer));
            high_pending <= 1'b1;
        end
        if (measuring && !pattern_last && pattern && high_pending) begin
            if (reads >= SETTLE_PERIODS) begin
                high_sum = high_sum + high_read;
                low_sum = low_sum + int'($countones(thermometer));
            end
            high_pending <= 1'b0;
            reads = reads + 1;
            if (reads == SETTLE_PERIODS + PERIODS_PER_BIT) begin
                if (high_sum >= low_sum && high_sum != 0)
                    reference_kept = reference_kept | (1 << reference_bit);
                if (reference_bit == 0)
                    reference_code = (reference_kept > 0) ? reference_kept - 1 : 0;
                reference_bit = reference_bit - 1;
            end
        end
    end

    real cp_scale;
    real residual;
    int  right_code;
    int  highest;
    int  start_clock;
    int  search_clocks;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        if (!$value$plusargs("cp_scale=%f", cp_scale))
            cp_scale = 1.0;
        // reset asserted before the first edge
        #1 reset_n = 1'b0;

        // reference: the difference at every code, then the search rule
        repeat (10) @(negedge clock);
        probe_all();
        // Far from the crossing both reads sit on one rail and the difference reads zero, so the
        // highest code not negative is taken below the first negative difference.
        highest = CODES - 1;
        for (int c = CODES - 1; c >= 0; c--)
            if (difference[c] < 0)
                highest = c - 1;
        right_code = (highest > 0) ? highest - 1 : 0;
        for (int c = 1; c < CODES; c++)
            if (difference[c] > difference[c - 1])
                $display("note: Cp scale %.2f: the difference rises from code %0d to %0d (%0d to %0d)",
                         cp_scale, c - 1, c, difference[c - 1], difference[c]);

        // the control logic's search on a fresh model, RST falling with the start
        @(negedge clock);
        model_reset = 1'b1;
        repeat (10) @(negedge clock);
        reset_n = 1'b1;
        sweep_steps();
        @(negedge clock) begin
            trim_start = 1'b1;
            model_reset = 1'b0;
        end
        start_clock = edges;
        // the step input moves during the search and must not reach the gain
        @(negedge clock) trim_start = 1'b0;
        while (!trim_done && edges - start_clock < SEARCH_LIMIT) begin
            repeat (7) @(negedge clock);
            tgc_step = tgc_step + 2'd1;
        end
        search_clocks = edges - start_clock;
        if (!trim_done)
            fail($sformatf("the search did not end within %0d clocks", SEARCH_LIMIT));
        repeat (2) @(negedge clock);
        if (trim)
            fail("trim still set after the search");
        if (int'(cc_code) != reference_code)
            fail($sformatf("Cp scale %.2f: the search found code %0d, the reference search on its reads %0d",
                           cp_scale, cc_code, reference_code));
        if (int'(cc_code) > right_code + 1 || int'(cc_code) < right_code - 1)
            fail($sformatf("Cp scale %.2f: the search found code %0d, the rule gives %0d", cp_scale,
                           cc_code, right_code));
        residual = model.bridge.residual(int'(cc_code));
        if (residual < 0.0)
            fail($sformatf("Cp scale %.2f: Cc ends above Cp, residual %.1f fF", cp_scale, 1e15 * residual));
        sweep_steps();

        $display("Cp scale %.2f: code %0d (reference %0d, rule %0d, highest code not negative %0d), residual %.1f fF, %0d clocks",
                 cp_scale, cc_code, reference_code, right_code, highest, 1e15 * residual, search_clocks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
