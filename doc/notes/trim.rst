Trim
====

Design
------

The trim search sets the Cc code so that the replica arm cancels most of the element's parallel
capacitance Cp. It runs in the control logic (``rtl/gouvel_trim_sequencer.sv``, inside
``rtl/gouvel_control.sv``) against the transistors of the whole macro: in the trim bench and in
every burst, ngspice runs the SystemVerilog through its d_cosim model, compiled by Verilator
(``make cosim`` builds ``build/gouvel_control.so`` with ``ngspice vlnggen``).

With TRIM high the loop is open: Rf's series switch opens, so the TIA is a charge amplifier on Cf,
and PAT drives all seven DAC inverters with a square wave of 8 clocks (25 MHz), far above the
element's resonance. E floats, so each PAT edge moves it by a share k = Cref / (Cref + Cp + wiring)
of the DAC span. After each edge the TIA output moves by V(E)(1 - (Cp - Cc + Cinj/k)/Cf), where
Cp - Cc is the residual of the AC run and Cinj the trim charge, an eighth inverter that steps into
N with the DAC. The sequencer reads the quantizer level at the end of each PAT-high half and of the
low half after it, and sums the differences over two PAT periods: a positive or zero sum means Cc
is still too small and keeps the bit under test.

Sequence
~~~~~~~~

1. A rising trim_start starts the search with TRIM high and TRIM_RESET high (Cf shorted alone;
   E keeps floating, so the element's ringing is not restarted).
2. Pre-roll of 14 PAT periods: the ringing that the start of PAT sets off in the element decays.
3. For each bit from the MSB, with the bit set in the code under test: Cf is released at PAT phase
   6 (the middle of a low half), two PAT periods are read, and the bit is cleared if their sum of
   differences is negative. Cf is then shorted until the next release.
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
rising clock edge, as the sequencer sees it; it checks the codes under test against a successive
approximation on the decisions it read, and checks the result against the code the logic holds.
The search keeps the code at the flip and tests the code above it, so the record holds both;
their difference per period is the figure ``quantizer_lsb_per_cc_lsb`` (rows trim_slope and
trim_slope_mismatch, at least 4). The bench prints ``cc_code``, ``residual_ff`` and that figure,
and one comment line for each decision. The burst bench calls the same search at its own process
corner, 27 C, nominal supply and Cp 1.0.

Results
-------

Trim bench, extracted bridge, schematic bias, VGA and quantizer, drive as above (12 fF of trim
charge). The search ran at 27 C and 1.8 V; the residual is the AC run's at the corner.

======= ===== ==== ============= ================================ =====================
Corner  Cp    Code Residual (fF) Decisions (code: differences)    LSBs per Cc LSB
======= ===== ==== ============= ================================ =====================
tt      x1.0  20   246.6         32: -4 -4, 16: +2 +2, 24: -4 -4, 4.0
                                 20: 0 0, 22: -2 -2, 21: +2 +2
tt      x0.7  62   not measured  every code: 0 0 (kept)           not measured
======= ===== ==== ============= ================================ =====================

At Cp 0.7 every difference read zero at the rails, so every bit was kept and the bench failed the
run (codes 63 and 64 not both tested). The burst bench's search at tt, Cp 1.0 found code 20 again.
The other corners, Cp 1.3 and the mismatch samples have not been run on this drive. One search
takes 7.5 to 8.5 minutes of one core, against the 4 minutes sought.

The detector's flip at Cp 1.0 lies between codes 21 and 22, at about 177 fF of residual, not near
the 25 fF that the residual target needs (the search leaves the flip plus 50 to 100 fF), so the
residual misses the locked 150 fF. The design notes (Trim search) record the attempts.

Design failures
---------------

Zero read at the rails
   Far from the flip the TIA output steps by several times V(E), and the VGA output sits at one
   rail at both ends of a PAT period, so the difference reads zero and the bit is kept whatever
   its sign. At 12 dB this happened at code 16 and 20 (Cp 1.0), at 18 dB at every code of the
   Cp 0.7 search after the first release, which ended at code 62. The drive therefore stays at
   12 dB; a detector with a smaller step far from the flip (a smaller span for the first bits) is
   the open fix.

Element ringing after a short pre-roll
   With a pre-roll of 4 PAT periods, the ringing that the start of PAT sets off in the element
   (Q 5, 0.32 us) moved the quantizer level by up to 5 levels within a half period at 18 dB and
   turned the decisions (Cp 1.3: code 38, 157.6 fF of Cc above Cp). The pre-roll is back at 14
   periods.

Crossing far from the prediction on the drawn core
   The charge balance predicts the flip at Cp - Cc = Cf - Cinj/k, about 12 fF with 12 fF of trim
   charge; the drawn core reads about 177 fF at tt, Cp 1.0. A trim charge of 59 fF, sized from a
   coupling of the full-swing PAT and select lines into N, moved the flip the other way, to about
   -420 fF (code 33 kept, 34 cleared), which the charge balance does not explain either; it was
   withdrawn before its DRC and LVS run. The detector's transfer on the drawn core needs its own
   AC model before the trim charge is resized.
