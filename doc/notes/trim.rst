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
of the DAC span. After each edge the settled TIA output moves by V(E)(1 - (Cp - Cc - Ct)/Cf), where
Cp - Cc is the residual of the AC run and Ct the trim capacitor, a MIM on N whose bottom plate is
grounded in trim alone. The detector therefore flips where Cp - Cc is Cf + Ct, less the errors
below, of which the charge that the select and PAT lines couple into the TIA's inputs is the largest
(about 90 fF at tt, Cp 1.3, 1.62 V, from a run of the extraction without those couplings), and Ct is
sized so that the flip lies near zero. Both are MIM, so the flip follows the MIM corner only through
their sum.

Five parts of the macro change in trim so that the reads are settled and inside the quantizer's
range:

- the bias block switches in a second bridge sink (``gouvel_bias``, TRIM), which doubles every
  bridge current and halves the TIA's settling time in a loop whose feedback factor is about 1/50;
- the VGA's offset correction runs while the sequencer's TRIM_ZERO is high, through each short of
  Cf and one PAT period after it, so the quantizer reads the TIA's steps about VCM rather than the
  element's DC level;
- Cf's reset switch is 6 um wide, so N follows E within a few ns before each release;
- while TRIM_RESET shorts N to FB, Cf's output plate leaves FB for VCM (``xswo``, ``xswv``), so Cf
  holds VCM less E at the release and the TIA restarts from VCM. E stands 60 to 110 mV from VCM at
  each release, beyond the VGA's offset correction, and a TIA restarted there put every read near
  the flip at code 7;
- the VGA runs at its 6 dB step, 25 mV of TIA output a level, so that the TIA's bow and the release
  step stay inside the quantizer's range and the reads follow the TIA's difference;
- the DAC span in trim is 0.56 V, twice the 0 dB step's, so that the charge that the full-swing
  select and PAT lines couple into the TIA's inputs weighs little against the step at E.

The sequencer registers the quantizer level at its input and reads it at the end of each PAT-high
half and of the low half after it, one clock later, and sums each over two PAT periods: a high sum
at or above the low sum means Cc is still too small and keeps the bit under test, unless every read
sat at code 0.

Sequence
~~~~~~~~

1. RST holds E at VCM and the quantizer at code 4, the DAC's mid code. It falls half a clock before
   the control logic raises TRIM on the clock after trim_start.
2. PAT starts high for half a half period (2 clocks), then runs at 4 clocks a half: the element's
   motional current starts at its own phase, so the start leaves almost no ringing.
3. Pre-roll of 4 PAT periods with TRIM_RESET high (Cf shorted, its output plate on VCM) and
   TRIM_ZERO high.
4. For each bit from the MSB, with the bit set in the code under test: Cf is released at PAT phase
   7 (the end of a low half), one PAT period settles with TRIM_ZERO still high, two periods are
   read (the last read at phase 1), and one clock later the bit is cleared if the sum of
   differences is negative or every read was 0. Cf is then shorted from phase 3 until the next
   release.
5. After the LSB, the code found is lowered by one LSB (saturating at 0), so Cc stays below Cp,
   and TRIM falls. The code drives CC0 to CC5 until the next search.

A search takes 240 clocks, 1.2 us at 200 MHz.

Drive
~~~~~

============================= ========================= ==========================================
Item                          Value                     Set by
============================= ========================= ==========================================
DAC span in trim              0.56 V                    the references (``TRIM_SPAN`` of the bench)
VGA step in trim              6 dB                      ``TRIM_STEP`` of gouvel_control
Trim capacitor Ct             3.2 um MIM, about 23 fF   circuits/gouvel_bridge.spice, layout
Cf's output plate, shorted    on VCM                    ``xswo``, ``xswv`` of gouvel_bridge
Bridge current in trim        twice                     gouvel_bias
Periods per bit               2, after 1 settle period  ``PERIODS_PER_BIT``, ``SETTLE_PERIODS``
Pre-roll                      4 PAT periods             ``PREROLL_PERIODS``
Release phase                 7 clocks after PAT rises  ``RELEASE_PHASE`` of the sequencer
Latency                       1 clock                   ``LATENCY`` of the sequencer
============================= ========================= ==========================================

Bench
-----

``benches/trim.py`` (bench ``trim``) runs at each corner, Cp scale (SIGNOFF_CP_SCALE, from the
rows' ``at``) and mismatch sample:

- the search on the whole macro, extracted bridge, at the corner's process and mismatch sample but
  27 C and 1.8 V (the corner's header with its temperature and supply lines replaced). The logic
  inputs come through adc_bridge models and its outputs drive TRIM, PAT, TRIM_RESET, TRIM_ZERO,
  CC0 to CC5 and G0 to G3 through dac_bridge models with 100 ps edges and 100 ohm, after 200 ps of
  clock-to-output delay;
- the residual Cp - Cc of the code found, from the AC run of ``modulator.residual_deck`` at the
  corner's own supply and temperature (row cc_residual), and the least and most of it at the four
  pairings of 1.62 and 1.98 V with -20 and 85 C (rows cc_residual_held and
  cc_residual_held_ceiling).

Bench ``trim_cells`` runs the same script with ``--drive cells --no-model``: every logic output
reaches its pin through a ``sky130_fd_sc_hd__buf_2`` 350 ps after the clock, RST through another
buf_2, and each D loads a buf_1 input and 5 fF, as a routed sky130hd block would; the search runs
at 27 C and at 1.62, 1.8 and 1.98 V (``at`` search_vdd, SIGNOFF_SEARCH_VDD), and rows
trim_cells_floor and trim_cells_ceiling hold the residual at the four pairings inside 0 to 150 fF.

``benches/measure/trim.py`` reads the search back from the waveforms, one sample just before each
rising clock edge, as the sequencer sees it: a read at an edge takes the level sampled one edge
earlier, as the input register does, both edges must fall while Cf is released, and the settle
period after each release is not read. It checks the codes under test against a successive
approximation with the sequencer's rule and checks the result against the code the logic holds.
The search keeps the code at the flip and tests the code above it, so the record holds both; their
difference per period is the figure ``quantizer_lsb_per_cc_lsb`` (rows trim_slope and
trim_slope_mismatch, at least 4). The burst bench runs the same search (``trim.search``) at its own
process corner, 27 C, nominal supply and Cp 1.0, after a power-up from 0 V and the datasheet's
3 us of RST, and converts with the code found (row powerup_trim).

Flip runs
---------

``design/trim_flip.py`` runs the macro with the sequencer's timing from PWL sources, one Cc code
after another, and reads the TIA output at the sequencer's read instants, where neither the VGA nor
the quantizer can clip it. The flip is where that difference crosses zero, from the two codes on
either side, in terms of the AC run's residual. Each attempt below is a set of such runs on the
extracted core at tt, 27 C and 1.8 V unless it says otherwise; "no motional arm" leaves the
element's Cp alone, so the run shows the settled charge balance without the element's current.

1. As first drawn (12 fF of trim charge from PAT, 0.14 V span, 12 dB, release at phase 6, no settle
   period, pre-roll 14): the flip lies near +245 fF at Cp 1.0 and above +200 fF at Cp 0.7, and at
   Cp 1.3 the difference stays positive down to -60 fF. Without the motional arm: +210, +215 and
   about -280 fF. On the schematic bridge at 0.42 V: about -10 fF at Cp 0.7 and -5 fF at Cp 1.3.
2. The extraction showed why: the trim-charge inverter's input (full swing, in phase with PAT) ran
   beside the MSB's bottom-plate spine (10 fF), and a select line beside the LSB's (3.8 fF). An off
   bit's bottom plate floats on its MIM and passes that charge to N, so the flip moved with the
   MSB's state by about 180 fF. The bottom-plate spines now take the first columns between VSS and
   N with a free column after N, and no full-swing line couples into them. Without the motional
   arm at 0.42 V: -85, -115 and -159 fF at Cp 0.7, 1.0 and 1.3.
3. What remained scaled as 1/span and grew with Cp: the select and PAT tracks cross the spines of
   E, N and the TIA's AC-coupled PMOS gates (2.2 fF into gp1 against 1.3 fF into gp2), a fixed
   charge per PAT edge that the TIA's noise gain multiplies. Over spans of 0.14, 0.28 and 0.42 V
   that term is 42 to 61 fF V. The gp1 and gp2 spines now span the same rows; at 0.56 V, release
   at phase 7 and one settle period, no motional arm: -105, -108 and -117 fF.
4. Release at phase 7 and one settle period against release at phase 6 (0.42 V, no motional
   arm): -105, -134 and -169 fF against -85, -115 and -159 fF; the slope per fF of residual is a
   third steeper, so the reads are closer to settled. Kept.
5. A 50 fF trim capacitor on N in place of the trim charge (variant netlist): without the motional
   arm -1, +3 and +2 fF, a spread of 4 fF, since the capacitor moves the flip by its own size at
   every Cp, where the trim charge moved it by Cinj (1 - k)/k. With the motional arm +72, +68 and
   +65 fF: the TIA, with a settling time of about 17 ns at 27 C, lags the parabolic bow that the
   motional current's triangle puts on E, which its noise gain of 50 multiplies.
6. PAT from the mid code with a first half of half length: +57, +60 and +58 fF with a pre-roll of
   14 periods, +64, +69 and +62 fF with 4. The lag is steady, not ringing; the start leaves a few
   fF. Kept, with the pre-roll of 4.
7. Twice, three times and four times the bridge current in trim (variant bias): twice gives +23,
   +31 and +26 fF; three and four times leave the TIA's output out of range (every difference
   positive from +107 to -74 fF of residual). Twice is built into ``gouvel_bias``.
8. A second 50 fF feedback capacitor in trim with a 100 fF trim capacitor (variant netlist, bias
   twice): the element's lag stays at 25 to 44 fF and the spread without it grows to 24 fF. Not
   adopted.
9. As built (bias twice, 23 fF trim capacitor, VGA's offset capture through the short, 18 dB): the
   flips below. At ss_cold, Cp 1.3 the quantizer read code 7 in both halves at a code whose TIA
   difference was -126 mV: with a 1 um Cf reset switch, N trailed E by about 10 mV at each release
   and the TIA's output then drifted by about 150 mV. The switch is now 6 um and the VGA's capture
   runs through the settle period; the same code reads 0 against 1 and 2.

10. Standard-cell drive and the supply of the search (bench trim_cells on the circuits of attempt 9):
    with each pin behind a buf_2, the search at Cp 1.3 found code 34 at tt at 1.8 and 1.98 V
    (-17.2 fF held) and code 40 at ff_hot (-20.6 fF), where the ideal drive at 1.8 V found 33 and
    39. Near the flip both reads sat at code 7: Cf, shorted alone, restarts the TIA at E's level at
    the release, 60 to 110 mV from VCM, and the VGA's correction pair cannot take that level up (its
    hold node ran to 1.5 to 1.6 V). The bit was then decided where the high read left code 7, and
    that level moved with the supply and with the pins' edges. Runs with the VGA at 6 or 12 dB,
    two more settle periods, or the capture ended at the read instant still read code 6 or 7 in
    the low half.
11. Trim capacitor of 2.0, 4.2 and 5.0 um, nothing else changed: 4.2 and 5.0 um left only Cp 1.3
    at 1.98 V failing at tt and ff_hot, 2.0 um failed more cases. The side sets the flip's mean, not
    its spread over the supply. Not adopted.
12. Reads kept in range by other routes. The VGA at 6 dB with the release at the end of a high half
    and no capture: tt, Cp 1.3 passes at 1.8 V and fails at 1.98 V, and with a 0.84 V span every
    read sits at code 0, since the reads follow E's level at the release. A span of 0.84 or 1.12 V:
    the TIA-read flip at tt, Cp 1.3 moves 37 and 45 fF from 1.62 to 1.98 V, as at 0.56 V. The same
    flips without the motional arm move -22, -42 and -67 fF at 1.62, 1.8 and 1.98 V, and by 32 to
    43 fF with the select and PAT lines' coupling into gp1, gp2, N and E taken out of the extraction;
    on the schematic bridge the TIA's difference per code grows 1.7 times from 1.62 to 1.98 V. The
    supply term is the TIA's own settling in trim, not a coupled charge. Not adopted.
13. Cf's output plate on VCM through the short (variant netlist, then drawn) with the VGA at 6 dB,
    the capture of attempt 9 kept: near the flip the reads sit at codes 4 to 6 and follow the
    TIA's difference, and every search of trim_cells at 27 C and 1.62, 1.8 or 1.98 V leaves Cc below
    Cp. With the trim capacitor at 3.7 or 4.2 um the searches at 1.62 V left up to 164 fF at ss_cold
    and ff_hot, so it stays at 3.2 um. With the VGA at 12 dB the search at 1.98 V kept code 34 at
    tt, Cp 1.3. Built.

Flips as built, with the motional arm (``python3 design/trim_flip.py --corner C --cp S --codes ...``,
defaults as built; TIA read, AC residual in fF, interpolated between the codes either side):

======= ============ ============ ============
Corner  Cp x0.7      Cp x1.0      Cp x1.3
======= ============ ============ ============
tt      +30          +21          -6
ss_cold +41          +37          +27
ff_hot  +38          +37          +10
======= ============ ============ ============

Without the motional arm at tt (same runs, ``--no-motional``) the flips are -1, -5 and -34 fF, so
the element's lag puts 26 to 31 fF into each flip. The flips therefore miss the 15 fF that the plan
asks of the settled charge balance: by the element's lag at every Cp, and at Cp 1.3 by a further
about 30 fF that grows with the capacitance at N. Their spread over every corner and Cp is 47 fF,
and the supply of the search moves them by about 45 fF more (attempt 12), which the search's band of
one to two Cc LSBs above the flip holds inside 0 to 150 fF in all 27 searches of trim_cells.
Near the flip the quantizer's decisions follow the sign of the TIA's difference to within one level.

Results
-------

Trim bench in the ``signoff run signoff/gouvel.toml`` of the clean-clone CI of revision d5d17b8,
extracted bridge, schematic bias, VGA and quantizer. The search ran at each corner's process, 27 C
and 1.8 V with the pins driven from ideal bridges; the residual is the AC run's at the corner's own
supply and temperature, and the held range its least and most at the four pairings of 1.62 and
1.98 V with -20 and 85 C. The model's code is its own search on the loop model at the same corner
and Cp (row trim_model_agreement).

======= ===== ==== ============= ============== =============== ==========
Corner  Cp    Code Residual (fF) Held (fF)      LSBs per Cc LSB Model code
======= ===== ==== ============= ============== =============== ==========
tt      x0.7  14   114.2         110.8 to 125.2 8.0             12
tt      x1.0  23   106.5         102.4 to 120.4 2.5             22
tt      x1.3  33   61.8          57.2 to 78.8   1.0             31
ss_cold x0.7  12   90.8          80.1 to 90.8   3.0             10
ss_cold x1.0  19   130.9         119.9 to 132.8 2.5             18
ss_cold x1.3  29   89.6          78.4 to 94.2   1.0             26
ff_hot  x0.7  16   115.2         92.2 to 115.2  4.0             16
ff_hot  x1.0  30   74.1          45.4 to 74.1   6.0             27
ff_hot  x1.3  39   102.9         71.6 to 102.9  2.0             38
======= ===== ==== ============= ============== =============== ==========

Mismatch samples at tt, Cp 1.0: code 23 in each, 109.2, 81.5 and 100.2 fF, with 2.5, 2.0 and 3.0
levels per Cc LSB (model codes 22, 21 and 21).

Bench trim_cells, same run: the 27 searches with standard-cell drive at 1.62, 1.8 and 1.98 V leave
30.7 to 135.7 fF held at the four pairings. Their codes equal the bench's above or lie one away:
one more at 1.98 V at tt, Cp 1.0 and at ss_cold, Cp 1.3; one less at 1.62 V at ss_cold, Cp 0.7 and
at ff_hot, Cp 1.0 and 1.3, and at tt, Cp 1.3 at 1.62 and 1.8 V.

Every case lies inside the locked 0 to 150 fF (cc_residual and cc_residual_mismatch), and so does
every held residual (cc_residual_held, cc_residual_held_ceiling, trim_cells_floor and
trim_cells_ceiling). The project row cc_residual_target (75 to 125 fF) holds in six cases of nine:
the band that the search leaves is one Cc LSB wide and the flips spread over 47 fF. The levels per
Cc LSB reach 4 in three cases of nine and in none of the samples: at 6 dB a level is 25 mV of TIA
output, and two neighbouring codes differ by one to eight levels. The loop model's search lands 0 to
3 codes below the transistors' (``doc/notes/model.rst``, Trim). A search with its residuals takes
about 1.4 CPU-minutes in these runs, and the model's part about 0.3 more.

Design failures
---------------

Zero read at the rails
   Far from the flip the VGA output sat at one rail at both ends of a PAT period, so the
   difference read zero, and at 18 dB every code of a Cp 0.7 search kept its bit. The sequencer
   clears a bit whose every read sat at code 0 (far above the crossing the output leaves the range
   downwards).

Full-swing lines beside floating plates
   The first drawing ran the trim-charge inverter's input beside the MSB's bottom-plate spine and
   a select line beside the LSB's. An off bit's plate carries that charge to N, so the flip moved
   with the code under test by up to 180 fF. Fix: bottom-plate spines between VSS and N, with no
   switching neighbour (attempt 2).

Trim charge that grew with Cp
   A charge from PAT into N moves the flip by Cinj (1 - k)/k, which grows with Cp. Fix: a trim
   capacitor on N, which moves it by its own size (attempt 5).

TIA slower than the element's bow
   The TIA, a charge amplifier with a feedback factor near 1/50, lagged the bow that the motional
   current puts on E. Fix: twice the bridge current in trim (attempt 7); about 25 fF of lag
   remains.

Release before N had settled
   A 1 um Cf reset switch left N behind E at the release, and the TIA drifted by 150 mV through
   the reads. Fix: a 6 um switch and the VGA's capture through the settle period (attempt 9).

Reads clipped at code 7
   Cf, shorted alone, restarted the TIA at E's level at each release, 60 to 110 mV from VCM and
   beyond the VGA's offset correction, so at 18 dB both reads sat at code 7 near the flip and each
   bit was decided where the high read left code 7. That level moved with the supply of the search
   and with the pins' edges: with standard-cell drive, or at 1.98 V, the searches at Cp 1.3 at tt
   and ff_hot kept one LSB too many and left Cc above Cp. Fix: Cf's output plate on VCM through the
   short, and the VGA at 6 dB in trim (attempts 10 to 13); bench trim_cells now runs the search
   with standard-cell drive at 1.62, 1.8 and 1.98 V.

Slope of a mismatch sample at its limit
   The switches that tie the TIA's and the VGA's coupled gates to their bias under RST added four
   devices, which changed the mismatch draw of every later device, and sample 3 of the trim bench
   fell from 6.5 to 3.5 levels per Cc LSB. In the new draw the same sample reads 4.0 with the
   switches' terminals tied to a rail, and in the earlier draw the switches took it from 6.5 to
   7.0, so the sample, not the switches, sets the figure. It leaves 87.8 fF, the most of ten
   samples, and its high reads beside the flip sit at codes 4 and 3. The earlier circuits' ten
   samples reached down to 4.0. With the VGA at 6 dB in trim (attempt 13) the three samples read
   2.0 to 3.0. Not fixed: trim_slope_mismatch is listed, with trim_slope.
