Bias
====

Design
------

The bias is a constant-gm (beta multiplier) reference. The diode device xm1
and the four-unit device xm2 (K = 4) carry equal currents through the PMOS
mirror xm3 and xm4, and the 8.3 kohm res_high_po resistor xr1 in the source of
xm2 sets the gm of xm1 near 1/R. At tt each branch carries 10 uA. All core
devices are lvt so that the stack fits 1.62 V at -20 C.

xm1 sits under its own cascode xm5, with its gate taken from the top of the
cascode (a wide-swing cascode mirror). Its drain voltage is then the same as
that of the output devices xm8 and xm10, so the outputs copy the core current
to within 0.2 %. The cascode gate vc comes from xm6 (one eighth of the PMOS
mirror) into the long diode xm7. Each output is a cascoded NMOS sink of
10 uA at tt, meant to feed a diode-connected PMOS in the consumer block.

The start-up is a weak pull-up xm12 on node kick, a pull-down xm13 driven by
vn, and the start-up device xm14. While the core is off, kick follows VDD and
xm14 pulls the PMOS gate line vp down, so current flows into vn. Once vn is
up, xm13 pulls kick below 20 mV and xm14 is off. The start-up costs 0.35 to
1.0 uA.

The gate line vp is decoupled to VDD and vn to VSS by 1 pF MIM capacitors.
These hold the mirror gate voltages steady against supply and substrate noise.
They also keep the core in its zero-current state during a supply ramp when
xm14 is missing, because vp then follows VDD and no ramp current seeds the
core (see the design failures below).

The whole block draws 41 uA at tt including both outputs (30 uA at ss_cold,
58 uA at ff_hot). The currents follow the resistor corner, as a constant-gm
reference must.

Ports
-----

========== ====== ============================================================
Port       Kind   Use
========== ====== ============================================================
VDD        supply 1.62 to 1.98 V
VSS        supply ground
IB_BRIDGE  output 10 uA sink at tt into a PMOS diode of the bridge, 0.6 to 1.4 V
IB_VGA     output 10 uA sink at tt into a PMOS diode of the VGA, 0.6 to 1.4 V
========== ====== ============================================================

Start-up bench
--------------

Bench startup (benches/startup.sp) ramps the supply from 0 to vdd in 1 us
through 1 ohm and loads each output with a diode-connected pfet_01v8_lvt
(W 4 um, L 1 um) whose current is measured through a 0 V source. The
reference current comes from an operating point of the same deck with the
supply at its dc value and .nodeset on the core nodes at the working solution.
The transient then starts every node at zero (uic). The settling time counts
from the start of the ramp, and ends when both output currents enter the band
of 5 % around their forced values and stay there. The band must hold for at
least 2 us before the end of the 12 us record. When it does not, the post
script prints no settle_us. A forced current below 1 uA means that the
operating point missed the working solution, and the post script then exits
with an error. The logic is in benches/measure/settle.py with tests in
tests/test_settle.py.

Results
-------

All figures are from the schematic.

========================================= ========= ========= =========
Figure                                    tt        ss_cold   ff_hot
========================================= ========= ========= =========
startup.settle_us (limit 5 us)            1.00      1.00      0.97
startup.ib_ua, forced operating current   9.98      7.18      13.97
Output current, 0.6 to 1.4 V, spread      0.22 %    0.28 %    0.19 %
Output node with the bench PMOS diode     1.05 V    0.77 V    1.32 V
Block supply current with both outputs    41 uA     30 uA     58 uA
========================================= ========= ========= =========

The output spread is from a DC sweep of IB_VGA held by a voltage source, at
the kit corners with the bench's corner settings (design run, not a bench).

Five mismatch samples of bench startup at tt (``--samples 5``) give a forced
current of 8.5 to 10.9 uA (sigma 0.89 uA) and settle_us of 0.98 to 1.0 us.

Start-up with other ramps was run outside the bench: a 10 ns, 100 ns and
10 us ramp all start at every corner, within 1.2 us of the ramp's end.

Headroom at ss_cold (1.62 V, -20 C, ss, res and cap high), with the bench
loads, from the operating point:

======== ======== ======= ========= ===========
Device   ID       VDS     VDSAT     VDS - VDSAT
======== ======== ======= ========= ===========
xm1      7.17 uA  0.218 V 0.083 V   0.135 V
xm5      7.17 uA  0.386 V 0.068 V   0.318 V
XM2a-d   1.71 uA  0.804 V 0.050 V   0.754 V
xm3      6.85 uA  0.751 V 0.120 V   0.631 V
xm4      7.17 uA  1.015 V 0.120 V   0.895 V
xm6      1.22 uA  0.763 V 0.147 V   0.616 V
xm7      1.22 uA  0.856 V 0.286 V   0.570 V
xm8      7.18 uA  0.220 V 0.083 V   0.137 V
xm9      7.18 uA  0.549 V 0.067 V   0.483 V
xm10     7.18 uA  0.220 V 0.083 V   0.137 V
xm11     7.18 uA  0.549 V 0.067 V   0.483 V
xm12     0.35 uA  1.615 V 0.526 V   1.089 V
xm13     0.35 uA  0.004 V 0.083 V   -0.079 V (a switch, in triode by design)
xm14     0        0.869 V           (off)
======== ======== ======= ========= ===========

The tightest margin at any corner is xm5 at ff_hot (0.086 V), then xm1 and
xm8 at ss_cold (0.135 V).

Planted fault
-------------

tests/faults/bias_no_startup.patch removes xm14. With it, bench startup prints
no settle_us at tt (output current 0.07 nA after 12 us) and at ss_cold
(0.04 nA). At ff_hot the core leaks its way on and settles at 8.6 us, which
also misses the 5 us limit.

Trim boost
----------

A second copy of the bridge sink (xm8t, xm9t) joins IB_BRIDGE through xm15 while TRIM is high, so
every bridge current doubles in trim and the TIA's charge loop settles twice as fast against the
element's motional current. Three and four copies were tried on the trim's flip runs and leave the
TIA's output out of its range (``doc/notes/trim.rst``, attempt 7). Outside trim xm15 is off and the
copy carries no current.

Design failures met
-------------------

- The pull-up xm12 at W 0.42 um, L 20 um stopped the ss run with a BSIM4
  parameter error in the kit's bin. W 0.5 um passes at every corner.
- With a plain diode xm1 the outputs ran 8 % below the core current, because
  xm1 had 0.57 V across it and the output devices 0.19 V. The cascode xm5 with
  the wide-swing connection equalises the drain voltages.
- The first cascode bias (xm7 at W 1 um, L 4 um, 3 uA) left xm1 and xm8 with
  0.05 V of headroom at ss_cold, and L 8 um left xm5 with 0.07 V at ff_hot.
  L 6 um balanced the two. The final xm7 (W 0.5 um, L 6 um) keeps that
  density at half the current.
- With uic, ngspice started the nodes named in .nodeset at their nodeset
  values, which put the core at its working point before the ramp and hid a
  missing start-up. The deck now sets those nodes to zero with .ic, which
  leaves the operating point untouched.
- The operating point first read the PWL value at t = 0, so the forced current
  came out as zero. The supply source now has a dc value for the operating
  point and the ramp for the transient.
- Without xm14 and without the decoupling, the core still started 0.4 us
  after a 1 us ramp. vp lagged VDD while it charged its capacitance to ground
  through xm3, and that current was mirrored into vn, where the K = 4 loop
  grew it. This is a real effect, not a numerical one. The 1 pF capacitor from
  vp to VDD (and 1 pF from vn to VSS) removes the seed, and the start-up with
  xm14 still settles in 1 us.

Open points
-----------

- The mismatch spread of the output current (sigma about 9 % in five samples)
  is large for a reference. A larger I R drop or larger core devices would
  reduce it.
- The output current spans 7.2 to 14 uA over the corners. The blocks that use
  it must allow for that range.
- The 1 pF capacitors and the wire-load capacitors are estimates until the
  layout exists.
