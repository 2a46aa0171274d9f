Trim
====

Design
------

The trim search sets the Cc code so that the replica arm cancels most of the element's parallel
capacitance Cp. It runs in the control logic (``rtl/gouvel_trim_sequencer.sv``, inside
``rtl/gouvel_control.sv``) against the transistors of the whole macro: in the trim bench, ngspice
runs the SystemVerilog through its d_cosim model, compiled by Verilator (``make cosim`` builds
``build/gouvel_control.so`` with ``ngspice vlnggen``).

With TRIM high the loop is open: Rf's series switch opens, so the TIA is a charge amplifier on Cf,
and PAT drives all seven DAC inverters with a square wave of 8 clocks (25 MHz), far above the
element's resonance. E floats, so each PAT edge moves it by a share k = Cref / (Cref + Cp + wiring)
of the DAC span. After each edge the TIA output moves by V(E)(1 - (Cp - Cc + Cinj (1 - k)/k)/Cf),
where Cp - Cc is the residual of the AC run and Cinj the trim charge, an eighth inverter that steps
into N with the DAC. The sequencer registers the quantizer level at its input and reads it at the end
of each PAT-high half and of the low half after it, one clock later, and sums each over two PAT
periods: a high sum at or above the low sum means Cc is still too small and keeps the bit under
test, unless every read sat at code 0. Far above the crossing the TIA output leaves the
quantizer's range downwards in both halves, so an all-zero record clears the bit.

Sequence
~~~~~~~~

1. A rising trim_start starts the search with TRIM high and TRIM_RESET high (Cf shorted alone;
   E keeps floating, so the element's ringing is not restarted).
2. Pre-roll of 14 PAT periods: the ringing that the start of PAT sets off in the element decays.
3. For each bit from the MSB, with the bit set in the code under test: Cf is released at PAT phase
   6 (the middle of a low half), two PAT periods are read (the last read at phase 1), and one
   clock later the bit is cleared if the sum of differences is negative or every read was 0. Cf
   is then shorted from phase 3 until the next release.
4. After the LSB, the code found is lowered by one LSB (saturating at 0), so Cc stays below Cp,
   and TRIM falls. The code drives CC0 to CC5 until the next search.

A search takes 14 + 6 x 3 periods plus the first release, 1.35 us at 200 MHz.

Drive
~~~~~

============================= ========================= ==========================================
Item                          Value                     Set by
============================= ========================= ==========================================
DAC span in trim              0.14 V                    the bench's references (``TRIM_SPAN``)
VGA step in trim              12 dB                     ``TRIM_STEP`` of gouvel_control
Trim charge Cinj              12 fF of MIM (2.3 um)     circuits/gouvel_bridge.spice, layout
Periods per bit               2                         ``PERIODS_PER_BIT``
Pre-roll                      14 PAT periods            ``PREROLL_PERIODS``
Release phase                 6 clocks after PAT rises  ``RELEASE_PHASE`` of the sequencer
Latency                       1 clock                   ``LATENCY`` of the sequencer
============================= ========================= ==========================================

Bench
-----

``benches/trim.py`` (bench ``trim``) runs at each corner, Cp scale (SIGNOFF_CP_SCALE, from the
rows' ``at``) and mismatch sample:

- the search on the whole macro, extracted bridge, at the corner's process and mismatch sample but
  27 C and 1.8 V (the corner's header with its temperature and supply lines replaced). The logic
  inputs come through adc_bridge models and its outputs drive TRIM, PAT, TRIM_RESET, CC0 to CC5
  and G0 to G3 through dac_bridge models with 100 ps edges and 100 ohm, after 200 ps of
  clock-to-output delay;
- the residual Cp - Cc of the code found, from the AC run of ``modulator.residual_deck`` at the
  corner's own supply and temperature.

``benches/measure/trim.py`` reads the search back from the waveforms, one sample just before each
rising clock edge, as the sequencer sees it: a read at an edge takes the level sampled one edge
earlier, as the input register does, and both edges must fall while Cf is released. It checks the
codes under test against a successive approximation with the sequencer's rule (a negative sum or
an all-zero record clears the bit) and checks the result against the code the logic holds.
The search keeps the code at the flip and tests the code above it, so the record holds both;
their difference per period is the figure ``quantizer_lsb_per_cc_lsb`` (rows trim_slope and
trim_slope_mismatch, at least 4). The bench prints ``cc_code``, ``residual_ff`` and that figure,
and one comment line for each decision. ``trim.search`` can also serve the burst bench, at the
burst's own process corner, 27 C, nominal supply and Cp 1.0; the bench does not use it while the
search misses cc_residual (below).

Results
-------

Trim bench, extracted bridge, schematic bias, VGA and quantizer, drive as above. The search ran at
27 C and 1.8 V at the corner's process; the residual is the AC run's at the corner. CPU time is one
search and its residual on this machine, shared with other runs (ngspice's user time).

======= ===== ==== ============= =============== ==========
Corner  Cp    Code Residual (fF) LSBs per Cc LSB CPU (min)
======= ===== ==== ============= =============== ==========
tt      x0.7  10   268.9         4.0             10.8
tt      x1.0  18   340.3         2.5             10.8
tt      x1.3  42   -381.6        3.5             10.8
ss_cold x0.7  8    290.7         3.5             10.6
ss_cold x1.0  16   313.2         4.5             10.6
ss_cold x1.3  34   -253.4        5.0             10.6
ff_hot  x0.7  14   263.9         6.5             8.9
ff_hot  x1.0  34   -153.4        3.5             10.2
ff_hot  x1.3  50   -299.7        3.5             8.9
======= ===== ==== ============= =============== ==========

Mismatch samples at tt, Cp 1.0 (trim bench, extracted bridge): all three found code 18, as the
nominal run did, with 353.9, 343.2 and 344.0 fF of residual and 1.0, 3.5 and 3.0 LSBs per Cc LSB
(code 19 read 0 0 in sample 1, beside code 20's -1 -1).

With 58 fF of trim charge (5.2 um, withdrawn) the same bench at tt gave code 14 (74.8 fF) at Cp
0.7, code 32 (-376.6 fF) at Cp 1.0 and code 46 (-575.8 fF) at Cp 1.3, 7.8 CPU-minutes a search.

Every Cp 1.3 search leaves Cc above Cp, and at Cp 0.7 and 1.0 the residual lies above 150 fF, so
cc_residual and cc_residual_target are missed everywhere with 12 fF. The flip moves by about
700 fF from Cp 0.7 to 1.3 at tt, and the trim charge shifts it without closing that spread (design
notes, Trim search). A search takes about twice the 5 CPU-minutes sought. The fixed-code deck of
``design/trim_flip.py``, the same circuit with the logic's outputs as PWL sources, takes about 14
timepoints per ns against the bench's 23, which points at the logic's bridges. The pre-roll and
the largest step were left as they were: a shorter pre-roll or a larger step cannot be checked
against decisions that already move with the time at which a code is tested.

With the code of their own search (process corner, 27 C, nominal supply, Cp 1.0) the bursts
degrade. At tt (burst bench, extracted bridge) the search gave code 18 (340.3 fF): tone -8.95 dBFS, no clocks
at the rails, largest other line -25.1 dBFS near 10 MHz, 1.04 mW, 19 CPU-minutes for search and
burst. At ss_cold it gave code 16 (313.2 fF): tone -8.83 dBFS, no clocks at the rails, but the
largest other line reads -19.8 dBFS near 10 MHz, 0.2 dB over its -20 dBFS limit; the earlier
ss_cold burst, with Cc nearest 100 fF of residual, stayed at -27 dBFS or below. At ff_hot the
search leaves Cc 153 fF above Cp, where the loop has no margin. The burst bench therefore keeps
the Cc code nearest 100 fF of residual from two AC runs of the bridge.

Design failures
---------------

Zero read at the rails
   Far from the flip the TIA output steps by several times V(E), and the VGA output sits at one
   rail at both ends of a PAT period, so the difference reads zero. At 18 dB this happened at
   every code of the Cp 0.7 search after the first release, which kept every bit and ended at
   code 62. The sequencer now clears a bit whose every read sat at code 0 (far above the crossing
   the output leaves the range downwards); the Cp 0.7 search at tt then ends at code 10. A zero
   difference at the top rail still keeps the bit.

Element ringing after a short pre-roll
   With a pre-roll of 4 PAT periods, the ringing that the start of PAT sets off in the element
   (Q 5, 0.32 us) moved the quantizer level by up to 5 levels within a half period at 18 dB and
   turned the decisions (Cp 1.3: code 38, 157.6 fF of Cc above Cp). The pre-roll is back at 14
   periods.

Crossing far from the prediction on the drawn core
   The charge balance predicts the flip at Cp - Cc = Cf - Cinj (1 - k) / k, between about -15 and
   +10 fF over Cp with 12 fF of trim charge and its 7 fF of wiring. On the drawn core at tt the flip
   lies near 240 fF at Cp 0.7, near 250 to 300 fF at Cp 1.0 and near -455 fF at Cp 1.3, and more
   trim charge lowers it by more than 10 fF per fF at Cp 1.0 instead of 2.9. The TIA settles in
   about a half period at 25 MHz and its E and N inputs do not reach the output alike, so the
   sampled difference is not the settled balance. At half the PAT rate the flips close up to about
   156, 120 and below -100 fF (design notes, Trim search, attempt 7). No trim-charge size puts all
   three within the 100 fF that the locked window allows; the cause is the detector, and its fix is
   open.
