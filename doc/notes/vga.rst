VGA
===

Design
------

The VGA is a non-inverting amplifier around a single-stage, current-reuse
OTA. The input pair is an NMOS pair (xm1n, xm2n, lvt, 33 um) under a PMOS
pair (xm1p, xm2p, 60 um). The NMOS tail carries 165 uA at tt. The NMOS gates take IN and the inverting input N directly. The
PMOS gates take them through 1.35 pF MIM capacitors (xca1, xca2), and their DC
level VGP comes from a replica of the PMOS input device (xmpr under the
65 kohm xrgp) through pseudo-resistors of back-to-back PMOS diodes. The AC
coupling frees the PMOS gate level, so a stacked complementary pair works at
ss cold.

The pseudo-resistors conduct only near zero bias. A power-up leaves the
gates far from it: IN and N rise to about VCM with the supply and carry the
gates about 0.9 V above VGP, from where leakage alone would take seconds to
bring them back, with the PMOS pair off and the output on a rail. RST
therefore ties each gate to VGP through a minimum NMOS (xsg1n, xsg2n). Their
p-well sits on VGP, an isolated p-well in a deep n-well: a junction to the
substrate would outweigh the pseudo-resistors and hold the gates below VGP.
The reset is limited by VGP's 5 uA sink xmnr, which must take about 2.7 pC
from the two gates. After a 10 ns supply ramp the gates come within 10 mV
of VGP 1.13 us after the ramp at tt, 1.81 us at ss_cold and 0.81 us at
ff_hot, and the output within 2 mV of its level 1.15, 2.21 and 0.88 us after
it; a 1 us ramp at ss_cold gives 1.70 and 2.21 us, and the six crossings of
the design notes 2.02 us at most for the output (ss_passives_low)
(``design/power_up.py``, extracted bridge). The datasheet asks for 3 us of RST after power-up. In
every later RST the gates already sit at VGP, so the switches move nothing.

The NMOS tail xmnt is mirrored from the 10 uA that the bias block sinks on
IBIAS (diode xmpb). The PMOS tail xmpt has its gate on node A, the drain node
of the pair halves driven by IN. A regulates the PMOS tail to the NMOS tail
current, and the same loop converts the pair currents to the single-ended
output, so OUT sees the sum of both pairs' transconductance (about 2.4 mS at
tt, with 90 % of the PMOS gm through the coupling). xmpt works near triode on purpose: it needs a large VSG so that A stays
below the PMOS pair's source at ff hot. The output side of the NMOS pair has
a cascode xmnc. Its gate VBC sits one diode (xmd, fed by 5 uA from xmpc)
above the pair's common source S, so the pair keeps about 0.22 V of VDS
while the input moves from 0.8 to 1.2 V at the 0 dB setting.

The PMOS pair is pfet_01v8, not lvt. The threshold argument for lvt applies
only to the DC-coupled NMOS half. At L 0.5 um the standard device has an
intrinsic gain of about 100 against 22 for pfet_01v8_lvt, and the PMOS drain
sets the OTA's output resistance.

The gain string is res_high_po from FB (the output, through a 20 ohm wire
estimate RWIRE) to VCM, 96.5 kohm in all. A one-hot transmission gate picks
the tap that drives N. The gates carry no current (Kelvin select), so their
resistance does not enter the gain. The tap heights include the quantizer
ladder's 1 kohm Thevenin resistance at VCM. They also sit 0.015 of the string
below 1/2, 1/4 and 1/8, which cancels the finite loop gain. A MIM capacitor
string across the resistors (xcs1 to xcs4) is sized so that each tap keeps
its resistive ratio with about 0.1 pF of OTA input capacitance on it. With no
G input high and RST low, N is left floating, so the bench must always select
one setting.

The output carries no fixed compensation capacitor. The quantizer's 0.5 pF
input filter and the capacitor string set the crossover at 6, 12 and 18 dB.
At 0 dB the loop crosses over four to eight times higher, so xscc switches
the 0.88 pF xcc onto the output at that setting alone. This is what bought
the bandwidth at 18 dB: the first build's fixed 0.1 pF cost every setting the
margin that only the 0 dB setting needed.

Offset correction
-----------------

The modulator has no DC feedback, so the TIA and VGA offsets must be removed
at the quantizer input. During RST the TIA is at unity gain with E on VCM,
so IN sits at VCM plus the TIA's offset. RST also opens the VGA's loop: the
tap select lets go of every tap and xsnr/xspr put N on VCM, the foot of the
string. The OTA then compares IN with VCM, and its output would rail with
the offsets amplified open loop.

An auxiliary NMOS pair (xmx1 on VCM, xmx2 on the hold node H, lvt, 40 um,
L 0.5, 75 uA at tt from xmxt) shares the main pair's drains, xmx2 on the
cascoded side. Two PMOS sources (xmxa, xmxb, 25 uA each) return most of its
current, so the main PMOS pair keeps nearly its current (92 uA a side). During RST the hold
switch connects OUT to H, and the OTA settles as a follower of its auxiliary
input: the auxiliary pair steers exactly the current that nulls the output
current, which is gm times the sum of the TIA and VGA offsets. When RST falls
the switch opens, H keeps that current, and N returns to the selected tap.
Since no output current is needed with OUT at VCM, the output then sits at
VCM at every gain.

What remains is the offset divided by the loop gain of the correction
(0.76 mS of the auxiliary pair against about 47 kohm at the output with the
string, so about 35 at tt), the charge of the hold switch, and the droop of
H. The auxiliary pair has about a third of the OTA's transconductance, so
3 mV on H moves the input by 1 mV, and every error on H is attenuated by 3.
At tt, nominal, H holds 22 mV above VCM and steers 12 uA, which cancels
7 mV at the input.

The hold switch is a transmission gate on the output side (xsh1n, xsh1p) and
a PMOS (xsh2) next to H, with their middle node tied to VCM by xsh3 while
open. xsh2 sits in its own well on VCM. H sits within tens of mV of VCM, so
the junctions and the channel of xsh2 see almost no voltage and leak a few fA
at 85 C. A half-size dummy xshd, driven by RSTD one gate after the switch
opens, takes back the switch's channel charge, which otherwise left the 18 dB
output 3 mV low. RSTD also delays xsh3, so the middle node reaches VCM only
after H is cut off. The hold capacitor is 4 pF (xch1 to xch4) to VSS. On VCM
it would follow the ladder, but a correction step at the start of RST then
kicked the ladder's centre by 27 mV and set the element ringing.

The correction loop is a single pole on H and the output with the switch
resistance inside it. 4 pF keeps its crossover below the pole of that
resistance and the output load. From an operating point with RST high it
is settled before the line starts; from a disturbed H it settles in about
75 ns at ss_cold (see the reset table below). RST of 150 ns, the present
benches' value, is enough.

With all of this, the VGA and bias draw 297 uA at tt (211 uA at ss_cold,
418 uA at ff_hot) against 180 uA in the first build. About 75 uA goes to the
correction pair and 40 uA to the 33 % wider main tail.

Ports
-----

========= ====== ======================================================================
Port      Kind   Use
========= ====== ======================================================================
VDD       supply 1.62 to 1.98 V
VSS       supply ground
IN        input  TIA output, VCM plus the signal
OUT       output quantizer input, VCM +- 0.2 V
VCM       analog string foot, the quantizer ladder's centre tap, correction reference
RST       input  high opens the loop and samples the offset correction
TRIM_ZERO input  as RST for the VGA alone: in trim the correction takes the TIA's level
G0..G3    input  one-hot setting: 0, 6, 12 and 18 dB
IBIAS     input  10 uA sunk by the bias block; sits near VDD - 0.75 V
========= ====== ======================================================================

Benches
-------

vga_ac and vga_loop use benches/vga_setup.spice: the real bias block, the
VGA, and the real quantizer as the load with its clock low and its RST high
(the comparators stay in reset, so the AC load is their input and the
quantizer's input filter capacitor). VQP and VQN come from 1.2 V and 0.8 V
sources through 50 ohm. IN is fed through 1 kohm from a source at 1.0 V, the
DC level of VCM.

The held correction is a charge, which no DC solution can find. The fixture
therefore ties H to a source through 1 Gohm, and each deck first sets that
source by a secant search (at most six operating points) so that the 18 dB
output sits at VCM, which is what a reset leaves. The VGA's own RST stays
low.

vga_ac runs one AC sweep per setting and writes the gain v(out)/v(in).
benches/vga_ac_post.py prints the worst absolute error against 0, 6, 12 and
18 dB over 3.125 to 6.875 MHz for each setting (gain_error_db) and the -3 dB
bandwidth of the 18 dB setting against its value at 100 kHz (bw18_mhz).

No port lies inside the feedback loop, so vga_loop injects at the wire
RWIRE between the OTA output and the string top. A 0 V source placed across
the wire by hierarchical node names shorts it for DC and injects the AC
voltage. A current source injects into OUT in a second sweep, and the deck
combines both (Middlebrook's double injection) into the loop gain T. It
writes loop_g0.dat to loop_g3.dat, and benches/loop_post.py prints one
phase_margin_deg for each file.

The offset bench (benches/offset.sp) holds the bias, the bridge with the
element on E (Cp 1.53 pF, Rm 8.2 kohm, Lm 1.305 mH, Cm 0.776 pF) and Cc code
29, the VGA at 18 dB, and the quantizer as the load with its clock stopped,
with the references of the TIA benches. RST is high for 150 ns and falls in
1 ns through 50 ohm; the operating point is taken with RST high. E then
floats for the rest of a 205 us transient. benches/offset_post.py finds the
falling edge of RST and averages the quantizer input minus VCM from 2 to 3 us
after it (offset_rst_mv, after the element's release ringing) and from 199 to
200 us after it (offset_hold_mv). offset_mv is the one of larger magnitude,
with its sign. The maximum step is 1 us once nothing moves.

design/runs/vga_reset.py reruns that line with H started away from its
settled level, for the reset length.

Results
-------

Schematic figures, ``signoff sim signoff/gouvel.toml BENCH --corner C``,
setting order 0, 6, 12, 18 dB. The crossing is ss_cold with ``--at temp=85``
(ss, 1.62 V, 85 C). These figures were taken with the quantizer's first input filter of 0.5 pF.
Its filter is now 1 pF against the comparators' kickback, and the last ``signoff run`` gives
bw18_mhz of 32.5, 24.6 and 41.1 MHz at tt, ss_cold and ff_hot, under the project's 35 MHz at tt and
ss_cold (pending), with phase margins of 67.0, 63.7 and 71.2 deg at 0 dB and 86 deg or more at
18 dB. The OTA needs more gain-bandwidth for that load.

======================== ====================== ====================== ====================== ======================
Figure                   tt                     ss_cold                ff_hot                 ss, 1.62 V, 85 C
======================== ====================== ====================== ====================== ======================
bw18_mhz (vga_ac)        55.8                   43.0                   69.2                   41.9
gain_error_db (vga_ac)   0.34, 0.10, 0.02, 0.28 0.48, 0.24, 0.18, 0.10 0.34, 0.10, 0.02, 0.27 0.42, 0.20, 0.18, 0.16
phase_margin_deg         64.0, 72.8, 79.6, 85.3 60.6, 68.9, 77.1, 84.0 68.6, 76.8, 81.9, 86.9 63.9, 70.8, 79.3, 86.5
supply_ua, VGA and bias  297                    211                    418                    267
offset_mv, nominal       0.82                   -0.11                  1.97                   -0.48
offset_mv, 10 samples    -1.11 to 3.45          -2.01 to 2.51          -0.25 to 4.72
======================== ====================== ====================== ====================== ======================

The mismatch rows at each corner (20 samples) give gain_error_db up to
0.41 dB at tt, 0.71 dB at ss_cold and 0.37 dB at ff_hot. bw18_mhz, judged
nominal, spreads from 47.4 to 60.5 MHz at tt, 34.1 to 47.7 MHz at ss_cold and
62.0 to 73.4 MHz at ff_hot over those samples.

Over the 200 us line the stored correction moves the quantizer input by
0.22 mV or less (offset_hold_mv minus offset_rst_mv, every sample and the
crossing, 85 C included). That is below 0.03 mV referred to the VGA input,
against the 1.6 mV allowed.

Reset length, from ``python3 design/runs/vga_reset.py`` (offset_rst_mv at
the 18 dB output, H started 30 mV or 200 mV away):

============ ============ ================== ==================
Corner       RST (ns)     H 30 mV away       H 200 mV away
============ ============ ================== ==================
ss_cold      75           -3.4 to +3.6       -7.0 to +7.0
ss_cold      150          -2.0 to +1.9       -1.0 to +2.5
ss_cold      300          -0.8 to +0.7       -1.1 to +1.4
tt           150          +1.6 to +2.2       +1.7 to +2.2
ff_hot       150          +2.5 to +3.0       +2.1 to +3.4
============ ============ ================== ==================

The correction itself settles in about 75 ns at ss_cold. What remains after
that moves slowly, because the output swing of the first nanoseconds also
shifts the charge on the AC-coupled PMOS gates and on E. RST of 150 ns keeps
every case within 3.5 mV, and 300 ns within 1.5 mV.

Headroom at ss_cold
-------------------

VDS - VDSAT in volts at ss, 1.62 V, -20 C (``python3 design/runs/vga_headroom.py
ss_cold``, schematic), VGA fixture with the held correction, IN chosen so
that OUT lands near VCM - 0.2 and VCM + 0.2 V. At 0 dB the input common mode
moves with the output, which is the worst case for the NMOS tail and for the
correction pair. At 18 dB the input stays near VCM and only the output moves.

======== ============= ============= ============= =============
Device   0 dB, 0.82 V  0 dB, 1.19 V  18 dB, 0.80 V 18 dB, 1.20 V
======== ============= ============= ============= =============
xmnt     0.078         0.405         0.218         0.257
xm1n     0.501         0.109         0.335         0.275
xm2n     0.151         0.151         0.151         0.160
xmnc     0.366         0.409         0.204         0.557
xm1p     0.645         0.701         0.667         0.685
xm2p     0.554         0.186         0.576         0.180
xmpt     -0.165        -0.212        -0.183        -0.199
xmpc     0.414         0.043         0.251         0.205
xmd      0.692         0.749         0.718         0.725
xmx1     0.310         0.246         0.283         0.263
xmx2     -0.035        0.283         0.097         0.144
xmxt     0.269         0.282         0.279         0.281
xmxa     0.757         0.812         0.778         0.796
xmxb     1.099         0.773         0.961         0.913
======== ============= ============= ============= =============

xmpt is out of saturation by design (see above). xmx2 leaves saturation by
35 mV at 0 dB with OUT at 0.82 V: its source sits a VGS below VCM whatever
the input does, while its drain D2 follows the main pair's common source
down. Its current then shifts a little at the bottom of the 0 dB swing at
ss_cold, which the gain rows do not see. The smallest margins otherwise are
the NMOS tail at 0 dB with OUT at 0.82 V and xmpc, the level-shift source,
at 0 dB with OUT at 1.19 V. The design notes' whole-modulator headroom run
(``make headroom``) no longer finds the blocks since they were renamed, so
these figures come from the VGA fixture.

Design failures met
-------------------

================================================ ================================================ ================================================
Failure                                          Cause                                            Fix
================================================ ================================================ ================================================
18 dB setting 0.9 dB low at every corner         the string loads the output, so the OTA reaches  taps lowered by 1/A = 0.015 of the string
                                                 an open-loop gain of only about 80
OUT at 1.32 V at ff_hot (0.3 V offset)           with a wide lvt PMOS tail, node A rose to        narrow PMOS tail in strong inversion, which
                                                 1.64 V and pushed xm1p into triode               holds A near 1.3 V at ff_hot
7.7 dB peak at 6 dB and 6 dB peak at 12 dB       the tap resistance (about 24 kohm at 6 dB) and   capacitor string across the resistors, sized
                                                 the OTA input capacitance make a pole near the   with 0.1 pF of input capacitance at the tap
                                                 loop's unity-gain frequency
bw18_mhz fell to 15.6 MHz at ss_cold             the quantizer gained a 0.5 pF input filter       output capacitor cut from 0.5 to 0.1 pF and
                                                 capacitor after the VGA was sized                the tail raised from 100 to 125 uA
xmpc out of saturation at 0 dB with IN at 1.2 V  the level shift put VBC too high                 xmd widened from 0.5 to 1 um
loop gain not measurable from the ports          the loop closes inside the cell                  injection across the wire RWIRE by node names
bw18_mhz 27.8 MHz at ss_cold (26.2 at 85 C)      the fixed 0.1 pF output capacitor and 125 uA     input pairs and tail 1.33 times wider, the
                                                 held the crossover at all settings for the sake  output capacitor switched in at 0 dB alone
                                                 of the 0 dB margin                               (0.88 pF)
18 dB output 55 to 103 mV above VCM              systematic and random offsets of the TIA and     offset correction sampled during RST and held
                                                 the VGA, with no DC feedback in the loop         on H
pfet_01v8_lvt switch refused by the models       its minimum length is 0.35 um                    hold switches at L 0.35
the 18 dB output 3 mV low after RST              channel charge of xsh2 when it opens             half-size dummy xshd on H
correction ringing the element at power-up       the hold capacitor on VCM kicked the ladder by   hold capacitor on VSS
                                                 27 mV when H stepped
operating point lost in tia_loop and vga_loop    Newton fails to place the pseudo-resistor        nodeset on those gates in the cell, and
                                                 gates once the pairs grew, and the transient     Newton given 1000 iterations and KLU in the
                                                 fallback is refused                              VGA fixture
output on a rail for seconds after a power-up    the supply ramp and IN carry the coupled PMOS    RST ties each gate to VGP through a minimum
                                                 gates 0.9 V above VGP, where the                 NMOS (xsg1n, xsg2n) in a p-well on VGP; the
                                                 pseudo-resistors pass only leakage               datasheet asks 3 us of RST after power-up
================================================ ================================================ ================================================

Open points
-----------

The gain taps depend on the ladder's Thevenin resistance at VCM (1 kohm in
the present quantizer): each 0.5 kohm of change moves the 18 dB gain by about
0.3 dB. The 0 dB margin depends on xcc and the quantizer's input capacitor
together. The correction pair adds its noise to the input pair's (a third of
its transconductance), which the noise budget has not counted yet. xmx2
leaves saturation at the bottom of the 0 dB swing at ss_cold (above).
Settling after a gain step has not been simulated.

PMOS tail out of room in one mismatch sample
   With the PMOS gate replica under 50 kohm, one ss_cold sample of the offset bench (after the
   bridge and bias cells changed, so a new draw) put the PMOS pair's source 40 mV below VDD: the
   PMOS tail left its range, node A fell to 0.36 V, and the correction stopped 27 mV short at the
   quantizer input. Under 65 kohm the tail keeps about 70 mV in that sample and every one of the
   30 samples lies within 7.6 mV (offset bench, tt, ss_cold and ff_hot, ten samples each).

Trim zero
   In trim the correction also runs while the control logic's TRIM_ZERO is high (RSTB is a NOR of
   RST and TRIM_ZERO), so the quantizer reads the TIA's steps about VCM. The NMOS side of the hold
   switch and the reset select take RST and TRIM_ZERO on gates of their own, so they open as early
   as RST alone did.
