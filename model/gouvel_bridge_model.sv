// Bridge around the TIA. The DAC drives Cref into E; the replica Cref, the Cc array and the trim charge
// sit on N, which the TIA holds near E. Against the current the element takes, N then receives at once
// the charge (Cp - Cc) V(E) and the trim charge's; the TIA model carries the rest. The residual Cp - Cc
// is the extracted one at Cp x 1.0, a straight line in the code, plus the change of Cp.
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
    real trim_charge;

    task automatic configure(input real cref_value, input real cp_value, input real cp_scale_value,
                             input real node_value, input real residual_value, input real step_value,
                             input real trim_charge_value);
        cref = cref_value;
        cp = cp_value;
        cp_scale = cp_scale_value;
        node_capacitance_nominal = node_value;
        residual_zero = residual_value;
        cc_step = step_value;
        trim_charge = trim_charge_value;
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

    // charge put on N at once by V(E) and the trim-charge inverter's output
    function automatic real instant(input int code, input real ve, input real injected);
        return residual(code) * ve + trim_charge * injected;
    endfunction

endmodule
