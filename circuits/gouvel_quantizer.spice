* gouvel_quantizer: 3-bit flash, seven StrongARM comparators with SR latches on a res_high_po ladder
.subckt gouvel_quantizer VDD VSS CLK IN VQP VQN VCM D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6 RST

* reference ladder, eight equal segments
* 500 ohm each (w 2.85 l 3.13): 100 uA at 0.4 V, and 1 kohm Thevenin resistance at VCM
xr8 VQP ref6 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xr7 ref6 ref5 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xr6 ref5 ref4 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xr5 ref4 VCM VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xr4 VCM ref2 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xr3 ref2 ref1 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xr2 ref1 ref0 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xr1 ref0 VQN VSS sky130_fd_pr__res_high_po w=2.85 l=3.13

* VCM decoupling
* two 27 x 27 um units, about 3 pF: 10 kohm at 5 MHz, so the ladder sets the in-band impedance
xcvcm1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcvcm2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* kickback filters
* Every evaluation pulls about 1 fC from each comparator input, seven times over on IN, and a kick
* that differs between IN and a tap shifts that threshold. IN carries 0.5 pF and each tap 80 fF, so
* both kicks stay near 10 mV and the thresholds within 5 mV. REF3 is isolated from the stiff VCM node
* by a resistor near the other taps' Thevenin resistance, so comparator 3 matches its neighbours.
xcin IN VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcref0 ref0 VSS sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref1 ref1 VSS sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref2 ref2 VSS sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref3 ref3 VSS sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref4 ref4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref5 ref5 VSS sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcref6 ref6 VSS sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xrref3 VCM ref3 VSS sky130_fd_pr__res_high_po w=1.41 l=2.7

* clock gate and buffer
xclock VDD VSS CLK RST clke gouvel_quantizer_clock

* comparators against the taps
xc0 VDD VSS clke IN ref0 outp0 outn0 gouvel_quantizer_comparator
xc1 VDD VSS clke IN ref1 outp1 outn1 gouvel_quantizer_comparator
xc2 VDD VSS clke IN ref2 outp2 outn2 gouvel_quantizer_comparator
xc3 VDD VSS clke IN ref3 outp3 outn3 gouvel_quantizer_comparator
xc4 VDD VSS clke IN ref4 outp4 outn4 gouvel_quantizer_comparator
xc5 VDD VSS clke IN ref5 outp5 outn5 gouvel_quantizer_comparator
xc6 VDD VSS clke IN ref6 outp6 outn6 gouvel_quantizer_comparator

* latches, reset to code 4
xl0 VDD VSS outn0 outp0 RST VSS D0 DB0 gouvel_quantizer_latch
xl1 VDD VSS outn1 outp1 RST VSS D1 DB1 gouvel_quantizer_latch
xl2 VDD VSS outn2 outp2 RST VSS D2 DB2 gouvel_quantizer_latch
xl3 VDD VSS outn3 outp3 RST VSS D3 DB3 gouvel_quantizer_latch
xl4 VDD VSS outn4 outp4 VSS RST D4 DB4 gouvel_quantizer_latch
xl5 VDD VSS outn5 outp5 VSS RST D5 DB5 gouvel_quantizer_latch
xl6 VDD VSS outn6 outp6 VSS RST D6 DB6 gouvel_quantizer_latch

* estimated wire loads
* clock and input lines run along the seven comparators (about 80 um each)
cwclke clke VSS 15f
cwin IN VSS 10f
cwref0 ref0 VSS 3f
cwref1 ref1 VSS 3f
cwref2 ref2 VSS 3f
cwref3 ref3 VSS 3f
cwref4 ref4 VSS 3f
cwref5 ref5 VSS 3f
cwref6 ref6 VSS 3f
.ends gouvel_quantizer

* clock gate: CLKE = CLK and not RST, so the comparators stay in reset while RST is high
.subckt gouvel_quantizer_clock VDD VSS CLK RST CLKE

* reset inverter
xmrn rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrp rstb RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* clock NAND, about 4 fF on the CLK pin
* the nfet stack is wide because its falling edge starts the evaluation
xmgn1 clkn CLK gate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgn2 gate rstb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgp1 clkn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgp2 clkn rstb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock driver
* about 40 fF on CLKE (seven comparators and wire); the wide pfet gives the rising edge
xmdn CLKE clkn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdp CLKE clkn VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends gouvel_quantizer_clock

* StrongARM comparator: evaluates while CLKE is high; OUTN falls when INP is above INN
.subckt gouvel_quantizer_comparator VDD VSS CLKE INP INN OUTP OUTN

* tail
* minimum width: a slower fall of P and Q spreads the input kick out in time
xm0 tail CLKE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair
* lvt so the pair still conducts at 0.8 V and ss cold (vth 0.67 V there)
* gm/ID 8.3 at VGS 0.8 and L 0.15 (43 uA/um): 36 uA per side gives 0.3 mS
* narrow, because the charge each gate kicks back onto IN grows with its width
xm1 p INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm2 q INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* cross-coupled pair
* gm/ID 5.3 at VGS 1.0 and L 0.15 (76 uA/um): 0.4 mS per nfet against about 5 fF per output
xm3 OUTN OUTP p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 OUTP OUTN q VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switches
* minimum width: the reset phase lasts 2.5 ns, far longer than needed
xm7 OUTN CLKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm8 OUTP CLKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm9 p CLKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm10 q CLKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends gouvel_quantizer_comparator

* SR latch with output buffers; PRESET high forces D high, CLEAR high forces D low
.subckt gouvel_quantizer_latch VDD VSS OUTN OUTP PRESET CLEAR D DB

* comparator output inverters
* both see the same load in every latch state, which avoids a state-dependent offset
xmsn s OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsp s OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmrn r OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrp r OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* set and reset pull-downs
* ratioed against the 0.84 um holding pfets: about seven times stronger at every corner
xmset dbi s VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmreset di r VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmpreset dbi PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmclear di CLEAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* storage inverters
xman di dbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmap di dbi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmbn dbi di VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbp dbi di VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output buffers
* 10 fF load each (DAC select gate and wire)
xmdn D dbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmdp D dbi VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmdbn DB di VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmdbp DB di VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends gouvel_quantizer_latch
