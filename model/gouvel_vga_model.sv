// VGA: gain and one pole at each of the four settings; RST leaves it at unity gain with its output at VCM
`timescale 1ns / 1ps

module gouvel_vga_model ();

    real gain [4];
    real bandwidth [4];
    real state;
    // step coefficients for the two sub-step lengths at each setting
    real decay [2][4];
    real ramp [2][4];

    task automatic configure(input int step, input real gain_value, input real bandwidth_value);
        gain[step] = gain_value;
        bandwidth[step] = bandwidth_value;
        state = 0.0;
    endtask

    // exact step of the pole for an input that ramps over a sub-step of h seconds
    task automatic prepare(input int phase, input real h);
        real tau;
        for (int k = 0; k < 4; k++) begin
            tau = 1.0 / (6.283185307179586 * bandwidth[k]);
            decay[phase][k] = $exp(-h / tau);
            ramp[phase][k] = 1.0 - tau / h * (1.0 - decay[phase][k]);
        end
    endtask

    task automatic advance(input int phase, input int step, input real in_start, input real in_end, input bit reset,
                           output real out_end);
        if (reset)
            state = 0.0;
        else
            state = decay[phase][step] * state + gain[step] * ((1.0 - decay[phase][step]) * in_start
                    + (in_end - in_start) * ramp[phase][step]);
        out_end = state;
    endtask

endmodule
