// Real-number model of the Gouvel loop: element, bridge, TIA, VGA, quantizer and DAC. At each rising
// clock edge it integrates the period just ended in fixed sub-steps (STEPS_BEFORE up to the DAC step,
// STEPS_AFTER after it), decides the code from the VGA output, and drives the thermometer
// output about a nanosecond later.
// Block figures come from the text file named by +parameters= (one "name value" a line, SI units);
// +cp_scale= scales Cp, +tone_amplitude=, +tone_frequency=, +tone_start= and +tone_stop= set the
// acoustic source, +seed= seeds Rm's and the TIA's noise (an estimate from .noise) and +noiseless drops it.
// +trim_references puts the DAC references at the trim span at every step, as on the trim bench.
`timescale 1ns / 1ps

module gouvel_loop_model #(
    parameter int BRANCHES = 1,
    // sub-steps of a clock period before and after the DAC step
    parameter int STEPS_BEFORE = 1,
    parameter int STEPS_AFTER = 3
) (
    input  logic       clock,
    input  logic       reset,
    input  logic [3:0] gain,
    input  logic       trim,
    input  logic       trim_reset,
    input  logic       trim_zero,
    input  logic       pattern,
    input  logic [5:0] cc_code,
    output logic [6:0] thermometer
);

    localparam int RESET_CODE = 4;
    localparam real PI = 3.141592653589793;

    gouvel_element_model #(.BRANCHES(BRANCHES)) element ();
    gouvel_bridge_model bridge ();
    gouvel_tia_model tia ();
    gouvel_vga_model vga ();
    gouvel_quantizer_model quantizer ();
    gouvel_dac_model dac ();

    // parameter file
    string names [$];
    real values [$];

    function automatic real lookup(input string key);
        for (int k = 0; k < names.size(); k++)
            if (names[k] == key)
                return values[k];
        $fatal(1, "gouvel_loop_model: parameter %s is missing from the parameter file", key);
        return 0.0;
    endfunction

    task automatic read_parameters(input string path);
        integer file;
        integer count;
        string line;
        string name;
        real value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "gouvel_loop_model: cannot open the parameter file %s", path);
        while ($fgets(line, file)) begin
            count = $sscanf(line, "%s %f", name, value);
            if (count <= 0 || name.len() == 0 || name[0] == "#")
                continue;
            if (count != 2)
                $fatal(1, "gouvel_loop_model: unreadable line in %s: %s", path, line);
            names.push_back(name);
            values.push_back(value);
        end
        $fclose(file);
    endtask

    real cp_scale;
    real tone_amplitude;
    real tone_frequency;
    real tone_start;
    real tone_stop;
    integer seed;
    bit noisy;
    real quantizer_delay;

    initial begin
        string path;
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "gouvel_loop_model: give the parameter file with +parameters=FILE");
        read_parameters(path);
        if (!$value$plusargs("cp_scale=%f", cp_scale))
            cp_scale = 1.0;
        if (!$value$plusargs("tone_amplitude=%f", tone_amplitude))
            tone_amplitude = 0.0;
        if (!$value$plusargs("tone_frequency=%f", tone_frequency))
            tone_frequency = 5e6;
        if (!$value$plusargs("tone_start=%f", tone_start))
            tone_start = 0.0;
        if (!$value$plusargs("tone_stop=%f", tone_stop))
            tone_stop = 1.0;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        noisy = !$test$plusargs("noiseless");

        if (lookup("element_branches") != BRANCHES)
            $fatal(1, "gouvel_loop_model: the parameter file has %0.0f motional branches, the model %0d",
                   lookup("element_branches"), BRANCHES);
        for (int b = 0; b < BRANCHES; b++)
            element.set_branch(b, lookup($sformatf("element_rm%0d", b)), lookup($sformatf("element_lm%0d", b)),
                               lookup($sformatf("element_cm%0d", b)), lookup("temperature"), 1000 * seed + b);
        bridge.configure(lookup("cref"), lookup("element_cp"), cp_scale, lookup("node_capacitance"),
                         lookup("residual_zero"), lookup("cc_step"));
        bridge.configure_trim(lookup("trim_node_capacitance"), lookup("trim_residual_zero"), lookup("trim_cc_step"));
        tia.configure(lookup("rf"), lookup("cf"), lookup("tia_gain"), lookup("tia_bandwidth"), lookup("tia_pole"),
                      lookup("tia_input_pole"), lookup("tia_node_zero"), lookup("tia_node_step"),
                      lookup("tia_noise"), 1000 * seed + 999);
        tia.configure_trim(lookup("tia_trim_gain"), lookup("tia_trim_bandwidth"), lookup("tia_trim_pole"),
                           lookup("tia_trim_input_pole"), lookup("tia_trim_node_zero"));
        for (int step = 0; step < 4; step++)
            vga.configure(step, lookup($sformatf("vga_gain%0d", step)), lookup($sformatf("vga_zero%0d", step)),
                          lookup($sformatf("vga_first%0d", step)), lookup($sformatf("vga_second%0d", step)),
                          lookup($sformatf("vga_third%0d", step)), lookup($sformatf("vga_offset%0d", step)));
        for (int k = 0; k < 7; k++)
            quantizer.set_threshold(k, lookup($sformatf("threshold%0d", k)));
        if ($test$plusargs("trim_references"))
            dac.configure(lookup("dac_span_trim"), lookup("dac_span_trim"), lookup("dac_span_trim"),
                          lookup("dac_span_trim"), lookup("dac_span_trim"), lookup("dac_delay"));
        else
            dac.configure(lookup("dac_span0"), lookup("dac_span1"), lookup("dac_span2"), lookup("dac_span3"),
                          lookup("dac_span_trim"), lookup("dac_delay"));
        quantizer_delay = lookup("quantizer_delay");
    end

    function automatic real source(input real t);
        return (t >= tone_start && t < tone_stop) ? tone_amplitude * $sin(2.0 * PI * tone_frequency * (t - tone_start)) : 0.0;
    endfunction

    function automatic int ones(input logic [6:0] code);
        int count;
        count = 0;
        for (int k = 0; k < 7; k++)
            count += code[k];
        return count;
    endfunction

    // loop state across clock edges
    real last_edge;
    bit started;
    int code_old;
    int code_new;
    bit pattern_old;
    bit trim_old;
    int step;
    real vq;
    logic [6:0] decision;
    real prepared_period;

    initial begin
        started = 0;
        prepared_period = 0.0;
        step = 0;
        code_old = RESET_CODE;
        code_new = RESET_CODE;
        pattern_old = 0;
        trim_old = 0;
        vq = 0.0;
        thermometer = 7'b0001111;
    end

    // one period of the loop, from the last edge to now, with the controls as they stood over it
    task automatic integrate(input real period);
        real h;
        real offset;
        real ve_start, ve_end, im_start, im_end;
        real tia_start, tia_end;
        real level, noise;
        int code;
        bit late;
        if (period <= dac.delay)
            $fatal(1, "gouvel_loop_model: clock period %g s is not longer than the DAC delay", period);
        // step coefficients for the sub-steps before and after the DAC step
        if (period != prepared_period) begin
            for (int phase = 0; phase < 2; phase++) begin
                h = phase ? (period - dac.delay) / STEPS_AFTER : dac.delay / STEPS_BEFORE;
                element.prepare(phase, h);
                vga.prepare(phase, h);
            end
            prepared_period = period;
        end
        offset = 0.0;
        for (int j = 0; j < STEPS_BEFORE + STEPS_AFTER; j++) begin
            late = j >= STEPS_BEFORE;
            h = late ? (period - dac.delay) / STEPS_AFTER : dac.delay / STEPS_BEFORE;
            code = late ? code_new : code_old;
            level = dac.level(code, late ? trim : trim_old, late ? pattern : pattern_old, step);
            noise = tia.noise(h, noisy);
            element.advance(late, h, bridge.drive(level), bridge.node_capacitance(trim), reset, source(last_edge + offset + h / 2),
                            noisy, ve_start, ve_end, im_start, im_end);
            tia.advance(late, cc_code, trim, reset || trim_reset, h, ve_start, ve_end,
                        bridge.instant(cc_code, trim, ve_start), bridge.instant(cc_code, trim, ve_end),
                        im_start + noise, im_end + noise, tia_start, tia_end);
            // the VGA's offset correction runs under RST and under TRIM_ZERO
            vga.advance(late, step, tia_start, tia_end, reset || trim_zero, vq);
            offset += h;
        end
    endtask

    always @(posedge clock) begin
        real now;
        now = $realtime * 1e-9;
        // under RST the selects may still be unknown; the setting then stays as it was
        if ($countones(gain) == 1 && !$isunknown(gain)) begin
            for (int k = 0; k < 4; k++)
                if (gain[k])
                    step = k;
        end else if (!reset) begin
            $fatal(1, "gouvel_loop_model: gain select %b is not one-hot", gain);
        end
        if (started)
            // whole picoseconds, so that equal periods reuse their step coefficients
            integrate($rtoi((now - last_edge) * 1e12 + 0.5) * 1e-12);
        started = 1;
        last_edge = now;
        // the comparators stay preset to code 4 while RST is high
        decision = reset ? 7'b0001111 : quantizer.decide(vq);
        code_old = code_new;
        code_new = ones(decision);
        pattern_old = pattern;
        trim_old = trim;
        thermometer <= #(quantizer_delay * 1e9) decision;
    end

endmodule
