* vga: cascoded current-reuse OTA in a non-inverting amplifier, 0 to 18 dB on a res_high_po string
.subckt vga VDD VSS IN OUT VCM RST G0 G1 G2 G3 IBIAS

* bias mirrors from the 10 uA IBIAS sink
* diode for the bias block's sink, gm/ID 12 at L 1: VSG 0.75 V at ss cold keeps IBIAS near VDD - 0.75 V
XMPB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10 uA into the NMOS reference
XMPN NB IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS reference, gm/ID 16 at L 0.5
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 5 uA for the cascode level shift
XMPC VBC IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 5 uA through the PMOS gate-bias replica
XMNR VGP NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cascode gate follows the NMOS pair's common source
* standard-VT diode at 5 uA/um lifts the cascode gate so that the pair keeps about 0.22 V of VDS
XMD VBC VBC S VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS gate bias: replica of the input device 0.25 V below VDD
* 50 kohm: 5 uA holds the PMOS pair's source 0.13 to 0.2 V below VDD, the room of its tail
XRGP VDD PR VSS sky130_fd_pr__res_high_po w=1 l=152.77
* one tenth of the input device at the same current density
XMPR VGP VGP PR VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pseudo-resistors to the AC-coupled PMOS gates, back-to-back diodes of many Gohm near zero bias
* minimum width for the least leakage
XMRA1 MIDA MIDA VGP VGP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* equal to the first half
XMRA2 MIDA MIDA GP1 GP1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum width for the least leakage
XMRB1 MIDB MIDB VGP VGP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* equal to the first half
XMRB2 MIDB MIDB GP2 GP2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1 pF, ten times the PMOS gate capacitance (98 fF), so 90 % of gm_p reaches the pair
XCA1 IN GP1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* equal to XCA1
XCA2 N GP2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* input pairs, cascode and tails
* gm/ID 19 at L 0.35: 60 uA at tt gives 1.1 mS, VGS 0.68 V at ss cold
XM1N A IN S VSS sky130_fd_pr__nfet_01v8_lvt w=22 l=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58
* matched to XM1N
XM2N D2 N S VSS sky130_fd_pr__nfet_01v8_lvt w=22 l=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58
* cascode at gm/ID 19, gm ro about 45 on the NMOS side of the output
XMNC OUT VBC D2 VSS sky130_fd_pr__nfet_01v8_lvt w=22 l=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58
* tail, ten times XMNB: 125 uA at tt, VDSAT 0.1 V leaves the pair its common-mode room
XMNT S NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* PMOS tail from node A: matches the NMOS tail and makes the output single ended
* small and in strong inversion so that A stays below PS at ff hot; it runs near triode
XMPT PS A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* gm/ID 12 at L 0.5: 0.7 mS at tt
* standard VT: the AC-coupled gate level is free, and its intrinsic gain is 100 against 22 for lvt
XM1P A GP1 PS VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* matched to XM1P
XM2P OUT GP2 PS VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 0.1 pF: with the quantizer's 0.5 pF input filter it sets the 0 dB crossover; without it the 0 dB margin falls
XCC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* feedback wire from the output to the string top, estimated metal resistance
* the vga_loop bench injects across it
RWIRE OUT FB 20

* gain string from FB to VCM
* the taps sit a loop-gain error (1/A = 0.015) below 1/2, 1/4, 1/8 of the string plus the 1 kohm ladder at VCM
* 12.56 kohm, a quarter of the top segment
XRS1 FB RT1 VSS sky130_fd_pr__res_high_po w=1 l=37.51
* 12.56 kohm, a quarter of the top segment
XRS2 RT1 RT2 VSS sky130_fd_pr__res_high_po w=1 l=37.51
* 12.56 kohm, a quarter of the top segment
XRS3 RT2 RT3 VSS sky130_fd_pr__res_high_po w=1 l=37.51
* 12.56 kohm, a quarter of the top segment
XRS4 RT3 T1 VSS sky130_fd_pr__res_high_po w=1 l=37.51
* 12.19 kohm unit
XRS5 T1 RU1 VSS sky130_fd_pr__res_high_po w=1 l=36.35
* 12.19 kohm unit
XRS6 RU1 T2 VSS sky130_fd_pr__res_high_po w=1 l=36.35
* 12.19 kohm unit
XRS7 T2 T3 VSS sky130_fd_pr__res_high_po w=1 l=36.35
* 9.69 kohm foot: with the 1 kohm ladder below it the 1/8 tap
XRS8 T3 VCM VSS sky130_fd_pr__res_high_po w=1 l=28.65
* capacitor string across the resistors, sized so that each tap keeps its ratio with about 0.1 pF of
* OTA input on it; without it the tap resistance and that capacitance peak the 6 dB setting by 8 dB
* 200 fF
XCS1 FB T1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 214 fF
XCS2 T1 T2 sky130_fd_pr__cap_mim_m3_1 w=10.34 l=10.34
* 407 fF
XCS3 T2 T3 sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
* 570 fF
XCS4 T3 VCM sky130_fd_pr__cap_mim_m3_1 w=16.88 l=16.88

* Kelvin tap select onto the OTA's inverting input
* carries no current, small for little charge on N
XSN0 FB S0 N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt so that it conducts over 0.8 to 1.2 V at ss cold
XSP0 FB S0B N VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* carries no current, small for little charge on N
XSN1 T1 S1 N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt so that it conducts over 0.8 to 1.2 V at ss cold
XSP1 T1 S1B N VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* carries no current, small for little charge on N
XSN2 T2 S2 N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt so that it conducts over 0.8 to 1.2 V at ss cold
XSP2 T2 S2B N VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* carries no current, small for little charge on N
XSN3 T3 S3 N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt so that it conducts over 0.8 to 1.2 V at ss cold
XSP3 T3 S3B N VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* select decode, RST forces the 0 dB tap
* minimum-length static logic, sized only to switch the gates within a few ns
* RSTB and S0B = NOR(G0, RST)
XLIRN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XLIRP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XL0NA S0B G0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XL0NB S0B RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XL0PA L0M G0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL0PB S0B RST L0M VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL0IN S0 S0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XL0IP S0 S0B VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* S1B = NAND(G1, RSTB)
XL1NA S1B G1 L1M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1NB L1M RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1PA S1B G1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XL1PB S1B RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XL1IN S1 S1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XL1IP S1 S1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* S2B = NAND(G2, RSTB)
XL2NA S2B G2 L2M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2NB L2M RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2PA S2B G2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XL2PB S2B RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XL2IN S2 S2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XL2IP S2 S2B VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* S3B = NAND(G3, RSTB)
XL3NA S3B G3 L3M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL3NB L3M RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL3PA S3B G3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XL3PB S3B RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XL3IN S3 S3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XL3IP S3 S3B VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* estimated wire loads
* the string runs about 300 um from FB to VCM, the tap lines to the switches about 50 um each
CWA A VSS 5f
CWS S VSS 5f
CWPS PS VSS 5f
CWN N VSS 10f
CWOUT OUT VSS 20f
CWFB FB VSS 10f
CWT1 T1 VSS 5f
CWT2 T2 VSS 5f
CWT3 T3 VSS 5f
.ends vga
