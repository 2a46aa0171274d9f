// DAC: seven inverters on VREFP and VREFN, one per thermometer bit
`timescale 1ns / 1ps

module gouvel_dac_model ();

    localparam int UNITS = 7;

    // VREFP - VREFN at each TGC step and in trim, and the clock edge to half of the step at E
    real span [4];
    real trim_span;
    real delay;

    task automatic configure(input real span0, input real span1, input real span2, input real span3,
                             input real span_trim, input real edge_delay);
        span[0] = span0;
        span[1] = span1;
        span[2] = span2;
        span[3] = span3;
        trim_span = span_trim;
        delay = edge_delay;
    endtask

    // mean level of the seven outputs about their centre: a unit follows its latch, or PAT inverted in trim
    function automatic real level(input int code, input bit trim, input bit pattern, input int step);
        if (trim)
            return pattern ? -trim_span / 2.0 : trim_span / 2.0;
        return span[step] / 2.0 * (2.0 * code - UNITS) / UNITS;
    endfunction

endmodule
