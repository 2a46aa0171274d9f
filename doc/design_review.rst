Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had the
specification, the locked limits and the plan, and nothing else. They worked each case by
hand and with small behavioural models. A second reading of the plan added cases S1 to S4.
The first transistor build was then read as a designer would, and run outside CI in cases that
no bench covered; that second round gave T1 to T6, and a reading of the revised plan gave P1 to
P5. Building the loop model, the trim search on the transistors and the control logic gave M1 to
M5, and a third review of that build gave U1 to U9 and V1 to V5. This table keeps each finding with the run or test that covers it. Figures name their run
and whether they come from the model (the calibrated loop calculation), the schematic or an
extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - Trim read as the code one clock after an edge minus the code before the next edge
       gives the wrong sign at 0.7 and 1.0 Cp, because the chain lags the 25 MHz pattern.
     - fatal
     - In trim Rf is opened and the TIA is a charge amplifier on Cf; the detector compares
       the codes at the ends of the two half periods. A charge from an eighth DAC inverter
       into 12 fF on N moves the crossing from Cp - Cc = Cf to about 15 to 31 fF.
     - Balance run (``make balance``, schematic, tt): the polarity flips within one Cc LSB
       of the intended crossing at Cp 0.7, 1.0 and 1.3. Figures in the design notes.
       The same run at ss_cold and ff_hot comes with the corners.
   * - R2
     - One Cc LSB moves the detector by less than one quantizer LSB, so the search has a
       dead band of up to three LSBs.
     - serious
     - The trim drive is the 6 dB references with the VGA at 12 dB, so one Cc LSB moves the
       difference by about four quantizer LSBs (see S3).
     - Balance run reports the difference per Cc LSB at each Cp; cc_residual rows once the
       search exists (pending).
   * - R3
     - A DAC span of 0.18 V leaves the in-band loop gain too low: about 35 dB SNR.
     - fatal
     - S0 = 0.28 V and Cref = 0.7 pF, chosen with ``design/loop_scaling.py`` at three
       corners with Rm and TIA noise included. The feedthrough stays below 0.4 per LSB at
       0.7 Cp.
     - Loop calculation (model): 38.8 to 42.0 dB at -6 dBFS over the corners with a tone
       that is no simple fraction of the clock, so the margin stays thin. burst on
       transistors: -7.7 dBFS at tt, codes 2 to 5. snr on the model is pending.
   * - R4
     - Stacked complementary input pairs have no common-mode window at ss, 1.62 V, -20 C.
     - fatal
     - lvt NMOS pairs DC-coupled, PMOS halves AC-coupled with their own gate level through
       pseudo-resistors, VCM 1.0 V.
     - ``make headroom`` (schematic, ss_cold): every analog device of the bias, TIA and VGA
       keeps 0.12 V or more of VDS - VDSAT except the VGA's PMOS tail, which runs near
       triode by design.
   * - R5
     - Standard-threshold DAC inverters and bias are off at ss cold on the 18 dB step.
     - serious
     - lvt DAC inverters with the n-well on VREFP and a centre of 0.8 V; lvt bias core.
     - ``make dac-settling`` (schematic, ss_cold): 1.9 to 2.7 ns to 1% on the four steps.
       bias_startup at ss_cold: 1.0 us.
   * - R6
     - The TIA bandwidth sits at the 7 MHz limit at ss cold.
     - serious
     - Cascoded current-reuse TIA (loop gain 46 dB at 100 kHz), Cf about 50 fF with wiring,
       the closed loop budgeted with 2.6 pF at N.
     - tia_bandwidth (schematic): 11.2 MHz at ss_cold, 15.3 at tt, 18.6 at ff_hot.
   * - R7
     - The planned trim runs do not fit the CI time.
     - serious
     - Periods per bit is a parameter of the search (2 in CI); 3 trim mismatch samples.
     - Wall time of ``.ci/run``, recorded at each landing. The trim search is pending.
   * - R8
     - A start-up bench measured against its own final current passes a bias that never
       starts.
     - serious
     - The startup bench judges against the current of an operating point with the core
       forced (``.nodeset``) and prints no value when the current is not reached.
     - Planted fault ``tests/faults/bias_no_startup.patch`` (start-up device removed): no
       settle_us at tt and ss_cold; at ff_hot leakage starts the core after 8.6 us, which
       also fails the row.
   * - S1
     - A 5 MHz tone repeats every 40 clocks, so its quantization error falls on the tone
       and the SNR reads high.
     - serious
     - The model's SNR tone is 200 MHz x 409/16384 = 4.993 MHz over a long record with
       noise.
     - Loop calculation uses both tones (model, tt): 39.0 dB with the exact tone and 39.9 dB
       with 4.993 MHz, and without noise 38.4 and 41.0 dB, so this model does not read high
       on the exact tone. The rule is kept. The snr row on the model is pending and carries it.
   * - S2
     - A slow VGA at 18 dB takes the loop's phase margin away while every binding row passes.
     - serious
     - The loop calculation at all four settings, three corners and Cp 0.7, 1.0, 1.3 sets a
       minimum VGA bandwidth of 35 MHz at 18 dB; the project adds the row
       vga_bandwidth_18db.
     - vga_bandwidth_18db (schematic): 53.7 MHz at tt, 43.0 at ss_cold and 69.2 at ff_hot
       after the wider VGA (T6 below). The calibrated loop calculation then showed that the
       VGA's bandwidth is not what limits the loop at 18 dB (T1). The gating model run at all
       settings is pending with the model.
   * - S3
     - The detector's dead zone and the Cp-dependent crossing can leave Cc above Cp after the
       one-LSB back-off.
     - serious
     - One Cc LSB must move the difference by four quantizer LSBs or more at every corner and
       Cp, and a zero difference keeps the bit.
     - Balance run reports the difference per Cc LSB; the rule is written into the pending
       row of the trim search.
   * - S4
     - Resetting Cf with RST also clamps E, which restarts the element's ringing before every
       trim decision.
     - serious
     - A separate port TRIM_RESET shorts Cf alone, so E floats and PAT keeps running between
       bits; it is released at a fixed PAT phase.
     - Balance run: a pre-roll of 14 PAT periods with Cf shorted, then one decision after
       TRIM_RESET is released. The search's use of it is pending.
   * - T1
     - The loop rings at ss_cold (6 dB: a 10 MHz line at -8.2 dBFS beside the tone; 18 dB: rail
       to rail at 8.3 to 9.2 MHz), and the burst rows pass it because they read the 5 MHz
       amplitude alone.
     - fatal
     - The loop calculation is calibrated from AC runs of the whole modulator with the extracted
       bridge at each corner, step, Cp and residual. It reproduces both lines, then Rf is halved
       to 100 kohm and the burst's stand-in for the trim takes 100 fF. Bursts at every step gate
       on rail share and on the largest line beside the tone.
     - Design notes, the loop at the corners (model): the rule holds in 42 of 108 cases and in none at ss_cold; every
       pole lies inside the circle at the trim's residuals but at ss_cold, 18 dB, Cp 0.7,
       75 fF. Bursts on transistors, extracted bridge: at tt and ss_cold every step is off the
       rails with its largest other line at -27 dBFS or below; at ff_hot the 12 and 18 dB bursts
       carry a line near 10 MHz (-15.0 and -13.3 dBFS) and the 18 dB burst sits on the rails in
       29% of clocks. Those rows and the stability rule are pending.
   * - T2
     - The VGA's offset parks the code at 18 dB (103 mV at ff_hot), and the loop has no DC
       feedback to remove it.
     - serious
     - The VGA cancels the TIA's and its own offset while RST is high, through an auxiliary pair
       whose gate is held on 4 pF behind a low-leakage switch through the line.
     - Row offset_quantizer_input (offset bench, 10 samples a corner, 18 dB, after RST and after
       200 us): every one of 30 samples within 5.4 mV (worst 5.40 mV at ff_hot).
       Met.
   * - T3
     - Comparator offsets of 18 to 22 mV sigma, about 0.4 LSB; crowded thresholds at ss_cold.
     - serious
     - Regular-threshold input pairs of 2 um^2 each (the kit's lvt mismatch would need 5 um^2),
       wider cross-coupled devices, reference filters matched to IN's kickback.
     - Row comparator_offset (comparator bench, 20 samples a corner): sigma 3.95, 3.91 and 3.86 mV at tt, ss_cold and ff_hot. Met. The systematic part
       is 4.7 mV at most (quantizer_check on the current block), within 5 mV.
   * - T4
     - The loop freezes at idle and a -30 dBFS burst reads 1.9 dB low.
     - serious
     - T2 and T3 bring the offset at the quantizer input under a quarter LSB.
     - Row burst_small (-30 dBFS at 6 dB, every corner): 3.5, 4.2 and 2.3 dB low at tt, ss_cold
       and ff_hot (clean-clone CI of d5d17b8), listed. An offset under a quarter LSB is not
       enough: at tt a step of 1 mV at the quantizer input moves the reading across the limit
       (``make small-echo``, transistors; design notes, Small echoes).
   * - T5
     - The SNR is capped near 41 dB by the loop itself, and thermal noise alone is near 47 dB.
     - serious
     - No loop filter is added; three attempts inside the architecture are recorded on the
       calibrated calculation.
     - Design notes, SNR (model): 37.6 dB at best and 33.8 dB at ss_cold after three
       attempts, below 40 dB. The snr row on the SystemVerilog model is pending.
   * - T6
     - At ff, 1.62 V, 85 C the TIA's output cascode is in triode (loop gain 35.7 dB at 100 kHz);
       the VGA at 18 dB is slowest at ss, 1.62 V, 85 C (26.2 MHz).
     - serious
     - The PMOS cascode gate of the TIA sits nearer VDD; the VGA's OTA is wider and faster.
     - ``design/crossings.py`` at six crossings (extracted bridge): every locked limit holds at every crossing. The TIA's loop gain at
       ff, 1.62 V, 85 C is 38.1 dB at 100 kHz (35.5 before) against the 46 dB planned; the VGA's
       18 dB bandwidth at ss, 1.62 V, 85 C was 40.4 MHz before the quantizer's input filter was
       doubled.
   * - P1
     - A peak rule on the NTF passes a loop with a pole outside the circle.
     - serious
     - The table gives the largest pole radius at the loop's gain and at twice it, the gain
       margin where the phase crosses zero, and the NTF peak, each a limit.
     - Design notes, stability table (model, 108 cases).
   * - P2
     - The calibration leaves out the residual, which turns the feedthrough's phase by more than
       the tt loop's margin.
     - serious
     - The table runs at 0, 75 and 150 fF with the extracted capacitance at E and N.
     - Design notes (model): the margin rises by about 2 dB per 75 fF of residual, and the cases
       at 0 fF are the worst at every corner.
   * - P3
     - Comparator offsets are missing from the SNR budget.
     - serious
     - 5 mV sigma, and the model's thresholds carry the comparator bench's mean and sigma.
     - SNR on the calibrated calculation with and without the offsets: 37.1 against 37.5 dB at tt and 33.8 against 33.5 dB at ss_cold,
       within the scatter between seeds at 4 mV sigma.
   * - P4
     - A capacitor at the foot of the VGA's string needs 6.3 to 18 pF.
     - serious
     - Offset cancelled during RST and held (T2); the hold droop over 200 us is 0.22 mV at the
       18 dB output at 85 C (VGA note).
     - Row offset_quantizer_input, as T2.
   * - P5
     - The CPU table counted too few bursts.
     - minor
     - Bursts at every step and corner are counted; the burst's time step is bounded at 100 ps.
     - Wall time of ``.ci/run`` on a clean clone: the spec group of the last full run took 21 minutes on 8 cores; each
       landing records its clean-clone time.
   * - M1
     - On the drawn core the trim detector's flip moves by about 700 fF from Cp 0.7 to 1.3 (240 to
       -455 fF at tt with 12 fF of trim charge), against a window of 150 fF: the TIA, a charge
       amplifier on Cf with about 3 pF at N, does not settle within a 20 ns half period of PAT.
     - serious
     - A detector that reads settled steps (U1).
     - As U1.
   * - M2
     - A first trial far above the crossing puts the TIA output below the quantizer's range in both
       halves; the difference reads zero, a zero keeps the bit, and the search climbs to code 62
       (Cc about 0.9 pF above Cp at Cp 0.7).
     - fatal
     - The sequencer clears a bit whose every read sat at code 0.
     - Logic bench on the loop model: 0 failures at Cp 0.7 to 1.3. Trim bench at tt, Cp 0.7: code 10
       (code 62 before).
   * - M3
     - The offset bench runs with the clock stopped, so it misses the offset that the VGA keeps after
       RST with the quantizer clocked (8.5 mV at 6 dB and 17.4 mV at 18 dB at tt).
     - serious
     - None yet; listed as offset_bench_clock. The loop model takes this offset from a clocked run.
     - Model bench, VGA run after RST (schematic).
   * - M4
     - The loop model first read 3 to 8 dB below the calibrated calculation: the loop has no DC
       feedback, and the charge left on E by RST held the mean code at 3.3, which the AC calibration
       cannot see.
     - serious
     - The model takes the VGA's offset after RST and the thresholds from clocked block runs at the
       corner.
     - Model bench: 35.7, 35.2 and 35.5 dB at tt, ss_cold and ff_hot against the calculation's 37.1,
       33.8 and 37.6; burst agreement row.
   * - M5
     - The control logic missed 200 MHz at the slow corner (ss, -40 C, 1.60 V) by 7.6 ns: count,
       difference, decision and back-off lay in one path.
     - serious
     - Level registered at the input, decision in a clock of its own, backed-off codes formed in
       registers ahead of it.
     - Flow rows slack_slow and slack_fast (routed, 5% derate).
   * - U1
     - The trim's flip moves about 700 fF with Cp on the drawn core, because the reads are not
       settled.
     - fatal
     - A new detector (trim note): the bottom-plate spines kept from full-swing lines, the PMOS
       gate spines matched, a trim capacitor on N in place of the trim charge, twice the bridge
       current and the VGA's offset capture in trim, PAT from the mid code with a first half of
       half length, release at the end of a low half and one settle period, 0.56 V span, a 6 um
       Cf reset switch.
     - Flip runs (``design/trim_flip.py``, extracted core) at tt, ss_cold and ff_hot, Cp 0.7, 1.0
       and 1.3: flips between -6 and +41 fF; the element's lag puts 26 to 31 fF into each flip at
       tt, and at Cp 1.3 a further 30 fF follows the capacitance at N, more than the 15 fF planned
       (listed as trim_flip_error). Searches: 61.8 to 130.9 fF of
       residual in all nine cases (cc_residual); mismatch samples in cc_residual_mismatch.
   * - U2
     - The model's trim disagrees with the transistors'.
     - serious
     - The model carries the trim detector and the TIA's paths in trim, fitted at the corner.
     - Row trim_model_agreement in the trim bench, which runs both searches.
   * - U3
     - The 18 dB step at ff_hot jumps across all codes.
     - fatal
     - Open: the coupling of code, select and clock lines into E, N and FB on the drawn core.
     - Rows burst_18db_rails, burst_12db_line and burst_18db_line at ff_hot, listed.
   * - U4
     - Small echoes read 2 to 4 dB off.
     - serious
     - Open (V4).
     - Rows burst_small and burst_small_line, listed.
   * - U5
     - CI does not fit a 2-core machine.
     - serious
     - The trim search keeps ngspice's trtol at 7 in its XSPICE deck (about 14 against 23 timepoints
       per ns), a search of 1.2 us, KLU in the model bench's quantizer and delay decks and one
       Icarus run fewer, the bursts within the cores signoff gives the bench.
     - ``time bash .ci/run`` on a clean clone, in the README; ci_time while above 200 CPU-minutes.
   * - U6
     - The SNR row is out of reach in this architecture.
     - serious
     - snr and snr_mismatch carry out_of_reach with the recorded attempts.
     - Rows snr and snr_mismatch printed unmet with their figures.
   * - U7
     - A met row went back to pending (vga_bandwidth_18db).
     - serious
     - Open: the VGA's bandwidth at 18 dB.
     - Row vga_bandwidth_18db, listed.
   * - U8
     - A mismatch sample gives no value: the TIA noise deck loses its operating point.
     - serious
     - The TIA noise decks run at gmin 1e-10: the pseudo-resistor gates and the VGA's hold node
       reach their levels through leakage near the default 1 pS (model note).
     - Noise deck alone, tt, nominal and samples 1 to 100 on two extractions, ss_cold and ff_hot
       samples 1 to 20: no failure, 5 MHz noise within 0.05% of the default deck; row
       snr_mismatch with ten values.
   * - U9
     - The offset bench runs unclocked.
     - serious
     - Open.
     - Row offset_quantizer_input; offset_bench_clock, listed.
   * - V1
     - A target of 75 to 125 fF cannot hold the trim's errors: the search leaves a band one LSB
       wide above the flip, and the crossing moves with k and the MIM corner.
     - serious
     - The trim capacitor moves the flip by its own size at every Cp and tracks Cf over the MIM
       corners; it is sized for flips near +20 fF, which puts the band near the middle of 0 to
       150 fF.
     - cc_residual met in all nine cases (61.8 to 130.9 fF, clean-clone CI of d5d17b8);
       cc_residual_target holds in six of nine and stays listed with its figures.
   * - V2
     - The settled read misses 25 fF with the levers named.
     - serious
     - Twice the bridge current in trim, the settle period and the mid-code start; three and four
       times the current leave the TIA's output out of range.
     - Flip runs with and without the element's motional arm at tt (trim note): the lag is 26 to
       31 fF; listed as trim_flip_error.
   * - V3
     - E is missing from the coupling rule, and the calibration cannot see coupling.
     - serious
     - Open.
     - Listed with U3.
   * - V4
     - Rm's noise cannot dither the allowed offset.
     - serious
     - Open. In the model a servo of the idle code ends the freeze but leaves 3 to 13 of 40 noise
       seeds outside 2 dB, and the fs/2 dither of the centre threshold loses the tone (design
       notes, Small echoes).
     - Listed with U4.
   * - V5
     - The CPU table does not close.
     - serious
     - Per-run figures measured (README, CI time); savings as U5.
     - ``time bash .ci/run`` on a clean clone; ci_time while above 200 CPU-minutes.
   * - W1
     - Power-up from 0 V: the AC-coupled PMOS gates stay off their bias for seconds; the VGA
       rails and the search finds code 55.
     - fatal
     - RST ties the gates to their bias; 3 us of RST after power-up.
     - Burst bench, rows powerup_*.
   * - W2
     - Search driven by standard cells or run at 1.98 V: reads clipped at code 7, Cc above Cp at
       Cp x1.3.
     - fatal
     - Cf's output plate on VCM through the short; VGA at 6 dB in trim.
     - Bench trim_cells, rows trim_cells_floor and trim_cells_ceiling.
