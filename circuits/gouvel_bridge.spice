* gouvel_bridge: TIA, Rf and Cf, reset and trim switches, Cref pair, Cc array, DAC

* Cc bit: units of 50 fF on N, bottom plates switched to VSS
* switch width scales with the bit, about 1.5 kohm per unit, so every bit has the same time constant
.subckt gouvel_bridge_ccbit TOP BOTTOM GATE VSS units=1
xc TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult={units} m={units}
xs BOTTOM GATE VSS VSS sky130_fd_pr__nfet_01v8 w={units} l=0.15 ad={0.29*units} as={0.29*units} pd={2*units+0.58} ps={2*units+0.58}
.ends gouvel_bridge_ccbit

* DAC inverter on VREFP and VREFN, lvt, n-well on VREFP
* W 8 keeps the PMOS edge near 1 ns at the 18 dB step, where it has only 0.82 V of VSG
* the NMOS body is the substrate: the core has no isolated p-well
.subckt gouvel_bridge_dacunit IN OUT VREFP VREFN VSS
xp OUT IN VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* the NMOS body sits on VSS, below its source on VREFN, and its threshold rises with it: three times wider
xn OUT IN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32
.ends gouvel_bridge_dacunit

* PAT select: in trim every inverter follows PAT
.subckt gouvel_bridge_dacselect DB PAT TRIM TRIMB SEL VDD VSS
* about 1.5 kohm on: the select line and the inverter's gates carry about 90 fF in the drawn core
xtn1 DB TRIMB SEL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xtp1 DB TRIM SEL VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtn2 PAT TRIM SEL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xtp2 PAT TRIMB SEL VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends gouvel_bridge_dacselect

* one DAC bit with its main and replica Cref units
.subckt gouvel_bridge_dacbit DB PAT TRIM TRIMB E N VREFP VREFN VDD VSS
xsel DB PAT TRIM TRIMB sel VDD VSS gouvel_bridge_dacselect
xinv sel d VREFP VREFN VSS gouvel_bridge_dacunit
* main and replica Cref units: two 50 fF cells each
xcm d E sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=2 m=2
xcr d N sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=2 m=2
.ends gouvel_bridge_dacbit

.subckt gouvel_bridge VDD VSS E OUT VCM RST TRIM PAT TRIM_RESET CC0 CC1 CC2 CC3 CC4 CC5 VREFP VREFN
+ DB0 DB1 DB2 DB3 DB4 DB5 DB6 IBIAS N FB

* control inverters
xrstb_p rstb RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstb_n rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xtrimb_p trimb TRIM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrimb_n trimb TRIM VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bias from the 10 uA reference: diode at VDD, NMOS diode, cascode levels
xpref IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA into the NMOS diode that sets the cascode currents
xpmir nb IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS input gate level: a 1/8 replica of each input device at 10 uA
xpbp vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnbp vbp nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS cascode gate: a starved lvt diode at 5 uA sits about 0.8 V below VDD; at 1.5 um wide it sat
* 0.9 V below and left the output cascode in triode at ff, 1.62 V, 85 C
xpcp vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=2 ad=1.31 as=1.31 pd=9.58 ps=9.58
xncp vcp nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS cascode gate: a starved diode at 5 uA, about 1.1 V
xpcn vcn IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TIA: NMOS pair DC-coupled, gm/ID 15 at L 0.35 (5.2 uA/um): 80 uA each in 16 um gives 1.2 mS
xmn1 dn1 E nt VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.4 as=3.2 pd=19.2 ps=25.6
xmn2 dn2 N nt VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.4 as=3.2 pd=19.2 ps=25.6
* tail driven from the left branch: the local common-mode loop of the current-reuse stage
xmnt nt x1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.4 as=3.2 pd=19.2 ps=25.6
* NMOS cascodes, gm/ID about 12 at 80 uA
xmnc1 x1 vcn dn1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xmnc2 OUT vcn dn2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
* PMOS pair, each a mirror of the vbp replica (x8, 80 uA) at DC and an input at AC: gm/ID 10 at L 0.35, 0.8 mS
xmp1 dp1 gp1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=6.96 pd=46.32 ps=53.28
xmp2 dp2 gp2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=6.96 pd=46.32 ps=53.28
* PMOS cascodes
xmpc1 x1 vcp dp1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=3.48 pd=23.16 ps=26.64
xmpc2 OUT vcp dp2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=3.48 pd=23.16 ps=26.64
* AC coupling of the PMOS gates: 0.4 pF against about 0.12 pF of gate keeps 77% of the signal
xcp1 E gp1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mult=1
xcp2 N gp2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mult=1
* pseudo-resistors to vbp: back-to-back diodes, far above 1 Gohm near zero bias, corner below 10 kHz
xpr1a gp1 gp1 pr1 pr1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr1b vbp vbp pr1 pr1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr2a gp2 gp2 pr2 pr2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr2b vbp vbp pr2 pr2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gate reset
* A power-up leaves the gates about 0.3 V off vbp, which the pseudo-resistors close only in seconds, so
* RST ties them to vbp. Each sits in a well on vbp: a drain junction to VDD outweighs the pseudo-resistors.
xswg1_p gp1 rstb vbp vbp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswg2_p gp2 rstb vbp vbp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Rf: 100 kohm of res_high_po in four 25 kohm strips, behind its trim switch
* 200 kohm gave more in-band loop gain, but the loop rang at ss_cold on the 18 dB step (design notes)
xrf1 rfa rf1 VSS sky130_fd_pr__res_high_po w=0.5 l=36.9
xrf2 rf1 rf2 VSS sky130_fd_pr__res_high_po w=0.5 l=36.9
xrf3 rf2 rf3 VSS sky130_fd_pr__res_high_po w=0.5 l=36.9
xrf4 rf3 FB VSS sky130_fd_pr__res_high_po w=0.5 l=36.9
* series switch, open in trim: about 1 kohm on, small against Rf
xswf_n N trimb rfa VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswf_p N TRIM rfa VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cf: 45 fF of MIM; the drawn wiring across Rf adds a few fF
xcf N cfo sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 mult=1
* Cf's output plate: on FB, and on VCM while TRIM_RESET shorts N to FB
* E stands 60 to 110 mV from VCM at each release in trim, beyond the VGA's offset correction; with the
* plate on VCM through the short, the TIA restarts from VCM instead. About 9 kohm to FB at mid-rail
* puts the zero with Cf near 400 MHz, far above the TIA's band.
xswo_n cfo trim_resetb FB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswo_p cfo TRIM_RESET FB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswv_n cfo TRIM_RESET VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswv_p cfo trim_resetb VCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset: E to VCM, TIA to unity gain
xswe_n E RST VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswe_p E rstb VCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn_n N RST FB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswn_p N rstb FB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim reset: shorts Cf alone, so E keeps floating and the element's ringing is not restarted
xtrb_p trim_resetb TRIM_RESET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrb_n trim_resetb TRIM_RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* about 1.5 kohm: N's 2 to 3.5 pF must follow E within a few ns before each release; at 1 um the switch
* left N 10 mV behind at ss, which the TIA's noise gain of 50 turned into a drift of its output in trim
xswt_n N TRIM_RESET FB VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32
xswt_p N trim_resetb FB VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32

* Cc array, binary, 50 fF to 3.15 pF
xcc0 N cb0 CC0 VSS gouvel_bridge_ccbit units=1
xcc1 N cb1 CC1 VSS gouvel_bridge_ccbit units=2
xcc2 N cb2 CC2 VSS gouvel_bridge_ccbit units=4
xcc3 N cb3 CC3 VSS gouvel_bridge_ccbit units=8
xcc4 N cb4 CC4 VSS gouvel_bridge_ccbit units=16
xcc5 N cb5 CC5 VSS gouvel_bridge_ccbit units=32

* DAC: seven bits, Cref 0.7 pF per arm
xd0 db0 PAT TRIM trimb E N VREFP VREFN VDD VSS gouvel_bridge_dacbit
xd1 db1 PAT TRIM trimb E N VREFP VREFN VDD VSS gouvel_bridge_dacbit
xd2 db2 PAT TRIM trimb E N VREFP VREFN VDD VSS gouvel_bridge_dacbit
xd3 db3 PAT TRIM trimb E N VREFP VREFN VDD VSS gouvel_bridge_dacbit
xd4 db4 PAT TRIM trimb E N VREFP VREFN VDD VSS gouvel_bridge_dacbit
xd5 db5 PAT TRIM trimb E N VREFP VREFN VDD VSS gouvel_bridge_dacbit
xd6 db6 PAT TRIM trimb E N VREFP VREFN VDD VSS gouvel_bridge_dacbit

* trim capacitor
* In trim the detector flips where Cp - Cc equals the feedback capacitance, less the element's
* motional lag (about 25 fF at tt); one MIM on N, grounded in trim alone, moves that flip to Cp = Cc
* and tracks Cf over the MIM corners. Outside trim its bottom plate floats. It replaces a trim charge
* from PAT, whose share of the flip grew with Cp.
xct N ct sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xst ct TRIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference decoupling
xdecp VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1
xdecn VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1
.ends gouvel_bridge
