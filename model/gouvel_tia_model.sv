// TIA with its feedback network: an OTA of DC gain A0, dominant pole and second pole, that sees V(E)
// through the E side's input pole and N directly, with Rf || Cf from its output to N and C_N on N.
// Inputs are V(E), the charge Q that the bridge puts on N at once (the residual) and the current into N
// (motional arm and noise). In trim the bias doubles and the trim capacitor loads N, so the OTA and C_N
// take their own trim figures. Each sub-step is exact for inputs that ramp over it.
`timescale 1ns / 1ps

module gouvel_tia_model ();

    localparam int STATES = 4;
    localparam int INPUTS = 3;
    localparam int SIZE = STATES + 2 * INPUTS;
    localparam real TWO_PI = 6.283185307179586;
    // feedback modes: Rf and Cf, Cf alone (TRIM), Cf shorted by RST, Cf shorted by TRIM_RESET in trim
    localparam int CLOSED = 0, INTEGRATING = 1, SHORTED = 2, TRIM_SHORTED = 3;
    localparam int MODES = 4;

    real rf, cf, node_step;
    // OTA and node figures of the loop (0) and of trim (1)
    real dc_gain [2];
    real dominant [2];
    real second [2];
    real input_pole [2];
    real node_zero [2];
    real noise_density;
    integer seed;
    // state: E side's pole, OTA's dominant pole, output, and w = Cf x - Q - C_N u (x across Zf, u the OTA input)
    real state [STATES];
    // step matrices by phase and mode: state, input at the start, input ramp
    real phi [2][MODES][STATES][STATES];
    real start_gain [2][MODES][STATES][INPUTS];
    real ramp_gain [2][MODES][STATES][INPUTS];
    real prepared_h [2][MODES];
    int prepared_code [2][MODES];
    // units of w and of the inputs Q and i in the exponential, so that its entries are of order one
    real unit_state [STATES];
    real unit_input [INPUTS];
    // coefficients of the mode and code in use, phase by phase, as scalars: Icarus indexes arrays slowly;
    // kRC takes the state C (0 to 3), the input at the start (4 to 6) or the input ramp (7 to 9) into state R
    int cached_mode [2];
    int cached_code [2];
    real k00 [2], k01 [2], k02 [2], k03 [2], k04 [2], k05 [2], k06 [2], k07 [2], k08 [2], k09 [2];
    real k10 [2], k11 [2], k12 [2], k13 [2], k14 [2], k15 [2], k16 [2], k17 [2], k18 [2], k19 [2];
    real k20 [2], k21 [2], k22 [2], k23 [2], k24 [2], k25 [2], k26 [2], k27 [2], k28 [2], k29 [2];
    real k30 [2], k31 [2], k32 [2], k33 [2], k34 [2], k35 [2], k36 [2], k37 [2], k38 [2], k39 [2];
    // scratch for the matrix exponential
    real work [SIZE][SIZE];
    real power [SIZE][SIZE];
    real sum [SIZE][SIZE];
    real product [SIZE][SIZE];

    task automatic configure(input real rf_value, input real cf_value, input real gain_value, input real bandwidth,
                             input real pole_value, input real input_pole_value, input real node_zero_value,
                             input real node_step_value, input real density, input integer noise_seed);
        rf = rf_value;
        cf = cf_value;
        node_step = node_step_value;
        noise_density = density;
        seed = noise_seed;
        // trim takes the loop's figures until configure_trim gives its own
        for (int set = 0; set < 2; set++)
            figures(set, gain_value, bandwidth, pole_value, input_pole_value, node_zero_value);
        for (int phase = 0; phase < 2; phase++)
            for (int mode = 0; mode < MODES; mode++) begin
                prepared_h[phase][mode] = 0.0;
                prepared_code[phase][mode] = -1;
            end
        cached_mode = '{-1, -1};
        cached_code = '{-1, -1};
        unit_state = '{1.0, 1.0, 1.0, cf_value};
        unit_input = '{1.0, cf_value, cf_value / 1.0e-9};
        for (int k = 0; k < STATES; k++)
            state[k] = 0.0;
    endtask

    task automatic figures(input int set, input real gain_value, input real bandwidth, input real pole_value,
                           input real input_pole_value, input real node_zero_value);
        dc_gain[set] = gain_value;
        dominant[set] = TWO_PI * bandwidth / gain_value;
        second[set] = TWO_PI * pole_value;
        input_pole[set] = TWO_PI * input_pole_value;
        node_zero[set] = node_zero_value;
        for (int phase = 0; phase < 2; phase++)
            for (int mode = 0; mode < MODES; mode++)
                prepared_code[phase][mode] = -1;
        cached_mode = '{-1, -1};
    endtask

    // the OTA and C_N in trim: twice the bias, and the trim capacitor on N
    task automatic configure_trim(input real gain_value, input real bandwidth, input real pole_value,
                                  input real input_pole_value, input real node_zero_value);
        figures(1, gain_value, bandwidth, pole_value, input_pole_value, node_zero_value);
    endtask

    function automatic int set_of(input int mode);
        return (mode == INTEGRATING || mode == TRIM_SHORTED) ? 1 : 0;
    endfunction

    function automatic real node(input int mode, input int code);
        return node_zero[set_of(mode)] + code * node_step;
    endfunction

    // product = work * power, then power = product
    task automatic multiply();
        real total;
        for (int r = 0; r < SIZE; r++)
            for (int c = 0; c < SIZE; c++) begin
                total = 0.0;
                for (int k = 0; k < SIZE; k++)
                    total += work[r][k] * power[k][c];
                product[r][c] = total;
            end
        for (int r = 0; r < SIZE; r++)
            for (int c = 0; c < SIZE; c++)
                power[r][c] = product[r][c];
    endtask

    // sum = exp(work) by scaling, a Taylor series and squaring
    task automatic exponential();
        real norm, row;
        int squarings;
        norm = 0.0;
        for (int r = 0; r < SIZE; r++) begin
            row = 0.0;
            for (int c = 0; c < SIZE; c++)
                row += (work[r][c] < 0.0) ? -work[r][c] : work[r][c];
            if (row > norm)
                norm = row;
        end
        squarings = 0;
        while (norm > 0.25) begin
            norm /= 2.0;
            squarings++;
        end
        for (int r = 0; r < SIZE; r++)
            for (int c = 0; c < SIZE; c++) begin
                work[r][c] /= 2.0 ** squarings;
                power[r][c] = (r == c) ? 1.0 : 0.0;
                sum[r][c] = power[r][c];
            end
        for (int term = 1; term <= 8; term++) begin
            multiply();
            for (int r = 0; r < SIZE; r++)
                for (int c = 0; c < SIZE; c++) begin
                    power[r][c] /= term;
                    sum[r][c] += power[r][c];
                end
        end
        repeat (squarings) begin
            for (int r = 0; r < SIZE; r++)
                for (int c = 0; c < SIZE; c++) begin
                    work[r][c] = sum[r][c];
                    power[r][c] = sum[r][c];
                end
            multiply();
            for (int r = 0; r < SIZE; r++)
                for (int c = 0; c < SIZE; c++)
                    sum[r][c] = power[r][c];
        end
    endtask

    // continuous-time matrices of one mode at one code, into work as [M h, B h, 0; 0, 0, I; 0, 0, 0]
    task automatic system(input int mode, input int code, input real h);
        real a, g, gain_value, dominant_value;
        int set;
        real u_state [STATES];
        real u_input [INPUTS];
        real x_state [STATES];
        real x_input [INPUTS];
        real m [STATES][STATES];
        real b [STATES][INPUTS];
        set = set_of(mode);
        gain_value = dc_gain[set];
        dominant_value = dominant[set];
        a = 1.0 / (cf + node(mode, code));
        g = (mode == CLOSED) ? 1.0 / rf : 0.0;
        // OTA input u = V(E) - V(N), and x = V(N) - output
        if (mode == SHORTED || mode == TRIM_SHORTED) begin
            u_state = '{0.0, 0.0, -1.0, 0.0};
            u_input = '{1.0, 0.0, 0.0};
        end else begin
            u_state = '{0.0, 0.0, -a * cf, -a};
            u_input = '{a * cf, -a, 0.0};
        end
        for (int k = 0; k < STATES; k++)
            x_state[k] = -u_state[k] - (k == 2 ? 1.0 : 0.0);
        for (int k = 0; k < INPUTS; k++)
            x_input[k] = -u_input[k] + (k == 0 ? 1.0 : 0.0);
        for (int r = 0; r < STATES; r++) begin
            for (int c = 0; c < STATES; c++)
                m[r][c] = 0.0;
            for (int c = 0; c < INPUTS; c++)
                b[r][c] = 0.0;
        end
        // E side: d ea/dt = p_in (V(E) - ea)
        m[0][0] = -input_pole[set];
        b[0][0] = input_pole[set];
        // dominant pole: dz/dt = p_a (A0 (u + ea - V(E)) - z)
        for (int c = 0; c < STATES; c++)
            m[1][c] = dominant_value * gain_value * u_state[c];
        m[1][0] += dominant_value * gain_value;
        m[1][1] -= dominant_value;
        for (int c = 0; c < INPUTS; c++)
            b[1][c] = dominant_value * gain_value * u_input[c];
        b[1][0] -= dominant_value * gain_value;
        // second pole: d out/dt = p_2 (z - out)
        m[2][1] = second[set];
        m[2][2] = -second[set];
        // charge: dw/dt = i - x / Rf; held while Cf is shorted
        if (mode != SHORTED && mode != TRIM_SHORTED) begin
            for (int c = 0; c < STATES; c++)
                m[3][c] = -g * x_state[c];
            for (int c = 0; c < INPUTS; c++)
                b[3][c] = -g * x_input[c];
            b[3][2] += 1.0;
        end
        for (int r = 0; r < SIZE; r++)
            for (int c = 0; c < SIZE; c++)
                work[r][c] = 0.0;
        for (int r = 0; r < STATES; r++) begin
            for (int c = 0; c < STATES; c++)
                work[r][c] = m[r][c] * h * unit_state[c] / unit_state[r];
            for (int c = 0; c < INPUTS; c++)
                work[r][STATES + c] = b[r][c] * h * unit_input[c] / unit_state[r];
        end
        for (int k = 0; k < INPUTS; k++)
            work[STATES + k][STATES + INPUTS + k] = 1.0;
    endtask

    // step matrices for a sub-step of h seconds in one mode at one Cc code, kept until either changes
    task automatic prepare(input int phase, input int mode, input real h, input int code);
        if (h == prepared_h[phase][mode] && code == prepared_code[phase][mode])
            return;
        system(mode, code, h);
        exponential();
        for (int r = 0; r < STATES; r++) begin
            for (int c = 0; c < STATES; c++)
                phi[phase][mode][r][c] = sum[r][c] * unit_state[r] / unit_state[c];
            for (int c = 0; c < INPUTS; c++) begin
                start_gain[phase][mode][r][c] = sum[r][STATES + c] * unit_state[r] / unit_input[c];
                ramp_gain[phase][mode][r][c] = sum[r][STATES + INPUTS + c] * unit_state[r] / unit_input[c];
            end
        end
        prepared_h[phase][mode] = h;
        prepared_code[phase][mode] = code;
        cached_mode[phase] = -1;
    endtask

    // current noise at N, sized for a sample held over the sub-step
    function automatic real noise(input real h, input bit noisy);
        return noisy ? noise_density / $sqrt(2.0 * h) / 1.0e6 * $dist_normal(seed, 0, 1000000) : 0.0;
    endfunction

    // one sub-step; the output at its start and end
    function automatic int mode_of(input bit trim, input bit shorted);
        if (shorted)
            return trim ? TRIM_SHORTED : SHORTED;
        return trim ? INTEGRATING : CLOSED;
    endfunction

    task automatic select(input int phase, input int mode);
        k00[phase] = phi[phase][mode][0][0];
        k01[phase] = phi[phase][mode][0][1];
        k02[phase] = phi[phase][mode][0][2];
        k03[phase] = phi[phase][mode][0][3];
        k04[phase] = start_gain[phase][mode][0][0];
        k05[phase] = start_gain[phase][mode][0][1];
        k06[phase] = start_gain[phase][mode][0][2];
        k07[phase] = ramp_gain[phase][mode][0][0];
        k08[phase] = ramp_gain[phase][mode][0][1];
        k09[phase] = ramp_gain[phase][mode][0][2];
        k10[phase] = phi[phase][mode][1][0];
        k11[phase] = phi[phase][mode][1][1];
        k12[phase] = phi[phase][mode][1][2];
        k13[phase] = phi[phase][mode][1][3];
        k14[phase] = start_gain[phase][mode][1][0];
        k15[phase] = start_gain[phase][mode][1][1];
        k16[phase] = start_gain[phase][mode][1][2];
        k17[phase] = ramp_gain[phase][mode][1][0];
        k18[phase] = ramp_gain[phase][mode][1][1];
        k19[phase] = ramp_gain[phase][mode][1][2];
        k20[phase] = phi[phase][mode][2][0];
        k21[phase] = phi[phase][mode][2][1];
        k22[phase] = phi[phase][mode][2][2];
        k23[phase] = phi[phase][mode][2][3];
        k24[phase] = start_gain[phase][mode][2][0];
        k25[phase] = start_gain[phase][mode][2][1];
        k26[phase] = start_gain[phase][mode][2][2];
        k27[phase] = ramp_gain[phase][mode][2][0];
        k28[phase] = ramp_gain[phase][mode][2][1];
        k29[phase] = ramp_gain[phase][mode][2][2];
        k30[phase] = phi[phase][mode][3][0];
        k31[phase] = phi[phase][mode][3][1];
        k32[phase] = phi[phase][mode][3][2];
        k33[phase] = phi[phase][mode][3][3];
        k34[phase] = start_gain[phase][mode][3][0];
        k35[phase] = start_gain[phase][mode][3][1];
        k36[phase] = start_gain[phase][mode][3][2];
        k37[phase] = ramp_gain[phase][mode][3][0];
        k38[phase] = ramp_gain[phase][mode][3][1];
        k39[phase] = ramp_gain[phase][mode][3][2];
        cached_mode[phase] = mode;
        cached_code[phase] = prepared_code[phase][mode];
    endtask

    task advance(input int phase, input int code, input bit trim, input bit shorted, input real h,
                 input real ve_start, input real ve_end, input real charge_start, input real charge_end,
                 input real current_start, input real current_end,
                 output real out_start, output real out_end);
        int mode;
        real x0, x1, x2, x3, e, q, i, de, dq, di;
        mode = mode_of(trim, shorted);
        prepare(phase, mode, h, code);
        if (mode != cached_mode[phase] || code != cached_code[phase])
            select(phase, mode);
        if (shorted)
            state[3] = -charge_start - node(mode, code) * (ve_start - state[2]);
        out_start = state[2];
        x0 = state[0];
        x1 = state[1];
        x2 = state[2];
        x3 = state[3];
        e = ve_start;
        q = charge_start;
        i = current_start;
        de = ve_end - ve_start;
        dq = charge_end - charge_start;
        di = current_end - current_start;
        state[0] = k00[phase] * x0 + k01[phase] * x1 + k02[phase] * x2 + k03[phase] * x3
                   + k04[phase] * e + k05[phase] * q + k06[phase] * i + k07[phase] * de + k08[phase] * dq + k09[phase] * di;
        state[1] = k10[phase] * x0 + k11[phase] * x1 + k12[phase] * x2 + k13[phase] * x3
                   + k14[phase] * e + k15[phase] * q + k16[phase] * i + k17[phase] * de + k18[phase] * dq + k19[phase] * di;
        state[2] = k20[phase] * x0 + k21[phase] * x1 + k22[phase] * x2 + k23[phase] * x3
                   + k24[phase] * e + k25[phase] * q + k26[phase] * i + k27[phase] * de + k28[phase] * dq + k29[phase] * di;
        state[3] = k30[phase] * x0 + k31[phase] * x1 + k32[phase] * x2 + k33[phase] * x3
                   + k34[phase] * e + k35[phase] * q + k36[phase] * i + k37[phase] * de + k38[phase] * dq + k39[phase] * di;
        if (shorted)
            state[3] = -charge_end - node(mode, code) * (ve_end - state[2]);
        out_end = state[2];
    endtask

endmodule
