* gouvel_bias: constant-gm reference on res_high_po with start-up, two cascoded 10 uA sinks
.subckt gouvel_bias VDD VSS IB_BRIDGE IB_VGA

* core NMOS
* gm/ID 15 at L 1: 10 uA at 1.67 uA/um, VGS 0.58 V, lvt for the ss_cold stack
xm1 n1 vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cascode, gm/ID 18 at L 0.5: holds VDS of XM1 equal to the output mirrors
xm5 vn vc n1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* K = 4 units of XM1, gm/ID 21 at 0.42 uA/um, separate for mismatch
xm2a vp vn ns VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* unit of XM2
xm2b vp vn ns VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* unit of XM2
xm2c vp vn ns VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* unit of XM2
xm2d vp vn ns VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 8.3 kohm, gm of XM1 near 1/R: 10 uA at tt, 7.2 uA ss_cold, 14 uA ff_hot
xr1 ns VSS VSS sky130_fd_pr__res_high_po w=1 l=25

* PMOS mirror
* gm/ID 10 at L 1: 10 uA at 0.83 uA/um, VSG 0.62 V tt and 0.77 V ss_cold
xm3 vp vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* equal to XM3
xm4 vn vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* one eighth of XM3: 1.7 uA for the cascode bias
xm6 vc vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58

* cascode bias
* 3.4 uA/um at L 6, past the table, VGS 0.89 V: leaves 0.08 V or more on XM1 and XM5 at every corner
xm7 vc vc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=6 ad=0.15 as=0.15 pd=1.58 ps=1.58

* output sinks
* copy of XM1
xm8 nb vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* copy of XM5, A0 80: current flat within 0.3 % from 0.6 to 1.4 V
xm9 IB_BRIDGE vc nb VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* copy of XM1
xm10 nv vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* copy of XM5
xm11 IB_VGA vc nv VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* start-up
* weak pull-up, 0.35 to 1.0 uA over the corners
xm12 kick VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
* sinks several uA once vn is up, so kick falls below 20 mV
xm13 kick vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start-up device: pulls vp down while the core is off, standard Vth so it leaks little
xm14 vp kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate line decoupling
* 1 pF MIM, bottom plate on VDD: vp follows the supply through steps and ramps
xc1 vp VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 1 pF MIM, bottom plate on VSS: filters the gate line of the output sinks
xc2 vn VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire loads, estimated
cvn vn VSS 5f
cvp vp VDD 5f
cvc vc VSS 5f
.ends gouvel_bias
