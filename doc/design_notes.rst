Design notes
============

These notes keep the reasoning behind Gouvel's circuits, the design runs that back it, and every
design failure met on the way with its cause and fix. Each figure names the run that made it and
says whether it comes from the model (the calibrated loop calculation in
``design/loop_scaling.py``), the schematic or the extracted bridge. The bridge core is drawn and
every bench simulates it extracted (capacitance only); the bias, VGA and quantizer are simulated
as schematics with estimated wire loads. The blocks have notes of their own in ``doc/notes/``.

The loop at the corners
-----------------------

Calibration
~~~~~~~~~~~

The first loop calculation wrote the blocks as ideal equations and moved them to the corners with
guessed factors. It called ss_cold its best corner, while the transistors rang there. The
calculation now takes the loop from the transistors themselves. ``make calibration`` runs
``design/loop_calibration.py``, which sets up the whole modulator with the extracted bridge at a
corner, a TGC step, a Cp scale and a residual, and makes three AC sweeps to the quantizer input:

- from the seven DAC outputs, driven together by AC currents and taken against their mean, so the
  references stay quiet and nothing that merely couples to a reference wire counts;
- from the acoustic source in series with the motional arm (Rm's noise enters here too);
- from a current into N (the TIA's noise).

The residual is set by the Cc code at or below the target and a small bench capacitor on N for
the rest. E's DC is held by a 1 kH choke, far below the band. These runs were made with the
trim-charge inverter of the first drawing held still; the trim capacitor that replaced it floats
outside trim, as in every burst. ``design/loop_scaling.py`` fits the three responses
with shared poles (vector fitting, order 14 to 18, within 1% below 300 MHz) and writes them as one
state-space model. The DAC is a zero-order hold that steps at the delay measured by the delay bench
(``benches/delay.py``: the quantizer input steps past the end taps at falling clock edges, so the
code goes from 0 to 7 and back, with the DAC on the 6 dB references driving E against the element;
the delay runs from CLK at half supply to E at half of its step, extracted bridge: 1.31, 1.91 and 1.07 ns at tt, ss_cold and
ff_hot). The quantizer's seven thresholds carry offsets drawn from the comparator bench's mean and
sigma, and Rm's and the TIA's noise enter as seeded sequences sized from .noise (so every SNR here is
an estimate from .noise). ``design/loop_parameters.json`` holds these block figures.

From the model the calculation reads the discretized loop: the loop gain L from the code back to
the code (positive feedback where L crosses +1), the closed-loop poles at the loop's own gain and
at twice it (all inside the unit circle at twice the gain is 6 dB of gain margin), the gain margin
where the phase of L crosses zero above the band, and the largest noise transfer out of band.

Reproducing the first build
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first calibration was made on the first build's circuits (schematic bridge, Rf 200 kohm, the
first VGA and comparators). At tt the model's burst read -7.78 dBFS against -7.73 dBFS on the
transistors. At ss_cold it showed both failures that the review had found on the transistors
(burst bench, residual near 90 fF):

===================================== ================================ ================================
ss_cold, -6 dBFS burst, Cp 1.0        Model (75 fF)                    Transistors (91 fF)
===================================== ================================ ================================
6 dB: largest line beside the tone    -15.9 dBFS at 10.1 MHz           -8.8 dBFS at 10.0 MHz
18 dB: rail share, largest line       29% of clocks, -0.1 dBFS at      35.7% of clocks, +0.2 dBFS at
                                      8.8 MHz                          8.75 MHz
===================================== ================================ ================================

Its linear loop put the cause in plain view: at 6 dB the pole nearest the circle sat at 0.998 with
0.2 dB of gain margin at 9.7 MHz, and at 18 dB a pole sat outside it (1.011, margin -1.9 dB at
8.7 MHz). Above the resonance the motional current turns inductive. With Rf Cf's lag, the loop gain
between 8 and 12 MHz is the DAC's feedthrough at E multiplied by about three (1 - Zf/Zm at 10 MHz,
with Zm the motional arm), and the DAC delay, the VGA and the hold bring its phase to zero there.
At ss_cold the extracted transimpedance is 1.33 times its typical value (res_high_po at its high
corner and -20 C, tia_ac), Cref is 16% high and Cf's pole sits lower, so the loop gain is 2 to
3 dB higher there and the crossing moves down in frequency, where the gain is larger still.

Attempts
~~~~~~~~

Each attempt was judged on the calibrated table before it was built.

1. A canceller cell between the TIA and the VGA: an inverted copy of the DAC on 60 fF units and the
   TIA output on 1.4 pF into an AC-coupled summing node, sized to take the feedthrough a V(E) out
   (a single direct path, a gain). It did not work. The TIA's closed-loop output impedance is
   several kohm at 5 to 20 MHz, so the injected charge drove the TIA output as much as the summing
   node (an AC probe at tt: 0.08 V at 5 MHz and 0.72 V at 20 MHz on the TIA output per volt of
   canceller step, with E still), and the divider cost 3 dB of loop gain. Removed.
2. Cf 50 to 25 fF (schematic bridge, model): 0.1 to 0.9 dB more margin at tt, 3 dB less SNR.
   Dropped.
3. Rf 200 to 140 and 100 kohm (schematic bridge, model): the worst margin at ss_cold rose from
   -4.4 dB to -2.0 and +0.1 dB, and the SNR at tt fell from 40.8 to 39.3 and 36.9 dB. Taken at
   100 kohm: it is the only one of these that puts every pole inside the circle at the trim's
   residuals at every corner.
4. More replica charge than main (40 to 80 fF across the seven replica units; extracted bridge,
   model): 1 to 2 dB more margin at both corners, SNR unchanged within its scatter. Not built: it
   moves the trim's crossing by about 2.3 times its size, so it must come with a new trim charge
   and the trim search.
5. A faster VGA and a shorter delay (model): even an ideal VGA with 1.2 ns of delay leaves the
   ss_cold, 18 dB, Cp 0.7, 0 fF case at -1.6 dB (Rf 200 kohm). The VGA's bandwidth is not the
   lever; the row vga_bandwidth_18db stays as a floor.

The residual is the other lever inside the rules: the non-motional output is
V(E)(1 - jw Rf Cres/(1 + jw Rf Cf)), whose second term takes part of the motional term's phase
lead away. The table's margin rises by about 2 dB per 75 fF. Until the trim search met its
residual, the burst bench took the code nearest 100 fF from two AC runs as a stand-in; each burst
now takes the code of its own search, which leaves 39 to 132 fF over the corners and Cp.

Stability table
~~~~~~~~~~~~~~~

``make loop`` prints the whole table (four steps, Cp 0.7, 1.0 and 1.3, residuals 0, 75 and
150 fF, three corners; 108 cases). Its worst cases on the current circuits, model:

======= ===== =================== ================= ====================== ============ ===================== =============
Corner  Step  Largest pole radius At twice the gain Least gain margin (dB) Case         Largest NTF peak (dB) Case         
======= ===== =================== ================= ====================== ============ ===================== =============
tt      0 dB  0.984               1.026             4.9                    Cp 0.7, 0 fF 7.8                   Cp 0.7, 0 fF 
tt      6 dB  0.984               1.037             4.3                    Cp 1.0, 0 fF 8.6                   Cp 0.7, 0 fF 
tt      12 dB 0.984               1.036             4.1                    Cp 0.7, 0 fF 9.3                   Cp 0.7, 0 fF 
tt      18 dB 0.984               1.035             3.4                    Cp 0.7, 0 fF 10.8                  Cp 0.7, 0 fF 
ss_cold 0 dB  1.000               1.088             0.0                    Cp 1.0, 0 fF 53.2                  Cp 1.0, 0 fF 
ss_cold 6 dB  1.007               1.093             -0.5                   Cp 1.0, 0 fF 41.9                  Cp 0.7, 0 fF 
ss_cold 12 dB 1.010               1.089             -0.9                   Cp 1.0, 0 fF 25.1                  Cp 0.7, 0 fF 
ss_cold 18 dB 1.015               1.082             -1.5                   Cp 0.7, 0 fF 39.7                  Cp 0.7, 75 fF
ff_hot  0 dB  0.984               1.035             5.0                    Cp 0.7, 0 fF 7.2                   Cp 0.7, 0 fF 
ff_hot  6 dB  0.984               1.049             4.5                    Cp 0.7, 0 fF 7.9                   Cp 0.7, 0 fF 
ff_hot  12 dB 0.984               1.044             4.5                    Cp 0.7, 0 fF 8.0                   Cp 0.7, 0 fF 
ff_hot  18 dB 0.984               1.039             4.3                    Cp 0.7, 0 fF 8.6                   Cp 0.7, 0 fF 
======= ===== =================== ================= ====================== ============ ===================== =============

The table is from ``make calibration`` and ``make loop`` on this revision (extracted bridge).

The rule (every pole inside the unit circle at twice the loop gain, a gain margin of 6 dB and an
out-of-band NTF peak of 6 dB or less) holds in 42 of the 108 cases: in none at 0 fF, in 14 of 36 at
75 fF and in 21 of 36 at 150 fF. Every pole lies inside the circle at 150 fF, at 75 fF in all
cases but ss_cold, 18 dB, Cp 0.7, and at 0 fF in 29 of 36. At tt and ff_hot the least margin is
3.4 to 5.0 dB, always at 0 fF; ss_cold has none. Within the architecture's levers (attempts above)
the 6 dB rule is out of reach at ss_cold, and it stays open on the pending list (loop_stability)
with these figures. The linear table also misses one transistor failure: at ff_hot the 18 dB burst
sits on the rails in 29% of the clocks, where the table finds 4.3 dB of margin. The comparators'
kickback on the quantizer input, which the linear model does not carry, is the likely cause
(design failures below).

SNR
~~~

The SNR at Cp 1.0, -6 dBFS at 200 MHz x 409/16384, over 16384 clocks with Rm's and the TIA's
noise and the comparator offsets, on the calibrated calculation (model):

============================================ ====== ======= ======
Case                                         tt     ss_cold ff_hot
============================================ ====== ======= ======
Rf 100 kohm, 75 fF, comparator offsets       37.1   33.8    37.6
Rf 100 kohm, 75 fF, no comparator offsets    37.5   33.5    37.9
Rf 100 kohm, 150 fF, comparator offsets      37.3   33.7    36.1
============================================ ====== ======= ======

The attempts, each on the calibration of its day: Rf 200 kohm (the first cut, schematic bridge)
gave 40.8 dB at tt and 36.9 dB at ss_cold with a loop that is unstable there at 18 dB; Rf 140 kohm
gave 39.3 and 37.2 dB and is still unstable at ss_cold; 80 fF of extra replica charge (extracted
bridge, Rf 100 kohm) gave 36.1 and 36.8 dB; a DAC span of S0 = 0.36 V gave 37.4, 35.4 and 38.3 dB
at tt, ss_cold and ff_hot. Each moves the figure by about its scatter between seeds (0.7 dB) or
costs the loop's stability. After three recorded attempts the SNR of a loop that is stable at the
trim's residuals stays below the specification's 40 dB: 37.6 dB at best (ff_hot) and 33.8 dB at
ss_cold, the worst corner. At ss_cold the loop sits near its stability edge, whose NTF peak lifts
the noise at the band's upper edge. The snr row belongs to the SystemVerilog model (Loop model
below), which gives 35.7, 35.2 and 35.5 dB at the three corners.

Offsets and comparators
-----------------------

The loop has no DC feedback, so any offset at the quantizer input shifts the code. The VGA now
cancels the TIA's and its own offset while RST is high and holds the correction on 4 pF through the
line (``doc/notes/vga.rst``). The offset bench measures the quantizer input against VCM at 18 dB
just after RST and after a 200 us line, with the bridge and the element in place; the project row
offset_quantizer_input asks every sample within 12 mV.

The comparators were 18 to 22 mV sigma. Their input pairs are now regular-threshold devices of
2 um^2 each, with matched reference filters against the larger kickback
(``doc/notes/quantizer.rst``); the comparator bench (one slice behind the clock gate, 20 samples)
gives the project row comparator_offset.

Crossings
---------

``design/crossings.py`` runs every short bench once at the crossings of the specification's ranges
(extracted bridge, schematic elsewhere, nominal devices): ss at 1.98 V and -20 C, ss at 1.62 V and
85 C, ff at 1.62 V and 85 C, ff at 1.98 V and -20 C, and passives against transistors (ss with
res and cap low at 1.62 V and -20 C, ff with res and cap high at 1.98 V and 85 C).

The figures below are from one run of ``design/crossings.py`` (schematic bias, VGA and quantizer,
extracted bridge, nominal devices), made before the quantizer's input filter went to 1 pF and before
the last shielding of the bridge's PMOS gates. The offset is the offset bench's figure, the
comparator bench's nominal offset at these crossings was 1.8 to 4.2 mV.

================= ================= ========== ========== ======================= ================ ================ =========== ======== =========
Crossing          TIA noise pA/rtHz TIA bw MHz TIA PM deg VGA worst gain error dB VGA bw 18 dB MHz VGA worst PM deg start-up us delay ns offset mV
================= ================= ========== ========== ======================= ================ ================ =========== ======== =========
ss 1.98 V -20 C   0.68              20.5       65.0       0.41                    46.6             68.2             1.00        1.60     2.51     
ss 1.62 V 85 C    0.88              17.0       70.2       0.42                    40.4             64.0             0.95        1.84     -0.43    
ff 1.62 V 85 C    0.71              24.7       74.8       0.42                    62.3             62.5             0.97        1.25     -0.94    
ff 1.98 V -20 C   0.56              33.7       64.5       0.37                    71.0             67.8             1.00        1.02     2.87     
ss, passives low  0.57              26.1       56.5       0.62                    62.6             55.0             0.96        1.92     -1.38    
ff, passives high 0.79              18.7       74.0       0.33                    43.9             74.2             0.98        1.15     4.28     
================= ================= ========== ========== ======================= ================ ================ =========== ======== =========

After Cf's output switches were drawn, the TIA's columns were run again (``design/crossings.py
--benches tia_loop tia_ac tia_noise``, same crossings): noise 0.56 to 0.89 pA/rtHz, bandwidth 16.2
to 32.0 MHz and phase margin 52.3 to 73.4 deg, the least at ss with passives low.

Every figure meets its locked limit at every crossing. Three cases are kept as findings rather
than rows. At ff, 1.62 V, 85 C the TIA's loop gain at 100 kHz is 38.1 dB against 45.3 dB at tt,
after its PMOS cascode gate was moved (35.5 dB before); the transimpedance is still 92 kohm and the
row figures hold. At ss with low passives the VGA's phase margin at 0 dB is 55 deg and the TIA's
56.5 deg, under the 60 deg budget and above the 45 deg limit. The TIA's noise is highest at ss,
1.62 V, 85 C, 0.88 pA/rtHz against 1.0.

Design runs of the first build
------------------------------

These runs were made on the first build and have not been repeated since the bridge was drawn,
Rf halved and the VGA and comparators resized.

Headroom at ss_cold (``make headroom``, schematic, whole modulator at its operating point):
every analog device of the bias, the TIA and the VGA keeps 0.12 V or more of VDS - VDSAT, the
smallest being the TIA's NMOS input pair (0.12 V) and the bias core (0.14 V). The VGA's PMOS
tail runs near triode by design (its note explains why). Switches and logic are listed apart.

DAC settling at ss_cold (``make dac-settling``, schematic, code 0 to 7 through 100 ohm with
100 ps edges, with Cref, the element and the TIA in place):

====== ========== =================
Step   Span (V)   Settling to 1%
====== ========== =================
0 dB   0.280      1.87 ns
6 dB   0.140      2.20 ns
12 dB  0.070      2.46 ns
18 dB  0.035      2.67 ns
====== ========== =================

Balance run (``make balance``, schematic, tt): the whole modulator in trim mode with Rf open, PAT
at 25 MHz, a pre-roll of 14 PAT periods with Cf shorted by TRIM_RESET, then one decision: the
code at the end of the PAT-high half minus the code at the end of the following low half. The
residual Cp - Cc of each code comes from an AC run of the bridge. The intended crossing is
Cf - Cinj (1 - k) / k with k = Cref / (Cref + Cp + 30 fF), the share of the DAC step that
reaches E. Trim drive: 0.14 V span, VGA at 12 dB.

.. list-table::
   :header-rows: 1

   * - Cp
     - Code of zero residual
     - Flip at residual
     - Intended crossing
     - Within one Cc LSB
     - Quantizer LSBs per Cc LSB at the flip
   * - x0.7
     - 18.9
     - 64.9 fF
     - 31 fF
     - yes
     - 4
   * - x1.0
     - 29.0
     - 44.4 fF
     - 23 fF
     - yes
     - 3
   * - x1.3
     - 39.0
     - 47.0 fF
     - 15 fF
     - yes
     - 2

The Cc step is 46.4 fF per code at tt (a unit's 50 fF less what its off switch leaves in
series). Away from the crossing the difference clips at 2 to 4 codes, because the quantizer's
range at 12 dB spans about one Cc LSB and the baseline sits off centre after Cf is released.
At Cp 1.0 and 1.3 the code just above the flip reads zero (at +44 and +47 fF), so a zero must
keep the bit: that side is safe, and a search that cleared the bit there would end one LSB low.
The four-LSB slope that the second review asks for is met at Cp 0.7 only; it stays open with
the trim search. A stronger drive (0.28 V span at 12 dB) clipped the negative side to zero at
Cp 0.7, which is the unsafe reading, and was dropped.

Trim search
-----------

The search now runs in the control logic on the transistors (``doc/notes/trim.rst``; trim bench,
extracted bridge, schematic elsewhere, search at 27 C and 1.8 V). Each attempt at tt:

1. Span 0.14 V, VGA 12 dB, pre-roll 14 PAT periods, trim charge 12 fF, Cp 1.0: code 20, residual
   246.6 fF, 4.0 quantizer LSBs per Cc LSB at the flip (between codes 21 and 22, at about 177 fF of
   residual). Codes 16 and 20 read from a clipped output (+2 and 0). 8.3 minutes of one core.
2. VGA 18 dB and a pre-roll of 4 periods, otherwise as 1: at Cp 0.7 the output sat at code 0 after
   the first release, every difference read zero and the search ended at 63 (no figure); at Cp 1.3
   the element's ringing turned the decisions and left code 38, a residual of -157.6 fF (Cc above
   Cp), with 7 LSBs per Cc LSB. 5.6 to 5.9 minutes of one core.
3. As 1 with 59 fF of trim charge (5.25 um MIM), sized to move the flip down by 150 fF, Cp 1.0:
   code 32 read zero at the rails and was kept, and the flip landed between 33 and 34, at about
   -420 fF: code 32, residual -377.7 fF. Withdrawn before DRC and LVS; the bridge keeps 12 fF.

The sequencer then moved its decision one clock after the last read, registered the level at its
input, and clears a bit whose every read sat at code 0 (``doc/notes/trim.rst``). The next
attempts found the flip first with fixed-code transients (``design/trim_flip.py``: the
sequencer's own timing, four codes per run, one run per Cp, tt, extracted bridge, search at 27 C
and 1.8 V, span 0.14 V, pre-roll 14 PAT periods). The flip is read from the TIA output at the
sequencer's read instants, which the VGA and quantizer cannot clip; about 3.5 minutes of one core
per run.

4. Trim charge 12 fF (as drawn): at Cp 0.7 the TIA difference per period goes from +10 mV at code
   10 (268.9 fF of residual) to -13 mV at code 12 (203.8 fF), a flip near 240 fF; at Cp 1.0 code
   20 (246.6 fF) already reads -7 mV, so the flip lies above 250 fF. At Cp 1.3 the difference
   rises with the code (+39, +79, +107, +106 mV at codes 28, 31, 34, 37), so no flip was found.
5. Trim charge 67 fF (5.6 um, VGA 6 dB) and 113 fF (7.3 um, 12 dB): with 67 fF the flip lies near
   +10 fF at Cp 0.7 (+24 mV at code 14, 65.4 fF; -78 mV at code 16, -87.5 fF) and near -125 fF at
   Cp 1.0 (+4 mV at code 27, -108.9 fF); with 113 fF near -100 fF at Cp 0.7 and about -265 fF at
   Cp 1.0 (extrapolated from +26 mV at -123.4 fF). At Cp 1.3 the difference stayed between +121
   and +202 mV at every code from 229 to -164 fF. One fF of trim charge moves the flip by about
   2.4 fF at Cp 0.7 and 3.1 fF at Cp 1.0 between 67 and 113 fF, and by about 4 and 7 fF between
   12 and 67 fF: the flip falls faster than the charge balance's (1 - k) / k (2.2 and 2.9).
   The same code also read differently at another time after the start: with 12 fF, Cp 1.0, code
   20 read -1 -1 here and 0 0 in the search of attempt 1, where it was tested third.
6. Trim charge 58 fF (5.2 um), interpolated from 4 and 5 to put the flip near +50 fF at Cp 0.7
   and near -60 fF at Cp 1.0; trim bench (search as in attempt 1 with the new rule), tt: code 14,
   74.8 fF at Cp 0.7; code 32, -376.6 fF at Cp 1.0 (code 32 read 3 3 against 3 3, code 33 +2 +2,
   code 34 -2 -2); code 46, -575.8 fF at Cp 1.3. Withdrawn: Cc above Cp at Cp 1.0 would make the
   loop unstable, and the bridge keeps 12 fF.
7. PAT at half the rate (8 clocks per half period, release at phase 12, pre-roll 7 periods, the
   same 0.56 us), trim charge 12 fF, fixed codes: the TIA difference crosses zero near 156 fF at
   Cp 0.7 (-22 and +9 mV at code 13), near 120 fF at Cp 1.0 (-13 and +12 mV at code 23), and still
   reads +45 mV at -59.6 fF at Cp 1.3 (code 36), so the flip there lies below about -100 fF. The
   spread from Cp 0.7 to 1.3 falls from about 700 fF at the 25 MHz PAT (attempt 8) to about
   250 fF or more, still above the 100 fF that the window allows. Not adopted: a search would take
   about 2 us, half again the present CPU time, and the logic bench's probe and the loop model's
   trim assume the 8-clock PAT.
8. The search with the new rule and 12 fF (trim bench, tt): code 10, 268.9 fF at Cp 0.7; code 18,
   340.3 fF at Cp 1.0 (code 20 now reads 0 -1 and is cleared); code 42, -381.6 fF at Cp 1.3
   (flip between codes 43 and 44, near -455 fF). This was the first detector's last drive.

These eight attempts kept the first detector. Its replacement reads settled steps; its own nine
attempts, the flip runs at every corner and Cp and the searches are in ``doc/notes/trim.rst``. In
short, the flip had moved with Cp for three reasons, each found in the extraction or in fixed-code
runs: a full-swing line beside the MSB's floating bottom plate (up to 180 fF with the MSB's state),
select and PAT tracks across the TIA's input spines (a fixed charge per edge, 42 to 61 fF V over the
span), and a trim charge from PAT, which moves the flip by Cinj (1 - k)/k and so with Cp. After the
redraw, a trim capacitor on N in place of the trim charge, twice the bridge current in trim, a
0.56 V span, the VGA's offset capture, a wider Cf reset switch, and Cf's output plate on VCM through
the short with the VGA at 6 dB in trim, the flips lie between -6 and +41 fF over every corner and Cp
(``design/trim_flip.py``, 27 C, 1.8 V), and the nine searches leave 61.8 to 130.9 fF, inside the
locked 0 to 150 fF (trim bench, clean-clone CI of d5d17b8). The element's motional current, which
the TIA lags, still puts 26 to 31 fF into each flip at tt.

Loop model
----------

The real-number SystemVerilog model (``model/``, ``doc/notes/model.rst``) takes every parameter
from block runs at its own corner and sample (``benches/model.py``, bench model): the TIA's
transimpedance and its follower path from AC runs of the extracted bridge at two Cc codes, Cref
from V(E) at two Cp values, the VGA's complex gain at each step, the VGA's offset after RST with the
quantizer clocked, the seven thresholds from a clocked staircase, the DAC delay, and the TIA's
noise from .noise. It finds its Cc code by running the control logic's search on itself.

Its first runs read 32.6 dB at tt and 27.2 dB at ss_cold, where the calibrated calculation gives
37.1 and 33.8 dB, although the calculation run on the model's own transfers came within 0.4 dB of
that. The difference was the DC level at the quantizer input: the loop has no DC feedback, so the
charge that RST leaves on E and the VGA's offset after RST (8.5 mV at 6 dB and 17.4 mV at 18 dB at
tt) hold the mean code near 3.3 to 3.8, which AC runs cannot see. With that offset from a clocked
block run, the model gives 35.7, 35.2 and 35.5 dB (model bench, one run a corner), the burst's
tone within 0.45 to 0.9 dB of the transistors', and transfers to the quantizer input within 15%
of the whole-modulator AC runs from 1 to 20 MHz. The model's loop rails at 18 dB with Cp 0.7 at
ss_cold (14.3% of clocks), where the calculation also finds its least margin; no transistor burst
runs at Cp 0.7.

Control logic
-------------

``gouvel_control`` (``doc/notes/control.rst``) decodes the TGC step and runs the trim search. Its
self-checking bench runs the search on the loop model at five Cp values and checks it against a
reference search on the levels the logic read; the reset test finds no unknown output. Through the
stock OpenROAD flow on sky130hd it routes with no violation and meets 200 MHz with 0.377 ns of
setup slack at the slow corner and 0.190 ns of hold slack at the fast one (5% derate), after the
level was registered at the input and the decision given a clock of its own.

Transistor results
------------------

The signoff run of ``.ci/run`` gives the figures in the datasheet, with the bridge extracted; those
below come from the burst bench in the clean-clone CI of d5d17b8. Each corner's bench runs the trim
search after a power-up (codes 24, 19 and 30 at tt, ss_cold and ff_hot), then six bursts side by
side, and the loop model on the 6 dB burst's stimulus (agreement 0.20, 0.06 and 0.41 dB). The
-6 dBFS bursts read -7.9 to -9.3 dBFS on every step and corner, about 2.3 dB below the input on the
6 dB step, as the model's own burst does (-8.47 dBFS at tt): that is the loop's signal transfer at
5 MHz. No burst sits on the rails but the 18 dB burst at ff_hot (3.67% of clocks), and on the
-6 dBFS bursts the largest other line from 1.7 to 25 MHz is -25.2 dBFS or below. The -30 dBFS
burst reads 3.5, 4.2 and 2.3 dB low, and at ss_cold carries a line of -16.5 dBFS near 8.5 MHz, an
idle pattern of the codes 3 and 4. Power while converting is 1.04 mW at tt.

Small echoes
~~~~~~~~~~~~

The loop has no DC feedback, so after RST the code stands on one level (4 at tt) until the tone,
about 8 mV at the quantizer input on the 6 dB step, carries the input across the centre threshold.
``make small-echo`` (``design/small_echo.py``) runs the -30 dBFS burst at tt with code 24 and a DC
source between the VGA's output and the quantizer's input, one transistor run per offset, and the
same burst on the loop model with every threshold moved (the parameters of the burst bench's model
run at tt in the clean-clone CI of f7cee00, noiseless and over 40 seeds of Rm's and the TIA's noise).
Tone error in dB, or the count of the 40 seeds outside 2 dB:

============================================ ====== ====== ====== ====== ====== ====== ====== ======
Offset at the quantizer input (mV)           -7.5   -5     -2.5   -1     0      +1     +2.5   +5
============================================ ====== ====== ====== ====== ====== ====== ====== ======
Transistors, extracted bridge                frozen -3.74  +1.09  -2.23  -3.50  -0.08  -7.56  -5.33
Transistors, the drawing of 5515e3f                 -2.58  +0.63  -1.36  -1.16  -2.10  -1.92
Model, seeds outside (frozen)                40(40) 40(40) 21(8)  15(1)  10     18     15     27
Model with a servo, seeds outside            9      5      7      4      3      6      6      13
Model with an fs/2 dither, seeds outside     13     14     31     40     40     40     40     40
============================================ ====== ====== ====== ====== ====== ====== ====== ======

At -5, +2.5 and +5 mV the code leaves its level in only 3 to 11 of the window's 120 clocks on
either drawing, so those figures come from a loop that has nearly frozen. The reading is a draw on
a millivolt, well inside the comparators' own offset (sigma 3.9 mV): on both drawings a step of
1 mV takes it across the 2 dB limit, and the earlier drawing's pass at tt was one such draw. An offset inside a quarter LSB, which the plan took to be enough, is therefore
not. The plan names two ways to keep the quantizer moving, and the model tried both; neither is
built. A servo that moves the quantizer input 0.5 mV a clock against the centre comparator's
decision ends the freeze, and the mean reading is then -0.9 to -1.6 dB with 0.8 to 1.0 dB rms over
the seeds. That spread is the in-band noise of this loop in a 0.6 us window (snr is out of reach),
so 3 to 13 of 40 seeds still miss. The plan's example of a dither, the centre threshold moved
12.5 mV up and down on alternate clocks, widens the dead zone instead: the code alternates between
3 and 4 whatever a small tone does, which reads 4.9 to 22 dB low from -1 mV on. The transistor
runs take about 11 CPU-minutes, the model runs about 6.

Design failures
---------------

Feedthrough canceller loaded by the TIA
   A canceller cell between the TIA and the VGA was to take the DAC's feedthrough out of the VGA
   input. The TIA's closed-loop output impedance at 5 to 20 MHz let the injected charge drive the
   TIA output too, so the cancellation failed and the divider cost 3 dB of loop gain. The cell was
   removed (attempt 1 above).

Reference wires counted as DAC
   The first calibration drove VREFP and VREFN with AC. In the drawn bridge the reference wires
   couple to N (about 30 fF from VREFN), and the trim-charge inverter sits on VREFP, so the sweep
   counted paths that a code step never drives. The calibration now drives the DAC outputs by AC
   currents and holds the trim-charge output.

TIA loop not measurable on the drawn core
   Injecting between N and the OTA's inverting input read a negative loop gain on the extracted
   bridge: E couples to N by about 25 fF, so the injected voltage reached the OTA's other input
   around the break. The break now sits at the OTA output (ports OUT and FB), which every path of
   the loop crosses; tia_loop reads 64 deg at tt.

Comparator kickback rang the 18 dB loop
   The comparators' larger input pairs (for 4 mV sigma) kick the quantizer input by 87 to 110 mV
   at every decision, ten times the first cut. With the bridge drawn, the 18 dB burst then sat on
   the rails in a third of the clocks at tt, near a quarter of the clock frequency. The input filter
   went from 0.5 to 1 pF, with each slice's reference filter matched to it: the 18 dB burst at tt is
   clean again, and ff_hot still is not. The heavier load took vga_bandwidth_18db at ss_cold from
   41.5 to 24.6 MHz, so that row is open again.

DAC too slow in the drawn core
   The delay bench on the extracted bridge gave 1.83 ns at tt and no settled step within 4.5 ns at
   ss_cold. Each select line carries about 55 fF of wiring, the DB buffers were sized for 10 fF,
   and the DAC NMOS, whose body moved to VSS, lost overdrive. The select gates, DB buffers and DAC
   NMOS are now three to four times wider: 1.31, 1.91 and 1.07 ns.

Select lines beside the TIA's feedback wire
   On the extracted bridge the 18 dB burst at ff_hot oscillated near a third of the clock (10% of
   clocks at the rails). A select line and a DB line ran beside FB (3.9 and 1.6 fF), so every code
   change kicked the TIA output. The layout script now keeps a free track and spine column beside
   E, FB and the two coupled PMOS gates. The largest coupling from a select or DB line is now
   2.7 fF into E (about 1.1 mV at E for a full swing), 0.9 fF into FB and 0.5 fF into N. The first
   version of this shielding moved a select line next to a PMOS gate (3.2 fF), which is why the
   gates are shielded too. The shielding alone did not cure the ff_hot burst.

TIA output cascode in triode at ff, 1.62 V, 85 C
   The PMOS cascode gate sat 0.9 V below VDD, which left the output cascode in triode at that
   crossing (loop gain 35.5 dB at 100 kHz against 45 elsewhere). Its diode is now three times wider
   and the gate sits about 0.8 V below VDD: 38.1 dB at that crossing, 45.3 dB at tt.

PMOS gates pulled to VDD
   The TIA's AC-coupled PMOS gates sat at VDD in the first operating point, with the stage
   unbalanced. The pseudo-resistors had their n-well on VDD, so the junction leakage of their
   drains outweighed the teraohm channel. The n-well of each pseudo-resistor now sits on its own
   middle node, and the gates settle at the replica level.

Operating point found by a transient
   tia_loop first gave 120 degrees of phase margin where a hand run gave 86. Under signoff's
   start-up file ngspice failed the DC operating point of the TIA fixture (E held by 1 Gohm) and
   fell back to a transient one, which left the pseudo-resistor gates where a short transient put
   them. The fixture now gives Newton a ``.nodeset`` on the TIA output, and every post script and
   the burst command refuse a run whose log shows a transient operating point.

Trim detector swamped by the element and by drift
   With Cf released by RST, the first balance run read a difference of zero at every code. The
   release of RST restarts the element's ringing (Q 5, 0.27 us), whose current integrates on
   50 fF, and the charge amplifier drifts out of the quantizer's range at 12 dB. The bridge now
   has TRIM_RESET, which shorts Cf alone, so E floats and PAT keeps running; the run holds Cf
   shorted through a pre-roll of 14 PAT periods and releases it at a fixed PAT phase.

Burst unstable at ss_cold with a fixed Cc code
   The first burst bench held Cc at code 29 at every corner. At ss_cold, with the MIM 16% high,
   that code puts Cc 232 fF above Cp, the residual feeds the positive path, and a -40 dBFS input
   grew into a full-scale oscillation near 11 MHz (tone -12.5 dBFS). Faster TIA feedback (Cf 35 fF)
   and a smaller span (0.12 V) did not help, which pointed at the residual. At ff_hot the same code
   leaves 228 fF, above the 150 fF limit. The bench now measures the residual at its own corner
   and takes the code nearest its target (now 100 fF, see the loop at the corners), as the trim search will.

Bias start-up hidden by the bench, VGA and quantizer faults
   The failures met inside the bias, VGA and quantizer are kept in their notes: the start-up
   hidden by ``uic`` with ``.nodeset`` values and by the supply ramp charging the gate line
   (bias), the tap and loop-gain corrections of the gain string (VGA), and the kickback and
   latch-loading offsets of the comparators (quantizer).

AC-coupled gates left off their bias by a power-up
   Every bench started from a DC operating point, and the VGA's ``.nodeset`` put its PMOS gates at
   their bias, so no bench saw the macro after a power-up. Powered from 0 V in 10 ns, the supply
   ramp and the rising TIA output carried the VGA's gates about 0.9 V above VGP and the TIA's
   0.3 V below vbp, where the pseudo-resistors pass only leakage; the gates came back after about
   2 s at tt and 6 s at ss_cold. Until then the VGA output sat on a rail: a -6 dBFS burst after
   300 ns of RST read -14.6 dBFS with 72% of clocks at the rails, and a search found code 55
   against 24 from the operating point. RST now ties each gate to its bias through a minimum
   switch whose body sits on that bias; with the TIA's switch body on VDD, the drain junction held
   the gates near VDD and the bridge's bandwidth fell to 0.14 MHz at ss_cold. The burst bench now
   powers the macro from 0 V before its search and before one of its bursts (rows powerup_*),
   and the datasheet asks for 3 us of RST after power-up. On the earlier circuits that bench's
   search ends with every read at code 0 and its burst sits on the rails in every clock.

Trim reads clipped at code 7
   The trim bench drove the control pins from ideal bridges at 1.8 V. With each pin behind a
   sky130hd buf_2, or with the search at 1.98 V, the search at Cp 1.3 kept one Cc LSB too many and
   left Cc above Cp (-17.2 fF held at tt, -20.6 fF at ff_hot). Cf, shorted alone, restarted the TIA
   at E's level at the release, 60 to 110 mV from VCM, which the VGA's offset correction cannot take
   up; at 18 dB both reads sat at code 7 near the flip, and the decision fell where the high read
   left code 7, a level that moved with the supply and the pins' edges. Cf's output plate now sits
   on VCM through the short and the VGA runs at 6 dB in trim, so the reads follow the TIA's
   difference (``doc/notes/trim.rst``, attempts 10 to 13; bench trim_cells).
