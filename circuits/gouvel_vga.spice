* gouvel_vga: cascoded current-reuse OTA in a non-inverting amplifier, 0 to 18 dB on a res_high_po string
.subckt gouvel_vga VDD VSS IN OUT VCM RST G0 G1 G2 G3 IBIAS

* bias mirrors from the 10 uA IBIAS sink
* diode for the bias block's sink, gm/ID 12 at L 1: VSG 0.75 V at ss cold keeps IBIAS near VDD - 0.75 V
xmpb IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10 uA into the NMOS reference
xmpn nb IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS reference, gm/ID 16 at L 0.5
xmnb nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 5 uA for the cascode level shift
xmpc vbc IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 5 uA through the PMOS gate-bias replica
xmnr vgp nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cascode gate follows the NMOS pair's common source
* standard-VT diode at 5 uA/um lifts the cascode gate so that the pair keeps about 0.22 V of VDS
xmd vbc vbc s VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS gate bias: replica of the input device 0.25 V below VDD
* 50 kohm: 5 uA holds the PMOS pair's source 0.13 to 0.2 V below VDD, the room of its tail
xrgp VDD pr VSS sky130_fd_pr__res_high_po w=1 l=152.77
* one tenth of the input device at the same current density
xmpr vgp vgp pr VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pseudo-resistors to the AC-coupled PMOS gates, back-to-back diodes of many Gohm near zero bias
* minimum width for the least leakage
xmra1 mida mida vgp vgp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* equal to the first half
xmra2 mida mida gp1 gp1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum width for the least leakage
xmrb1 midb midb vgp vgp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* equal to the first half
xmrb2 midb midb gp2 gp2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1 pF, ten times the PMOS gate capacitance (98 fF), so 90 % of gm_p reaches the pair
xca1 IN gp1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* equal to XCA1
xca2 n gp2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* input pairs, cascode and tails
* gm/ID 19 at L 0.35: 60 uA at tt gives 1.1 mS, VGS 0.68 V at ss cold
xm1n a IN s VSS sky130_fd_pr__nfet_01v8_lvt w=22 l=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58
* matched to XM1N
xm2n d2 n s VSS sky130_fd_pr__nfet_01v8_lvt w=22 l=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58
* cascode at gm/ID 19, gm ro about 45 on the NMOS side of the output
xmnc OUT vbc d2 VSS sky130_fd_pr__nfet_01v8_lvt w=22 l=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58
* tail, ten times XMNB: 125 uA at tt, VDSAT 0.1 V leaves the pair its common-mode room
xmnt s nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* PMOS tail from node A: matches the NMOS tail and makes the output single ended
* small and in strong inversion so that A stays below PS at ff hot; it runs near triode
xmpt ps a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* gm/ID 12 at L 0.5: 0.7 mS at tt
* standard VT: the AC-coupled gate level is free, and its intrinsic gain is 100 against 22 for lvt
xm1p a gp1 ps VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* matched to XM1P
xm2p OUT gp2 ps VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 0.1 pF: with the quantizer's 0.5 pF input filter it sets the 0 dB crossover; without it the 0 dB margin falls
xcc OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* feedback wire from the output to the string top, estimated metal resistance
* the vga_loop bench injects across it
rwire OUT fb 20

* gain string from FB to VCM
* the taps sit a loop-gain error (1/A = 0.015) below 1/2, 1/4, 1/8 of the string plus the 1 kohm ladder at VCM
* 12.56 kohm, a quarter of the top segment
xrs1 fb rt1 VSS sky130_fd_pr__res_high_po w=1 l=37.51
* 12.56 kohm, a quarter of the top segment
xrs2 rt1 rt2 VSS sky130_fd_pr__res_high_po w=1 l=37.51
* 12.56 kohm, a quarter of the top segment
xrs3 rt2 rt3 VSS sky130_fd_pr__res_high_po w=1 l=37.51
* 12.56 kohm, a quarter of the top segment
xrs4 rt3 t1 VSS sky130_fd_pr__res_high_po w=1 l=37.51
* 12.19 kohm unit
xrs5 t1 ru1 VSS sky130_fd_pr__res_high_po w=1 l=36.35
* 12.19 kohm unit
xrs6 ru1 t2 VSS sky130_fd_pr__res_high_po w=1 l=36.35
* 12.19 kohm unit
xrs7 t2 t3 VSS sky130_fd_pr__res_high_po w=1 l=36.35
* 9.69 kohm foot: with the 1 kohm ladder below it the 1/8 tap
xrs8 t3 VCM VSS sky130_fd_pr__res_high_po w=1 l=28.65
* capacitor string across the resistors, sized so that each tap keeps its ratio with about 0.1 pF of
* OTA input on it; without it the tap resistance and that capacitance peak the 6 dB setting by 8 dB
* 200 fF
xcs1 fb t1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 214 fF
xcs2 t1 t2 sky130_fd_pr__cap_mim_m3_1 w=10.34 l=10.34
* 407 fF
xcs3 t2 t3 sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
* 570 fF
xcs4 t3 VCM sky130_fd_pr__cap_mim_m3_1 w=16.88 l=16.88

* Kelvin tap select onto the OTA's inverting input
* carries no current, small for little charge on N
xsn0 fb s0 n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt so that it conducts over 0.8 to 1.2 V at ss cold
xsp0 fb s0b n VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* carries no current, small for little charge on N
xsn1 t1 s1 n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt so that it conducts over 0.8 to 1.2 V at ss cold
xsp1 t1 s1b n VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* carries no current, small for little charge on N
xsn2 t2 s2 n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt so that it conducts over 0.8 to 1.2 V at ss cold
xsp2 t2 s2b n VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* carries no current, small for little charge on N
xsn3 t3 s3 n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt so that it conducts over 0.8 to 1.2 V at ss cold
xsp3 t3 s3b n VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* select decode, RST forces the 0 dB tap
* minimum-length static logic, sized only to switch the gates within a few ns
* RSTB and S0B = NOR(G0, RST)
xlirn rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlirp rstb RST VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xl0na s0b G0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl0nb s0b RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl0pa l0m G0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl0pb s0b RST l0m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl0in s0 s0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl0ip s0 s0b VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* S1B = NAND(G1, RSTB)
xl1na s1b G1 l1m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1nb l1m rstb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1pa s1b G1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xl1pb s1b rstb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xl1in s1 s1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl1ip s1 s1b VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* S2B = NAND(G2, RSTB)
xl2na s2b G2 l2m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2nb l2m rstb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2pa s2b G2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xl2pb s2b rstb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xl2in s2 s2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl2ip s2 s2b VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* S3B = NAND(G3, RSTB)
xl3na s3b G3 l3m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3nb l3m rstb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3pa s3b G3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xl3pb s3b rstb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xl3in s3 s3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl3ip s3 s3b VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* estimated wire loads
* the string runs about 300 um from FB to VCM, the tap lines to the switches about 50 um each
cwa a VSS 5f
cws s VSS 5f
cwps ps VSS 5f
cwn n VSS 10f
cwout OUT VSS 20f
cwfb fb VSS 10f
cwt1 t1 VSS 5f
cwt2 t2 VSS 5f
cwt3 t3 VSS 5f
.ends gouvel_vga
