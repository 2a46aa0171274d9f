VGA
===

Design
------

The VGA is a non-inverting amplifier around a single-stage, current-reuse
OTA. The input pair is an NMOS pair (XM1N, XM2N, lvt) under a PMOS pair
(XM1P, XM2P), and both pairs carry the same 125 uA at tt. The NMOS gates take
IN and the inverting input N directly. The PMOS gates take them through 1 pF
MIM capacitors (XCA1, XCA2), and their DC level VGP comes from a replica of
the PMOS input device (XMPR under the 50 kohm XRGP) through pseudo-resistors
of back-to-back PMOS diodes. The AC coupling frees the PMOS gate level, so a
stacked complementary pair works at ss cold.

The NMOS tail XMNT is mirrored from the 10 uA that the bias block sinks on
IBIAS (diode XMPB). The PMOS tail XMPT has its gate on node A, the drain node
of the pair halves driven by IN. A regulates the PMOS tail to the NMOS tail
current, and the same loop converts the pair currents to the single-ended
output, so the output OUT sees the sum of both pairs' transconductance
(1.7 mS at tt). XMPT works near triode on purpose: it needs a large VSG so
that A stays below the PMOS pair's source at ff hot. The output side of the
NMOS pair has a cascode XMNC. Its gate VBC sits one diode (XMD, fed by
5 uA from XMPC) above the pair's common source S, so the pair keeps about
0.22 V of VDS while the input moves from 0.8 to 1.2 V at the 0 dB setting.

The PMOS pair is pfet_01v8, not lvt. The threshold argument for lvt applies
only to the DC-coupled NMOS half. At L 0.5 um the standard device has an
intrinsic gain of about 100 against 22 for pfet_01v8_lvt, and the PMOS drain
sets the OTA's output resistance.

The gain string is res_high_po from FB (the output, through a 20 ohm wire
estimate RWIRE) to VCM, 96.5 kohm in all. A one-hot transmission gate picks
the tap that drives N. The gates carry no current (Kelvin select), so their
resistance does not enter the gain. The tap heights include the quantizer
ladder's 1 kohm Thevenin resistance at VCM. They also sit 0.015 of the string
below 1/2, 1/4 and 1/8, which cancels the finite loop gain: the OTA reaches
only about 80 (38 dB) because the string loads its output. The 0 dB tap is
the output itself and keeps its -0.25 dB error. A MIM capacitor string across
the resistors (XCS1 to XCS4) is sized so that each tap keeps its resistive
ratio with about 0.1 pF of OTA input capacitance on it. RST forces the 0 dB
tap whatever G0 to G3 say. With no G input high and RST low, N is left
floating, so the bench must always select one setting.

The VGA draws 150 uA at tt with 10 uA on IBIAS. With the real bias block the
current follows the reference: about 105 uA at ss_cold and 210 uA at ff_hot.

Ports
-----

====== ====== ================================================================
Port   Kind   Use
====== ====== ================================================================
VDD    supply 1.62 to 1.98 V
VSS    supply ground
IN     input  TIA output, VCM plus the signal
OUT    output quantizer input, VCM +- 0.2 V
VCM    analog string foot, the quantizer ladder's centre tap
RST    input  high forces the 0 dB setting
G0..G3 input  one-hot setting: 0, 6, 12 and 18 dB
IBIAS  input  10 uA sunk by the bias block; sits near VDD - 0.75 V
====== ====== ================================================================

Benches
-------

Both benches use benches/vga_setup.spice: the real bias block, the VGA, and
the real quantizer as the load with its clock low and its RST high (the
comparators stay in reset, so the AC load is their input and the quantizer's
input filter capacitor). VQP and VQN come from 1.2 V and 0.8 V sources through
50 ohm. IN is fed through 1 kohm from a source at (VQP + VQN)/2 = 1.0 V, the
DC level of VCM.

vga_ac runs one AC sweep per setting and writes the gain v(out)/v(in).
benches/vga_ac_post.py prints the worst absolute error against 0, 6, 12 and
18 dB over 3.125 to 6.875 MHz for each setting (gain_error_db) and the -3 dB
bandwidth of the 18 dB setting against its value at 100 kHz (bw18_mhz).

No port lies inside the feedback loop, so vga_loop injects at the wire
RWIRE between the OTA output and the string top. A 0 V source placed across
the wire by hierarchical node names shorts it for DC and injects the AC
voltage. A current source injects into OUT in a second sweep, and the deck
combines both (Middlebrook's double injection) into the loop gain T, with the
closed loop equal to forward / (1 + T). It writes loop_g0.dat to loop_g3.dat
(frequency, Re T, Im T), and benches/loop_post.py prints one phase_margin_deg
for each file. The combination was checked on a linear model with a known
return ratio.

Results
-------

Schematic figures from the benches above, setting order 0, 6, 12, 18 dB.

======================== ============================= ============================= =============================
Figure                   tt                            ss_cold                       ff_hot
======================== ============================= ============================= =============================
gain_error_db            0.27, 0.08, 0.10, 0.16        0.36, 0.19, 0.27, 0.41        0.28, 0.10, 0.08, 0.10
bw18_mhz                 36.9                          27.8                          47.5
phase_margin_deg         59.3, 78.6, 82.7, 89.1        56.4, 76.1, 81.6, 88.8        63.0, 81.0, 83.7, 89.7
low-frequency T (dB)     38.3, 32.0, 25.6, 18.9        38.1, 31.8, 25.5, 18.8        38.0, 31.7, 25.3, 18.5
unity-gain T (MHz)       238, 113, 60, 32              168, 84, 45, 25               317, 142, 71, 40
======================== ============================= ============================= =============================

The mismatch row (20 samples at tt) gives gain_error_db from 0.045 to
0.311 dB and bw18_mhz from 31.1 to 40.4 MHz.

The 0 dB setting misses the 60 degree design target at tt (59.3) and at
ss_cold (56.4), but holds the 45 degree limit. The 0.1 pF output capacitor
XCC trades this margin against bw18_mhz at ss_cold, which is 27.8 MHz. The
loop calculation asks for 35 MHz at every corner (project row
vga_bandwidth_18db), so ss_cold misses it and the row is pending: the OTA
needs more gain-bandwidth there without giving up the 0 dB margin.

Headroom at ss_cold
-------------------

VDS - VDSAT in volts from operating points at ss, 1.62 V, -20 C with the real
bias and quantizer, IN chosen so that OUT lands near VCM - 0.2 and VCM + 0.2.
At 0 dB the input common mode moves with the output, which is the worst case
for the NMOS tail. At 18 dB the input stays near VCM and only the output moves.

======== ============= ============= ============= =============
Device   0 dB, 0.81 V  0 dB, 1.19 V  18 dB, 0.82 V 18 dB, 1.21 V
======== ============= ============= ============= =============
XMNT     0.069         0.401         0.215         0.254
XM1N     0.523         0.118         0.349         0.286
XM2N     0.152         0.150         0.149         0.159
XMNC     0.363         0.414         0.231         0.568
XM1P     0.628         0.693         0.654         0.676
XM2P     0.565         0.183         0.551         0.171
XMPT     -0.150        -0.205        -0.172        -0.191
XMPC     0.425         0.047         0.255         0.210
XMD      0.690         0.749         0.718         0.725
======== ============= ============= ============= =============

XMPT is the only device out of saturation, by design (see above). The
smallest margins are the NMOS tail at 0 dB with OUT at 0.81 V, and XMPC, the
level-shift source, at 0 dB with OUT at 1.19 V. IBIAS sits at 0.85 V.

Systematic offset
-----------------

Nodes A and OUT sit at different voltages, so the halves see different VDS.
The input offset is 2 to 11 mV, which moves OUT by up to 0.1 V at the 18 dB
setting (1.016 V at ss_cold, 1.06 V at tt and 1.10 V at ff_hot with IN at
1.0 V). This eats into the output swing at ff_hot only, where VDD leaves
room for it.

Design failures met
-------------------

================================================ ================================================ ================================================
Failure                                          Cause                                            Fix
================================================ ================================================ ================================================
18 dB setting 0.9 dB low at every corner         the string loads the output, so the OTA reaches  taps lowered by 1/A = 0.015 of the string
                                                 an open-loop gain of only about 80
OUT at 1.32 V at ff_hot (0.3 V offset)           with a wide lvt PMOS tail, node A rose to        narrow PMOS tail in strong inversion, which
                                                 1.64 V and pushed XM1P into triode               holds A near 1.3 V at ff_hot
7.7 dB peak at 6 dB and 6 dB peak at 12 dB       the tap resistance (about 24 kohm at 6 dB) and   capacitor string across the resistors, sized
                                                 the OTA input capacitance make a pole near the   with 0.1 pF of input capacitance at the tap
                                                 loop's unity-gain frequency
bw18_mhz fell to 15.6 MHz at ss_cold             the quantizer gained a 0.5 pF input filter       output capacitor cut from 0.5 to 0.1 pF and
                                                 capacitor after the VGA was sized                the tail raised from 100 to 125 uA
XMPC out of saturation at 0 dB with IN at 1.2 V  the level shift put VBC too high                 XMD widened from 0.5 to 1 um
loop gain not measurable from the ports          the loop closes inside the cell                  injection across the wire RWIRE by node names
================================================ ================================================ ================================================

Open points
-----------

The gain taps depend on the ladder's Thevenin resistance at VCM (1 kohm in
the present quantizer): each 0.5 kohm of change moves the 18 dB gain by about
0.3 dB. The 0 dB margin drops further if the quantizer's input capacitor is
removed, because XCC was cut to suit it. Noise, settling after a gain step
and the offset at ff_hot have not been simulated yet.
