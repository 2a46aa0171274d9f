// Butterworth-Van Dyke element from E to ground. Cp lies in the bridge's capacitance at E; each of the
// BRANCHES motional arms is Rm, Lm and Cm in series, with Rm's thermal noise in series and, in arm 0,
// the acoustic source. E floats: its voltage is the charge the DAC drives through Cref, less the charge
// the arms have taken, over the node's capacitance. RST holds E at VCM. Heun's method integrates the arms.
`timescale 1ns / 1ps

module gouvel_element_model #(
    parameter int BRANCHES = 1
) ();

    localparam real BOLTZMANN = 1.380649e-23;

    real rm [BRANCHES];
    real lm [BRANCHES];
    real cm [BRANCHES];
    real noise_density [BRANCHES];
    integer seed [BRANCHES];

    // state: charge on Cm and current down each arm
    real charge [BRANCHES];
    real current [BRANCHES];
    real charge_slope [BRANCHES];
    real current_slope [BRANCHES];
    real noise [BRANCHES];
    real noise_scale [2][BRANCHES];
    // charge on E's capacitance when RST let it go
    real released;

    task automatic set_branch(input int b, input real resistance, input real inductance, input real capacitance,
                              input real temperature, input integer noise_seed);
        rm[b] = resistance;
        lm[b] = inductance;
        cm[b] = capacitance;
        noise_density[b] = $sqrt(4.0 * BOLTZMANN * temperature * resistance);
        seed[b] = noise_seed;
        charge[b] = 0.0;
        current[b] = 0.0;
        released = 0.0;
    endtask

    // noise of each Rm, sized for a sample held over a sub-step of h seconds
    task automatic prepare(input int phase, input real h);
        for (int b = 0; b < BRANCHES; b++)
            noise_scale[phase][b] = noise_density[b] / $sqrt(2.0 * h) / 1.0e6;
    endtask

    function automatic real node_voltage(input real drive, input real capacitance, input bit hold, input real arm_charge);
        return hold ? 0.0 : (drive - arm_charge - released) / capacitance;
    endfunction

    // one sub-step of h seconds: drive is Cref times the DAC level, held over the sub-step
    task advance(input int phase, input real h, input real drive, input real capacitance, input bit hold, input real source,
                           input bit noisy, output real ve_start, output real ve_end, output real im_start,
                           output real im_end);
        real total;
        real predicted_charge;
        real predicted_current;
        real ve_predicted;
        integer draw;
        total = 0.0;
        im_start = 0.0;
        for (int b = 0; b < BRANCHES; b++) begin
            total += charge[b];
            im_start += current[b];
        end
        if (hold)
            released = drive - total;
        ve_start = node_voltage(drive, capacitance, hold, total);

        for (int b = 0; b < BRANCHES; b++) begin
            draw = seed[b];
            noise[b] = noisy ? noise_scale[phase][b] * $dist_normal(draw, 0, 1000000) : 0.0;
            seed[b] = draw;
        end

        // slopes at the start, Lm di/dt = V(E) - Rm i - q/Cm - source
        total = 0.0;
        for (int b = 0; b < BRANCHES; b++) begin
            charge_slope[b] = current[b];
            current_slope[b] = (ve_start - rm[b] * current[b] - charge[b] / cm[b] - noise[b]
                                - (b == 0 ? source : 0.0)) / lm[b];
            total += charge[b] + h * charge_slope[b];
        end
        ve_predicted = node_voltage(drive, capacitance, hold, total);

        // slopes at the predicted end, then the average step
        total = 0.0;
        im_end = 0.0;
        for (int b = 0; b < BRANCHES; b++) begin
            predicted_charge = charge[b] + h * charge_slope[b];
            predicted_current = current[b] + h * current_slope[b];
            charge[b] += 0.5 * h * (charge_slope[b] + predicted_current);
            current[b] += 0.5 * h * (current_slope[b] + (ve_predicted - rm[b] * predicted_current
                          - predicted_charge / cm[b] - noise[b] - (b == 0 ? source : 0.0)) / lm[b]);
            total += charge[b];
            im_end += current[b];
        end
        ve_end = node_voltage(drive, capacitance, hold, total);
    endtask

endmodule
