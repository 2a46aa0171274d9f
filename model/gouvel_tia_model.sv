// TIA closed loop: the poles beyond Rf Cf, applied to the ideal output, and its input noise current at N
`timescale 1ns / 1ps

module gouvel_tia_model ();

    real pole [2];
    real noise_density;
    integer seed;
    real state [2];
    // step coefficients for the two sub-step lengths: decay and ramp weight of each pole, noise scale
    real decay [2][2];
    real ramp [2][2];
    real noise_scale [2];

    task automatic configure(input real pole0, input real pole1, input real density, input integer noise_seed);
        pole[0] = pole0;
        pole[1] = pole1;
        noise_density = density;
        seed = noise_seed;
        state[0] = 0.0;
        state[1] = 0.0;
    endtask

    // exact step of a unit-gain pole for an input that ramps over a sub-step of h seconds
    task automatic prepare(input int phase, input real h);
        real tau;
        for (int k = 0; k < 2; k++) begin
            tau = 1.0 / (6.283185307179586 * pole[k]);
            decay[phase][k] = $exp(-h / tau);
            ramp[phase][k] = 1.0 - tau / h * (1.0 - decay[phase][k]);
        end
        noise_scale[phase] = noise_density / $sqrt(2.0 * h) / 1.0e6;
    endtask

    // current noise at N, sized for a sample held over the sub-step
    function automatic real noise(input int phase, input bit noisy);
        return noisy ? noise_scale[phase] * $dist_normal(seed, 0, 1000000) : 0.0;
    endfunction

    task automatic advance(input int phase, input real in_start, input real in_end, input bit reset,
                           output real out_start, output real out_end);
        real middle_start;
        if (reset) begin
            state[0] = in_end;
            state[1] = in_end;
        end
        middle_start = state[0];
        out_start = state[1];
        state[0] = decay[phase][0] * state[0] + (1.0 - decay[phase][0]) * in_start + (in_end - in_start) * ramp[phase][0];
        state[1] = decay[phase][1] * state[1] + (1.0 - decay[phase][1]) * middle_start
                   + (state[0] - middle_start) * ramp[phase][1];
        out_end = state[1];
    endtask

endmodule
