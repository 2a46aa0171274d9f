Gouvel receive macro datasheet
==============================

Gouvel converts the echo current of one PZT element of a 3D ultrasound probe into a 3-bit code at
200 MHz. It is a continuous-time band-pass delta-sigma ADC in SKY130 whose only loop filter is the
element's own motional resonance near 5 MHz. The DAC feeds back to the element's electrode E
through Cref, and a replica arm of Cref and a trimmed capacitor Cc on the TIA's inverting input N
cancels the element's parallel capacitance Cp, so that the TIA senses the motional current alone.
A VGA scales the TIA output into a flash quantizer of seven StrongARM comparators, whose
thermometer code drives the DAC directly. Time-gain control (TGC) lowers the DAC span and raises
the VGA gain in equal 6 dB steps, so the input full scale falls by 6 dB a step while the loop gain
holds. A trim search in the control logic sets Cc just below Cp.

The analog blocks are hand-written SPICE on the kit's devices; the bridge core (TIA, Rf, Cf,
switches, both Cref arms, the Cc array and the DAC) is drawn and every figure that involves it is
taken on its extraction. The control logic is synthesisable SystemVerilog, routed through the
kit's stock OpenROAD flow on sky130hd.

Block diagram
-------------

::

      VREFP VREFN                                           VQP  VQN
         |   |                                               |    |
      +--v---v--+   DB<6:0>                                +-v----v------------+
   +->|   DAC   |<-----------------------------------------| quantizer         |<-- CLK
   |  | 7 inv.  |<-- TRIM, PAT                             | 7 StrongARM + SR  |--> D<6:0> --+
   |  +-+-----+-+                                          | ladder, VCM tap   |             |
   |    |Cref |Cref (replica)          Rf || Cf            +--^-------------+--+             |
   |  E +     + N --------------+---/\/\/\---+                |             | VCM            |
   |  ELEC    +--[Cc array]     +-(-)  TIA   +-----> VGA -----+             |                |
   |  element     CC<5:0>         (+)        OTA   0..18 dB <---------------+                |
   +--+                                            G<3:0>                                    |
                                                     ^                                       |
      control logic: TGC decode, trim sequencer --> G<3:0>, TRIM, PAT, TRIM_RESET, TRIM_ZERO, CC<5:0>

Ports
-----

Analog macro ``gouvel`` (``circuits/gouvel.spice``):

============== ========= =====================================================================
Port           Kind      Use
============== ========= =====================================================================
VDD, VSS       supply    1.62 to 1.98 V
ELEC           analog    element electrode (node E)
CLK            input     200 MHz sampling clock
RST            input     E to VCM, TIA and VGA at unity gain, VGA offset stored, AC-coupled gates
                         to their bias, quantizer at code 4
G0 to G3       input     one-hot VGA setting: 0, 6, 12, 18 dB
CC0 to CC5     input     Cc code, binary, 50 fF a step
TRIM, PAT      input     trim mode: Rf opened, every DAC inverter driven by PAT, trim capacitor on
                         N grounded, twice the bridge current
TRIM_RESET     input     Cf shorted, its output plate on VCM; E left floating
TRIM_ZERO      input     the VGA's offset correction takes the TIA's level (trim)
VREFP, VREFN   reference DAC levels, S0 / 2^k apart about 0.8 V on TGC step k (S0 = 0.28 V)
VQP, VQN       reference quantizer ladder ends, 1.2 and 0.8 V
D0 to D6       output    thermometer code, Dk high when the quantizer input is above tap k
============== ========= =====================================================================

Control logic ``gouvel_control`` (``rtl/``):

============== ========= =====================================================================
Port           Direction Use
============== ========= =====================================================================
clock          input     the 200 MHz sampling clock
reset_n        input     asynchronous reset, active low: G0 selected, code 0, no search
tgc_step       input     TGC step 0 to 3, taken at each clock
trim_start     input     a rising edge starts a search
thermometer    input     D0 to D6
gain           output    G0 to G3, registered; the trim step while a search runs
trim           output    TRIM, high for the whole search
trim_reset     output    TRIM_RESET
trim_zero      output    TRIM_ZERO: through each short of Cf and one PAT period after it
pattern        output    PAT, 8 clocks a period during the search
cc_code        output    CC0 to CC5
trim_done      output    high from the end of a search until the next start
============== ========= =====================================================================

Operating conditions
--------------------

================================ =========================================================
Item                             Value
================================ =========================================================
Supply                           1.62 to 1.98 V
Temperature                      -20 to 85 C
Clock                            200 MHz, from a 50 ohm source with 100 ps edges
Element                          Butterworth-Van Dyke: Rm 8.2 kohm, Lm 1.305 mH, Cm 0.776 pF,
                                 Cp 1.53 pF (0.7 to 1.3 times), series resonance 5 MHz, Q 5
Band                             3.125 to 6.875 MHz
DAC references on TGC step k     VREFP and VREFN at 0.8 V plus and minus 0.14 V / 2^k
Quantizer references             VQP 1.2 V, VQN 0.8 V, each through 10 ohm or less
Full scale (0 dBFS)              source amplitude (VREFP - VREFN) / 2 x Cref / (Cref + Cp),
                                 44 mV on the 0 dB step with the nominal element
================================ =========================================================

Using the macro
---------------

Power-up. RST must be high from the time the supply and references are within their ranges for
at least 3 us, with the clock running, before the first trim search or line. In that time the bias
block starts, RST ties the AC-coupled PMOS gates of the TIA and the VGA to their bias levels,
which their pseudo-resistors alone would reach only after seconds, and the VGA stores its offset.
After a 10 ns supply ramp the VGA output comes within 2 mV of its settled level 1.15 us after the
ramp at tt, 2.21 us at ss_cold and 0.88 us at ff_hot, 2.21 us after a 1 us ramp at ss_cold,
and 2.02 us at most over the six crossings of supply, temperature and passives
(``make power-up`` and ``design/power_up.py`` on the crossings, extracted bridge). The burst
bench checks the wait at each corner's process with two power-ups, in which every source rises
from 0 V in 10 ns with no initial condition and RST is held for 3 us: one at 27 C and 1.8 V before
its trim search, and one at the corner's supply and temperature before a -6 dBFS burst on the
6 dB step (rows powerup_trim, powerup_burst, powerup_burst_rails and powerup_burst_line below).

Trim. After the power-up wait, with RST still high, the host applies the trim span (VREFP and VREFN 0.56 V apart
about 0.8 V, twice the 0 dB step's span) and raises trim_start. RST must fall half a clock before
the clock edge on which the logic raises TRIM (the first edge after trim_start), while the quantizer
still holds code 4, so that E floats with the DAC at its mid code. The logic raises TRIM,
TRIM_RESET and TRIM_ZERO, selects the 6 dB step of the VGA and starts PAT with a first high half of
two clocks, which starts the element's motional current at its own phase. After a pre-roll of 4
PAT periods the logic tries each Cc bit from the MSB: it releases Cf, whose output plate returns
from VCM to FB, at the end of a low half, lets one PAT period settle while the VGA's offset
correction takes the TIA's level, reads the code at the end of each half period for two periods,
and keeps the bit unless the low half reads higher
than the high half, or every read sat at code 0. It then backs off one LSB, so that Cc stays below
Cp, lowers TRIM and raises trim_done. The search takes 240 clocks (1.2 us), and the code is held
until the next search. The code is meant to be found once at 27 C and held over supply and
temperature. In trim the bridge draws twice its current. A new line starts with RST as below,
which also restores the VGA's correction for the line.

The search leaves Cp - Cc between 61.8 and 130.9 fF at every corner and Cp scale of 0.7, 1.0 and
1.3 (trim bench, extracted bridge; results below), inside the 0 to 150 fF for which the loop is
specified, and between 45.4 and 132.8 fF when the code is held at the ends of the supply and
temperature range. With each control pin driven by a sky130_fd_sc_hd__buf_2, as a routed sky130hd
logic block drives it, and the search run at 27 C and 1.62, 1.8 or 1.98 V, the held residual lies
between 30.7 and 135.7 fF (bench trim_cells). Cp - Cc is read from an AC run at 1 MHz without the motional arm: E is driven from
VREFP through every DAC output, and the TIA output is taken against the TIA's own transimpedance
from N. The element's motional current, which the TIA lags in trim, puts 26 to 31 fF into the
detector's flip at tt with this element (Lm 1.305 mH); the lag depends on the element's motional
inductance. Every burst figure below uses the code of its bench's own search after a power-up at
its corner.

TGC. The host sets tgc_step and the DAC references of the step together: step k selects G(k)
(gain 2^k) and a DAC span of 0.28 V / 2^k. RST is raised for 150 ns before each line, which
stores the VGA's offset with E at VCM and sets the quantizer to code 4; the correction is held
through the line.

Results
-------

Every row of the specification and of the project, from the ``signoff run`` of each
configuration that ``.ci/run`` made on a clean clone of revision d5d17b8. The bridge is extracted
(capacitance only) wherever it takes part; the bias, VGA
and quantizer are schematics with estimated wire loads. Model figures come from the
SystemVerilog loop model, whose parameters are taken at the same corner from block runs on the
same netlists, and whose noise is an estimate from .noise. Where a row has several values at a
corner (Cp scales or mismatch samples) the one nearest its limit is shown. The TIA's noise is
referred to a current into the TIA's inverting input N, with the element (Rm noiseless) and Cref
at E.

.. include:: datasheet_results.rst

The SNR rows (40 dB) are out of reach in this architecture, as the specification's lock records:
the element's one resonance of Q 5 is the only loop filter, so the in-band noise transfer averages
only -5 to -9 dB, no loop gain that passes the stability rule gives more than about 40 dB without
noise, and thermal noise sits near 45 dB. The figures are 37.0 dB at ff_hot, 34.8 dB at tt and 33.8 dB
at ss_cold (model).

Curves
------

.. figure:: burst_tt.png

   Output code and spectrum of the -6 dBFS burst at 6 dB, tt, transistors with the bridge
   extracted, Cc from the bench's own search after a power-up (burst bench of the clean-clone CI run;
   ``make burst`` makes the same).

.. figure:: datasheet_spectrum.png

   Output spectrum of the loop model at tt, 16384 clocks at -6 dBFS, 6 dB setting
   (``design/datasheet_curves.py``).

.. figure:: datasheet_snr.png

   In-band SNR of the loop model against input level on each TGC step, tt
   (``design/datasheet_curves.py``, 8192 clocks a point).

The SNR does not fall steadily with the input level. Below about -20 dBFS on each step the loop
falls into idle patterns, and on the 0 dB step the code stands still below -30 dBFS: the loop has
no DC feedback, so the charge left on E at the end of RST and the VGA's offset hold the quantizer
input on one side of a threshold. The -30 dBFS burst on transistors shows the same behaviour
(row burst_small): at tt its reading moves from 7.6 dB low to 1.1 dB high for offsets of -5 to
+5 mV at the quantizer input, about the comparators' own spread (sigma 3.9 mV), and from -7.5 mV
the code does not move (``make small-echo``, transistors).

.. figure:: datasheet_residual.png

   Cp - Cc left by the trim search at each corner and Cp (``design/plot_residual.py`` from the
   trim bench's values).

.. figure:: bridge_layout.png

   The drawn bridge core (``make layout-picture``).
