// Quantizer: seven comparators against the ladder taps, each threshold with its own offset, relative to VCM
`timescale 1ns / 1ps

module gouvel_quantizer_model ();

    localparam int COMPARATORS = 7;

    real threshold [COMPARATORS];

    task automatic set_threshold(input int k, input real level);
        threshold[k] = level;
    endtask

    // comparators above their thresholds, as a thermometer code
    function automatic logic [COMPARATORS-1:0] decide(input real vq);
        logic [COMPARATORS-1:0] code;
        for (int k = 0; k < COMPARATORS; k++)
            code[k] = vq > threshold[k];
        return code;
    endfunction

endmodule
