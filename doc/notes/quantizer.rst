Quantizer
=========

Design
------

The quantizer is a 3-bit flash converter. An eight-segment res_high_po ladder runs from VQP to VQN
(500 ohm a segment, 100 uA at the nominal 0.4 V span), and its centre tap is the VCM output,
decoupled by about 3 pF of MIM capacitance. Comparator k (k = 0 to 6) compares IN with ladder tap k at
VQN + (k + 1)(VQP - VQN)/8, so 0.85 to 1.15 V nominal, with comparator 3 at VCM.

The block is built from seven slices, one for each tap. A slice holds a reference kickback filter,
a StrongARM comparator and its latch. The comparator's input pair is regular-vt nfet_01v8, 4 um
by 0.5 um, because offset sets its area: the kit's threshold mismatch is 3.36 mV um for that
device against 5.46 mV um for the lvt one, so 2 um^2 per device gives 3.4 mV for the pair, where
lvt would need 5.2 um^2. The cross-coupled nfets are 2 um wide for the same reason. The comparator
evaluates while the clock is high and resets while it is low. An inverter on each comparator
output feeds a ratioed SR latch (nfet set and reset devices against two cross-coupled inverters),
which holds the code through the reset phase, and a buffer drives each D and DB pin. The DB
buffers are 2 and 4 um wide, because in the drawn bridge each DB line, its select gate and the
select line behind it carry about 100 fF. The clock
gate (a NAND of CLK and the inverse of RST, then a driver) keeps every comparator in reset while
RST is high, and RST presets latches 0 to 3 and clears latches 4 to 6, so the block starts a
transient at code 4.

Each evaluation pulls about 6 fC from each comparator input, and IN collects this charge from all
seven comparators on 0.5 pF behind the VGA's output resistance of about 1 kohm. A kick that
differs between IN and a comparator's reference input, in depth or in duration, shifts that
threshold. Each slice therefore reaches its tap through 6.2 kohm of res_high_po into 74 fF of MIM
capacitance: one seventh of IN's capacitance behind seven times its resistance, so both inputs
dip alike and recover alike through the decision.

Ports
-----

=========== ========= ===================================================================
Port        Direction Use
=========== ========= ===================================================================
VDD, VSS    supply    1.62 to 1.98 V
CLK         input     200 MHz clock; comparators evaluate on the rising edge
IN          input     VGA output, 0.8 to 1.2 V; presents about 0.6 pF and kicks by up to 110 mV
VQP, VQN    input     ladder ends, 1.2 V and 0.8 V nominal; the ladder draws 100 uA
VCM         output    centre tap, 1.0 V nominal, 1 kohm Thevenin resistance, 3 pF to VSS
D0 to D6    output    thermometer code, Dk high when IN is above tap k; 10 fF load each
DB0 to DB6  output    complements of D0 to D6, to the DAC selects; about 100 fF each
RST         input     high forces code 4 (D0 to D3 high) and holds the comparators in reset
=========== ========= ===================================================================

Subcircuit port order::

    quantizer VDD VSS CLK IN VQP VQN VCM D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6 RST

Design run
----------

``design/runs/quantizer_check.sp`` feeds the block from a bench: CLK through 100 ohm with 100 ps
edges, IN through 1 kohm, VQP and VQN through 50 ohm, and 10 fF on every output. IN ramps from 0.75
to 1.25 V at 1 mV per clock, then steps between 0.825 and 1.175 V at every falling clock edge for
13 cycles. A DC sweep of a test current into VCM gives its Thevenin resistance. The script
``design/runs/quantizer_check.py`` writes one copy of the deck for each corner (with the kit's
passive corner swapped in for ss_cold and ff_hot), runs ngspice, and prints the figures through
``benches/measure/quantizer.py``::

    cd design/runs
    python3 quantizer_check.py tt ss_cold ff_hot
    python3 quantizer_check.py ss_cold --shift -0.1    # ladder and input 0.1 V lower

The threshold is the source voltage halfway between the last low and the first high decision of
the ramp, and the offset is that threshold minus the average of the comparator's reference input
(the tap behind its filter). The delay runs from CLK at
half supply to the last output that changes crossing 90% (rising) or 10% (falling) of the supply.
On the ramp the deciding comparator sees less than 1 mV of overdrive, so that delay includes a
near-metastable decision. The VDD power is given while the code is quiet (ramp) and while all 14
outputs toggle every cycle (steps). The ladder power is what VQP and VQN deliver into the block.

Input filter
------------

The input filter on IN is 1 pF, and each slice's reference filter 148 fF behind 6.2 kohm, twice
the first values. With 0.5 pF the comparators' kick (87 to 110 mV at every decision) rang the
whole modulator's loop at 18 dB on the extracted bridge (a third of the clocks at the rails at tt);
with 1 pF the 18 dB burst at tt is clean. The comparator bench's nominal offset is 0.6 to 1.0 mV
with the new filter.

The comparator bench (``benches/comparator.py``) puts one slice (reference filter, comparator and
latch) where slice 3 sits, behind the real clock gate, with IN fed as one seventh of the block's IN
node (143 fF behind 7 kohm) and VCM through 1 kohm and 3 pF. IN ramps slowly across the tap; the
offset is the ramp's value halfway between the last low and the first high decision, minus the
average of the reference input, and a slice that does not trip inside the ramp gives no value.

Results
-------

All figures are from the schematic, with no mismatch, from ``make quantizer-check`` on the
current block (1 pF input filter, matched reference filters, 2/4 um DB buffers).

======================================== ======== ======== ======== ==========
Figure (design run quantizer_check)      tt       ss_cold  ff_hot   Target
======================================== ======== ======== ======== ==========
Worst threshold offset from tap (mV)     4.7      4.3      3.8      5
Offsets, taps 0 to 6 (mV)                0.3 to   -0.3 to  -0.1 to
                                         4.7      4.3      3.8
Delay, full-scale steps (ns)             1.15     1.87     0.90     1.2 at tt
Delay, ramp, under 1 mV overdrive (ns)   1.21     2.34     1.08
Kickback on IN, peak (mV)                46       35       59
Kickback on reference inputs, peak (mV)  40       30       53
Kickback on VCM, peak (mV)               3.7      3.0      4.7
VCM Thevenin resistance (ohm)            1024     1137     907      1500
VDD power, quiet (uW)                    164      133      208
VDD power, all outputs toggling (uW)     274      217      380
Ladder power (uW)                        38       34       43
Total, toggling plus ladder (uW)         313      251      422      300
Code under RST                           4        4        4        4
======================================== ======== ======== ======== ==========

The offsets rise from the lowest tap to the highest. When comparator k decides, the comparators
below it have already resolved IN as high and those above it as low, and a comparator that has
resolved pulls a different charge from each input. IN's share of the kick therefore grows with k
while the reference input's does not.

Benches
-------

``benches/comparator.py`` (bench comparator) simulates one slice, the one on VCM, with the clock
gate, for each mismatch sample. The clock gate drives 39 fF besides the slice (the wire and six
more comparators). IN is one seventh of the block's IN node: 73 fF behind 7 kohm, which one
comparator's kick moves as far and as long as seven kicks move the block's node. VCM is held
through 1 kohm and 3 pF, like the ladder's centre tap. IN ramps from 45 mV below to 45 mV above
the tap at 0.4 mV per clock, and the bench prints offset_mv, the threshold minus the average of
the reference input. A comparator that does not trip inside the ramp exits with an error and no
value. The project rows comparator_offset (sigma of 20 samples, at most 5 mV) and
comparator_offset_mean (their mean, a stretch row within 2.5 mV) read it.

``benches/delay.py`` (bench delay) runs gouvel_bias, gouvel_bridge and gouvel_quantizer together
with the element on E, the DAC on the 6 dB references (VREFP 0.87 V, VREFN 0.73 V), Rf closed and
RST low. IN steps through 1 kohm between 0.75 and 1.25 V at falling clock edges, so the code goes
from 0 to 7 and back. The delay runs from CLK at half supply to E at half of its step, the levels
being E's averages over 0.5 ns before the edge and from 3 to 4.5 ns after it. The bench prints
the delay, the 10-90% time and the step for the rising and the falling code step, and the larger
delay as delay_ns. The step of E is span x Cref / (Cref + Cp + parasitics): Lm holds the motional
arm still during the edge, so Cm takes no part.

============================================ ======== ======== ======== =======
Figure (bench, schematic)                    tt       ss_cold  ff_hot   Limit
============================================ ======== ======== ======== =======
Offset sigma, 20 samples (comparator) (mV)   3.95     3.97     3.85     5
Offset mean, 20 samples (comparator) (mV)    2.28     1.48     4.10
Offset range, 20 samples (mV)                -5.0 to  -5.8 to  -3.0 to
                                             9.8      9.4      11.8
Delay, rising code step (delay) (ns)         1.05     1.46     0.87
Delay, falling code step (delay) (ns)        1.11     1.86     0.85
delay_ns, the larger (delay) (ns)            1.11     1.86     0.87
E 10-90%, rising / falling (delay) (ns)      0.72 /   1.03 /   0.58 /
                                             0.47     0.91     0.34
E step, rising (delay) (mV)                  43.2     47.8     38.6
============================================ ======== ======== ======== =======

The mismatch of each device was also run alone at tt (a 20 mV gate source on one device at a
time in the comparator bench). The input pair moves the offset one for one (2.4 mV a device), the
cross-coupled nfets by 0.08 to 0.10 mV per mV (0.5 to 0.6 mV each), the cross-coupled pfets by at
most 0.02 (0.3 mV), and the tail and reset devices by less than the bench resolves (0.02). The sum
is 3.5 mV. With the first cut's devices the same run gave 21.8 mV, 15.4 mV from each lvt input
device.

Design failures met
-------------------

============================================= ============================================= ==============================================
Failure                                       Cause                                         Fix
============================================= ============================================= ==============================================
Thresholds 56 to 104 mV above the taps at tt, Each evaluation kicked IN by about 140 mV       Input pair cut to 0.84 um and tail to the
the upper two comparators never tripped       (seven gates behind 1 kohm) and the taps by   minimum width; 0.5 pF on IN, 80 fF on each
                                              only 25 mV                                    tap, REF3 fed from VCM through 0.9 kohm
Offset of +15 mV with ideal input sources     The NAND SR latch loaded OUTN and OUTP        An inverter on each comparator output, so both
                                              differently depending on its stored state,    sides see the same load
                                              a hysteresis toward the last decision
Outputs settled 1.21 ns after the clock at    A NOR latch with three pfets in series        Ratioed latch with nfet set and reset devices,
tt on the ramp                                delayed the second output by about 150 ps     and a stronger clock gate (90 ps to CLKE)
Offset sigma 22 mV over 20 samples at tt,     lvt input devices of 0.126 um^2, 15.4 mV of   Regular-vt input pair of 2 um^2 a device,
two samples beyond 45 mV                      threshold mismatch each                       cross-coupled nfets 2 um wide
After that resize, thresholds 17 mV above the The larger pair kicks 6 fC; IN held its dip   Each slice's reference behind 6.2 kohm and
tap in the comparator bench                   for 0.5 ns (1 kohm, 0.5 pF) while the tap     74 fF, the time constant and depth of IN's
                                              (0.9 kohm, 80 fF) recovered in 75 ps          share; the offset fell to 2.6 mV
============================================= ============================================= ==============================================

Open items
----------

- The systematic offsets still rise with the tap, to 4.7 mV at tt, within the 5 mV held
  (quantizer_check). They come from the other comparators' decisions, which change IN's kick; the
  1 pF input filter halved that kick.
- The kickback match assumes the VGA's output resistance is near 1 kohm up to a few GHz, and the
  tap filters' res_high_po moves with the resistor corner while the VGA does not: the mean offset
  of the comparator bench is 1.5 mV at ss_cold and 4.1 mV at ff_hot.
- IN dips by 46 mV at tt and 59 mV at ff_hot at every evaluation. The VGA's stability bench must
  carry this load.
- With every output toggling every cycle the block takes 313 uW at tt and 422 uW at ff_hot, over
  the 300 uW share. A converting loop toggles far fewer outputs; the quiet figures with the ladder
  are 202 and 251 uW.
- At ss_cold the full-scale steps settle in 1.87 ns, and E reaches half of its falling step 1.86 ns
  after the clock edge (bench delay), which leaves 0.64 ns of the half period.
