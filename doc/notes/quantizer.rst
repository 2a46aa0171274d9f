Quantizer
=========

Design
------

The quantizer is a 3-bit flash converter. An eight-segment res_high_po ladder runs from VQP to VQN
(500 ohm a segment, 100 uA at the nominal 0.4 V span), and its centre tap is the VCM output,
decoupled by about 3 pF of MIM capacitance. Comparator k (k = 0 to 6) compares IN with tap REFk at
VQN + (k + 1)(VQP - VQN)/8, so 0.85 to 1.15 V nominal, with comparator 3 at VCM.

Each comparator is a StrongARM latch with an lvt input pair, so it still works with a 0.8 V input
common mode at ss and -20 C. It evaluates while the clock is high and resets while it is low. An
inverter on each comparator output feeds a ratioed SR latch (nfet set and reset devices against two
cross-coupled inverters), which holds the code through the reset phase, and a buffer drives each D
and DB pin. The clock gate (a NAND of CLK and the inverse of RST, then a driver) keeps every
comparator in reset while RST is high, and RST presets latches 0 to 3 and clears latches 4 to 6, so
the block starts a transient at code 4.

The comparators draw about 1 fC from each input at every evaluation, and IN collects this charge
from all seven. A kick that differs between IN and a tap shifts that threshold. We therefore load
IN with 0.5 pF and every tap with 80 fF, and feed comparator 3 from VCM through 0.9 kohm, so that
its reference behaves like the other taps rather than like the stiff VCM node.

Ports
-----

=========== ========= ===================================================================
Port        Direction Use
=========== ========= ===================================================================
VDD, VSS    supply    1.62 to 1.98 V
CLK         input     200 MHz clock; comparators evaluate on the rising edge
IN          input     VGA output, 0.8 to 1.2 V; presents about 0.5 pF
VQP, VQN    input     ladder ends, 1.2 V and 0.8 V nominal; the ladder draws 100 uA
VCM         output    centre tap, 1.0 V nominal, 1 kohm Thevenin resistance, 3 pF to VSS
D0 to D6    output    thermometer code, Dk high when IN is above tap k; 10 fF load each
DB0 to DB6  output    complements of D0 to D6; 10 fF load each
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
the ramp, and the offset is that threshold minus the tap's own voltage. The delay runs from CLK at
half supply to the last output that changes crossing 90% (rising) or 10% (falling) of the supply.
On the ramp the deciding comparator sees less than 1 mV of overdrive, so that delay includes a
near-metastable decision. The VDD power is given while the code is quiet (ramp) and while all 14
outputs toggle every cycle (steps). The ladder power is what VQP and VQN deliver into the block.

Results
-------

All figures are from the schematic, with no mismatch.

======================================== ======== ======== ======== ==========
Figure (design run quantizer_check)      tt       ss_cold  ff_hot   Target
======================================== ======== ======== ======== ==========
Worst threshold offset from tap (mV)     3.0      2.3      4.0      5 at tt
Delay, full-scale steps (ns)             0.71     1.23     0.51     1.2 at tt
Delay, ramp, under 1 mV overdrive (ns)   1.02     1.78     0.69
Kickback on IN, peak (mV)                9.7      7.2      12.8
Kickback on taps REF0 to REF6, peak (mV) 5.6      4.0      7.4
Kickback on VCM, peak (mV)               0.6      0.4      0.9
VCM Thevenin resistance (ohm)            1024     1137     907      1500
VDD power, quiet (uW)                    92       72       122
VDD power, all outputs toggling (uW)     196      155      255
Ladder power (uW)                        38       34       43
Total, toggling plus ladder (uW)         235      189      298      300
Code under RST                           4        4        4        4
======================================== ======== ======== ======== ==========

The tap voltages sit 2.4% inside the nominal levels at every corner (REF6 at 1.146 V) because of
the bench's 50 ohm reference source resistance.

With the ladder and the input moved by -0.1 V and +0.1 V at ss_cold (comparator common mode 0.75 to
1.25 V), every comparator still trips within 2.8 mV of its tap. The full-scale step delay is then
2.45 ns at -0.1 V, where the steps pass the end taps by only 25 mV, and 0.91 ns at +0.1 V.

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
============================================= ============================================= ==============================================

Open items
----------

- Mismatch has not been run through the design run. Eight samples of one comparator with its latch
  (kit section tt_mm, ideal inputs around 1.0 V) gave offsets from -18 to +29 mV, a standard
  deviation of about 16 mV. Wider or longer input devices would lower this, but they add kickback
  charge and would need more capacitance on IN.
- At ss_cold the full-scale steps settle in 1.23 ns, slightly over the 1.2 ns held at tt.
- At ff_hot, with every output toggling every cycle, the total is 298 uW, at the 300 uW budget. A
  converting loop toggles far fewer outputs.
- The 0.5 pF on IN is part of the VGA's load and must be in its stability bench.
