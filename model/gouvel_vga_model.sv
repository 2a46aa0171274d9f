// VGA: at each of the four settings a gain, one zero and three poles, stepped exactly for an input
// that ramps over a sub-step, and the offset its held correction leaves at the quantizer input once
// RST falls. RST, and TRIM_ZERO in trim, hold its output at VCM while the correction takes the level
// at its input; once released, the VGA amplifies its input about that level.
`timescale 1ns / 1ps

module gouvel_vga_model ();

    localparam int STATES = 3;
    localparam int SIZE = STATES + 2;
    // time unit of the state equations, so that the coefficients are of order one
    localparam real RATE = 6.283185307179586e8;

    // G (1 + b s) / (1 + a1 s + a2 s^2 + a3 s^3) and the output offset, by setting
    real gain [4];
    real zero [4];
    real first [4];
    real second [4];
    real third [4];
    real offset [4];
    // controllable form in time t RATE: x1' = x2, x2' = x3, a3 x3' = u - x1 - a1 x2 - a2 x3; y = G (x1 + b x2)
    real state [STATES];
    // input level taken by the offset correction
    real held;
    // step coefficients for the two sub-step lengths at each setting: state, input at the start, input ramp
    real phi [2][4][STATES][STATES];
    real start_gain [2][4][STATES];
    real ramp_gain [2][4][STATES];
    // coefficients of the setting in use, phase by phase, as scalars: Icarus indexes arrays slowly
    int cached_step;
    real a00 [2], a01 [2], a02 [2], a10 [2], a11 [2], a12 [2], a20 [2], a21 [2], a22 [2];
    real s0 [2], s1 [2], s2 [2], r0 [2], r1 [2], r2 [2];
    // scratch for the matrix exponential
    real work [SIZE][SIZE];
    real power [SIZE][SIZE];
    real sum [SIZE][SIZE];
    real product [SIZE][SIZE];

    task automatic configure(input int step, input real gain_value, input real zero_value, input real first_value,
                             input real second_value, input real third_value, input real offset_value);
        gain[step] = gain_value;
        zero[step] = zero_value * RATE;
        first[step] = first_value * RATE;
        second[step] = second_value * RATE * RATE;
        third[step] = third_value * RATE * RATE * RATE;
        offset[step] = offset_value;
        held = 0.0;
        for (int k = 0; k < STATES; k++)
            state[k] = 0.0;
    endtask

    // power = work * power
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

    // step coefficients of every setting for a sub-step of h seconds, as exp([A h, B h, 0; 0, 0, 1; 0, 0, 0])
    task automatic prepare(input int phase, input real h);
        real w;
        w = h * RATE;
        for (int k = 0; k < 4; k++) begin
            for (int r = 0; r < SIZE; r++)
                for (int c = 0; c < SIZE; c++)
                    work[r][c] = 0.0;
            work[0][1] = w;
            work[1][2] = w;
            work[2][0] = -w / third[k];
            work[2][1] = -w * first[k] / third[k];
            work[2][2] = -w * second[k] / third[k];
            work[2][3] = w / third[k];
            work[3][4] = 1.0;
            exponential();
            for (int r = 0; r < STATES; r++) begin
                for (int c = 0; c < STATES; c++)
                    phi[phase][k][r][c] = sum[r][c];
                start_gain[phase][k][r] = sum[r][STATES];
                ramp_gain[phase][k][r] = sum[r][STATES + 1];
            end
        end
        cached_step = -1;
    endtask

    task automatic select(input int step);
        for (int phase = 0; phase < 2; phase++) begin
            a00[phase] = phi[phase][step][0][0];
            a01[phase] = phi[phase][step][0][1];
            a02[phase] = phi[phase][step][0][2];
            a10[phase] = phi[phase][step][1][0];
            a11[phase] = phi[phase][step][1][1];
            a12[phase] = phi[phase][step][1][2];
            a20[phase] = phi[phase][step][2][0];
            a21[phase] = phi[phase][step][2][1];
            a22[phase] = phi[phase][step][2][2];
            s0[phase] = start_gain[phase][step][0];
            s1[phase] = start_gain[phase][step][1];
            s2[phase] = start_gain[phase][step][2];
            r0[phase] = ramp_gain[phase][step][0];
            r1[phase] = ramp_gain[phase][step][1];
            r2[phase] = ramp_gain[phase][step][2];
        end
        cached_step = step;
    endtask

    task advance(input int phase, input int step, input real in_start, input real in_end, input bit reset,
                 output real out_end);
        real x0, x1, x2, slope;
        if (reset) begin
            for (int r = 0; r < STATES; r++)
                state[r] = 0.0;
            held = in_end;
            out_end = 0.0;
        end else begin
            if (step != cached_step)
                select(step);
            in_start -= held;
            in_end -= held;
            slope = in_end - in_start;
            x0 = state[0];
            x1 = state[1];
            x2 = state[2];
            state[0] = a00[phase] * x0 + a01[phase] * x1 + a02[phase] * x2 + s0[phase] * in_start + r0[phase] * slope;
            state[1] = a10[phase] * x0 + a11[phase] * x1 + a12[phase] * x2 + s1[phase] * in_start + r1[phase] * slope;
            state[2] = a20[phase] * x0 + a21[phase] * x1 + a22[phase] * x2 + s2[phase] * in_start + r2[phase] * slope;
            out_end = gain[step] * (state[0] + zero[step] * state[1]) + offset[step];
        end
    endtask

endmodule
