Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had the
specification, the locked limits and the plan, and nothing else. They worked each case by
hand and with small behavioural models. A second reading of the plan added cases S1 to S4.
The first transistor build was then read as a designer would, and run outside CI in cases that
no bench covered; that second round gave T1 to T6, and a reading of the revised plan gave P1 to
P5. This table keeps each finding with the run or test that covers it. Figures name their run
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
