// Bridge around the TIA. The DAC drives Cref into E; the replica Cref and the Cc array sit on N, which
// the TIA holds near E. Against the current the element takes, N then receives at once the charge
// (Cp - Cc) V(E); the TIA model carries the rest. The residual Cp - Cc is the extracted one at Cp x 1.0,
// a straight line in the code, plus the change of Cp. In trim the trim capacitor on N and the doubled
// bias of the TIA's inputs give the bridge its own capacitance at E and residual line, measured with
// TRIM high.
`timescale 1ns / 1ps

module gouvel_bridge_model ();

    real cref;
    real cp;
    real cp_scale;
    // capacitance at E at Cp x 1.0: Cref, Cp, the TIA input and wiring; outside trim and in trim
    real node_capacitance_nominal;
    real trim_node_capacitance_nominal;
    // residual Cp - Cc at code 0 and its fall per code, at Cp x 1.0; outside trim and in trim
    real residual_zero;
    real cc_step;
    real trim_residual_zero;
    real trim_cc_step;

    task automatic configure(input real cref_value, input real cp_value, input real cp_scale_value,
                             input real node_value, input real residual_value, input real step_value);
        cref = cref_value;
        cp = cp_value;
        cp_scale = cp_scale_value;
        node_capacitance_nominal = node_value;
        residual_zero = residual_value;
        cc_step = step_value;
        configure_trim(node_value, residual_value, step_value);
    endtask

    task automatic configure_trim(input real node_value, input real residual_value, input real step_value);
        trim_node_capacitance_nominal = node_value;
        trim_residual_zero = residual_value;
        trim_cc_step = step_value;
    endtask

    function automatic real node_capacitance(input bit trim);
        return (trim ? trim_node_capacitance_nominal : node_capacitance_nominal) + (cp_scale - 1.0) * cp;
    endfunction

    // Cp - Cc outside trim
    function automatic real residual(input int code);
        return residual_zero - code * cc_step + (cp_scale - 1.0) * cp;
    endfunction

    function automatic real trim_residual(input int code);
        return trim_residual_zero - code * trim_cc_step + (cp_scale - 1.0) * cp;
    endfunction

    function automatic real drive(input real dac_level);
        return cref * dac_level;
    endfunction

    // charge put on N at once by V(E)
    function automatic real instant(input int code, input bit trim, input real ve);
        return (trim ? trim_residual(code) : residual(code)) * ve;
    endfunction

endmodule
