// Bridge around the TIA. The DAC drives Cref into E; the replica Cref, the Cc array and the trim charge
// sit on N, which the TIA holds at E, so the feedback network Rf || Cf carries the motional current plus
// d/dt of (Cp - Cc) V(E) and of the trim charge. The ideal TIA output is V(E) minus Zf times that current.
// TRIM opens Rf, TRIM_RESET and RST short Cf. The residual Cp - Cc is the extracted one at Cp x 1.0,
// a straight line in the code, plus the change of Cp.
`timescale 1ns / 1ps

module gouvel_bridge_model ();

    real cref;
    real cp;
    real cp_scale;
    // capacitance at E at Cp x 1.0: Cref, Cp, the TIA input and wiring
    real node_capacitance_nominal;
    // residual Cp - Cc at code 0 and its fall per code, at Cp x 1.0
    real residual_zero;
    real cc_step;
    real cf;
    real rf;
    real trim_charge;

    // state: Zf's output less its instantaneous capacitive part
    real w;

    task automatic configure(input real cref_value, input real cp_value, input real cp_scale_value,
                             input real node_value, input real residual_value, input real step_value,
                             input real cf_value, input real rf_value, input real trim_charge_value);
        cref = cref_value;
        cp = cp_value;
        cp_scale = cp_scale_value;
        node_capacitance_nominal = node_value;
        residual_zero = residual_value;
        cc_step = step_value;
        cf = cf_value;
        rf = rf_value;
        trim_charge = trim_charge_value;
        w = 0.0;
    endtask

    function automatic real node_capacitance();
        return node_capacitance_nominal + (cp_scale - 1.0) * cp;
    endfunction

    function automatic real residual(input int code);
        return residual_zero - code * cc_step + (cp_scale - 1.0) * cp;
    endfunction

    function automatic real drive(input real dac_level);
        return cref * dac_level;
    endfunction

    // charge that the feedback network takes at once, through Cf
    function automatic real instant(input int code, input real ve, input real injected);
        return residual(code) * ve + trim_charge * injected;
    endfunction

    // one sub-step: V(E) and the arms' current at both ends, TIA noise current held over the sub-step
    task automatic advance(input real h, input int code, input real ve_start, input real ve_end,
                           input real im_start, input real im_end, input real injected, input real noise,
                           input bit trim, input bit trim_reset, input bit reset,
                           output real out_start, output real out_end);
        real y_start;
        real y_end;
        real leak;
        // Cf dw/dt = i_m + i_n - Zf output / Rf, trapezoidal; Rf is open in trim
        leak = trim ? 0.0 : 1.0 / rf;
        y_start = w + instant(code, ve_start, injected) / cf;
        if (reset || trim_reset) begin
            w = -instant(code, ve_end, injected) / cf;
            y_start = 0.0;
        end else begin
            w = (w + h / cf * (0.5 * (im_start + im_end) + noise - 0.5 * leak * y_start
                 - 0.5 * leak * instant(code, ve_end, injected) / cf)) / (1.0 + 0.5 * h * leak / cf);
        end
        y_end = w + instant(code, ve_end, injected) / cf;
        out_start = ve_start - y_start;
        out_end = ve_end - y_end;
    endtask

endmodule
