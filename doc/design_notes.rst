Design notes
============

These notes keep the reasoning behind the first transistor build of Gouvel, the design runs that
back it, and every design failure met on the way with its cause and fix. Each figure names the
run that made it and says whether it comes from the model (``design/loop_scaling.py``) or the
schematic. Nothing has been drawn or extracted yet. The blocks have notes of their own in
``doc/notes/``.

Loop scaling
------------

Before sizing, the loop was written as its equations in ``design/loop_scaling.py``: the
Butterworth-Van Dyke element, node E between DAC steps, Rf and Cf carrying the motional current
and the bridge residual, a pole for the OTA, a one-pole VGA, the 3-bit quantizer and a DAC that
steps after a fixed loop delay. Rm's thermal noise and the TIA's input noise current
(0.5 pA/rtHz) are included; the corners scale Rf, the MIM capacitors, the TIA and VGA speed, the
delay and the temperature. The SNR is taken over 16384 clocks with a Blackman window, once with an
exact 5 MHz tone and once with 200 MHz x 409/16384 = 4.993 MHz, which is no simple fraction of the
clock (a 5 MHz tone repeats every 40 clocks and hides its quantization error under the tone).

The chosen scaling is:

========================= ============ ==================================================
Quantity                  Value        Reason
========================= ============ ==================================================
Cref                      0.7 pF       1.4 pF puts the positive feedthrough at 0.41 to 0.46
                                       per LSB at 0.7 Cp, above the 0.4 bound
S0 (DAC span at 0 dB)     0.28 V       loop gain against the feedthrough bound; 0.32 V and
                                       up lose stability at 18 dB and ss_cold (below)
Rf                        200 kohm     100 kohm costs 9 to 11 dB of SNR at tt in the model
Cf                        50 fF        Rf Cf pole near 16 MHz, filtering the TIA noise
VCM                       1.0 V        centre of the ladder, stack budget at ss_cold
VGA gain-bandwidth        400 MHz      18 dB setting stays stable at ss_cold (below)
========================= ============ ==================================================

Model results at the 6 dB setting, -6 dBFS (``make loop``):

============ ============ ==================== ======================= =======================
Corner       Feedthrough  Burst tone (dBFS)    SNR, 5 MHz tone (dB)    SNR, 4.993 MHz (dB)
             at 0.7 Cp
============ ============ ==================== ======================= =======================
tt           0.30         -7.67                39.0                    39.9
ss_cold      0.33         -7.46                39.9                    42.0
ff_hot       0.27         -8.12                38.7                    38.9
============ ============ ==================== ======================= =======================

With every noise source removed but
quantization the SNR at tt is 41.0 dB, against 39.9 dB with all of them, so the loop's shaping,
not thermal noise, sets the SNR. The in-band loop gain is
capped by the positive feedthrough bound, and the margin on the 40 dB row is thin, as the review
expected: the model gives 38.8 to 40.6 dB over the three corners and Cp 0.7, 1.0, 1.3 at the
6 dB setting with the 4.993 MHz tone. The snr row itself belongs to the SystemVerilog model, which is not built yet.

At all four settings, three corners and Cp 0.7, 1.0 and 1.3 the loop stays out of the rails with
S0 = 0.28 V and a 400 MHz VGA. With a 200 MHz VGA (25 MHz at 18 dB) and S0 = 0.32 V the code sits
at the rails in 27 to 55% of the clocks at 18 dB and ss_cold, and in 33% at 12 dB and 0.7 Cp. A
300 MHz VGA still overloads at 18 dB, ss_cold and 0.7 Cp (24% of the clocks at S0 = 0.28 V). The
project therefore adds the row vga_bandwidth_18db, 35 MHz or more at every corner.

Design runs
-----------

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

Transistor results
------------------

One ``signoff run signoff/gouvel.toml`` gives the schematic figures in the README's table. The
burst runs from reset with a 5 MHz tone at -6 dBFS on the 6 dB setting and reads -7.73 dBFS at
tt, using codes 2 to 5, against -7.67 dBFS from the loop calculation. Power while converting is
0.79 mW at tt from the supply and all four references (0.49 mW at ss_cold, 1.29 mW at ff_hot).
The burst takes about 3 CPU-minutes at tt. ``doc/burst_tt.png`` shows the code and its spectrum
(``make burst``).

The burst bench sets Cc from the bridge residual measured at its own corner, nearest 75 fF:
codes 27, 23 and 33 at tt, ss_cold and ff_hot, with residuals of 89, 91 and 67 fF. This stands
in for the trim search, which is not built yet.

Design failures
---------------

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
   and takes the code nearest 75 fF, as the trim search will.

Bias start-up hidden by the bench, VGA and quantizer faults
   The failures met inside the bias, VGA and quantizer are kept in their notes: the start-up
   hidden by ``uic`` with ``.nodeset`` values and by the supply ramp charging the gate line
   (bias), the tap and loop-gain corrections of the gain string (VGA), and the kickback and
   latch-loading offsets of the comparators (quantizer).
