* gouvel_bias: constant-gm reference on res_high_po with start-up, two cascoded 10 uA sinks
.subckt gouvel_bias VDD VSS IB_BRIDGE IB_VGA TRIM

* core NMOS, lvt for the ss_cold stack
* xm1 runs 10 uA at gm/ID 15 (L 1, VGS 0.58 V); its cascode xm5 at gm/ID 18 holds its VDS equal to the sinks'
xm1 n1 vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5 vn vc n1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* K = 4 side of the beta multiplier
* four separate units of xm1 so that mismatch averages; gm of xm1 near 1/R1 sets 10 uA at tt,
* 7.2 uA at ss_cold and 14 uA at ff_hot with the 8.3 kohm of xr1
xm2a vp vn ns VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2b vp vn ns VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2c vp vn ns VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2d vp vn ns VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr1 ns VSS VSS sky130_fd_pr__res_high_po w=1 l=25

* PMOS mirror
* gm/ID 10 at L 1 (VSG 0.62 V at tt, 0.77 V at ss_cold); xm6 is one eighth and feeds the cascode bias
xm3 vp vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4 vn vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm6 vc vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58

* cascode bias
* 3.4 uA/um at L 6, past the table, VGS 0.89 V: leaves 0.08 V or more on xm1 and xm5 at every corner
xm7 vc vc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=6 ad=0.15 as=0.15 pd=1.58 ps=1.58

* output sinks
* copies of xm1 and xm5; the cascode (A0 80) keeps each current flat within 0.3% from 0.6 to 1.4 V
xm8 nb vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm9 IB_BRIDGE vc nb VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* trim boost
* In trim the TIA integrates on Cf alone, in a loop whose feedback factor is about 1/50, and it must
* settle against the element's motional current between two reads; a second bridge sink, switched
* in by TRIM, doubles every bridge current and halves that time. A third was tried and leaves the
* TIA's output stage out of its range. Power in trim is free.
xm8t nbt vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm9t ibt vc nbt VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm15 IB_BRIDGE TRIM ibt VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 nv vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11 IB_VGA vc nv VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* start-up
* xm12 is a weak pull-up (0.35 to 1.0 uA over the corners) that xm13 overrides once vn is up; until then
* kick turns on xm14, which pulls the PMOS gate line down. xm14 is standard Vth so it leaks little.
xm12 kick VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm13 kick vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm14 vp kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate line decoupling
* 1 pF on vp returns to VDD so the gate line follows supply steps and ramps; 1 pF on vn filters the sinks' gates
xc1 vp VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2 vn VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire loads, estimated
cvn vn VSS 5f
cvp vp VDD 5f
cvc vc VSS 5f
.ends gouvel_bias
