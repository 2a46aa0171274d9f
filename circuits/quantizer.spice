* quantizer: 3-bit flash, seven StrongARM comparators with SR latches on a res_high_po ladder
.subckt quantizer VDD VSS CLK IN VQP VQN VCM D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6 RST

* reference ladder, eight equal segments
* 500 ohm each (w 2.85 l 3.13): 100 uA at 0.4 V, and 1 kohm Thevenin resistance at VCM
XR8 VQP REF6 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR7 REF6 REF5 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR6 REF5 REF4 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR5 REF4 VCM VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR4 VCM REF2 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR3 REF2 REF1 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR2 REF1 REF0 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR1 REF0 VQN VSS sky130_fd_pr__res_high_po w=2.85 l=3.13

* VCM decoupling
* two 27 x 27 um units, about 3 pF: 10 kohm at 5 MHz, so the ladder sets the in-band impedance
XCVCM1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCVCM2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* kickback filters
* Every evaluation pulls about 1 fC from each comparator input, seven times over on IN, and a kick
* that differs between IN and a tap shifts that threshold. IN carries 0.5 pF and each tap 80 fF, so
* both kicks stay near 10 mV and the thresholds within 5 mV. REF3 is isolated from the stiff VCM node
* by a resistor near the other taps' Thevenin resistance, so comparator 3 matches its neighbours.
XCIN IN VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCREF0 REF0 VSS sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XCREF1 REF1 VSS sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XCREF2 REF2 VSS sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XCREF3 REF3 VSS sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XCREF4 REF4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XCREF5 REF5 VSS sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XCREF6 REF6 VSS sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XRREF3 VCM REF3 VSS sky130_fd_pr__res_high_po w=1.41 l=2.7

* clock gate and buffer
XCLOCK VDD VSS CLK RST CLKE quantizer_clock

* comparators against the taps
XC0 VDD VSS CLKE IN REF0 OUTP0 OUTN0 quantizer_comparator
XC1 VDD VSS CLKE IN REF1 OUTP1 OUTN1 quantizer_comparator
XC2 VDD VSS CLKE IN REF2 OUTP2 OUTN2 quantizer_comparator
XC3 VDD VSS CLKE IN REF3 OUTP3 OUTN3 quantizer_comparator
XC4 VDD VSS CLKE IN REF4 OUTP4 OUTN4 quantizer_comparator
XC5 VDD VSS CLKE IN REF5 OUTP5 OUTN5 quantizer_comparator
XC6 VDD VSS CLKE IN REF6 OUTP6 OUTN6 quantizer_comparator

* latches, reset to code 4
XL0 VDD VSS OUTN0 OUTP0 RST VSS D0 DB0 quantizer_latch
XL1 VDD VSS OUTN1 OUTP1 RST VSS D1 DB1 quantizer_latch
XL2 VDD VSS OUTN2 OUTP2 RST VSS D2 DB2 quantizer_latch
XL3 VDD VSS OUTN3 OUTP3 RST VSS D3 DB3 quantizer_latch
XL4 VDD VSS OUTN4 OUTP4 VSS RST D4 DB4 quantizer_latch
XL5 VDD VSS OUTN5 OUTP5 VSS RST D5 DB5 quantizer_latch
XL6 VDD VSS OUTN6 OUTP6 VSS RST D6 DB6 quantizer_latch

* estimated wire loads
* clock and input lines run along the seven comparators (about 80 um each)
CWCLKE CLKE VSS 15f
CWIN IN VSS 10f
CWREF0 REF0 VSS 3f
CWREF1 REF1 VSS 3f
CWREF2 REF2 VSS 3f
CWREF3 REF3 VSS 3f
CWREF4 REF4 VSS 3f
CWREF5 REF5 VSS 3f
CWREF6 REF6 VSS 3f
.ends quantizer

* clock gate: CLKE = CLK and not RST, so the comparators stay in reset while RST is high
.subckt quantizer_clock VDD VSS CLK RST CLKE

* reset inverter
XMRN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* clock NAND, about 4 fF on the CLK pin
* the nfet stack is wide because its falling edge starts the evaluation
XMGN1 CLKN CLK GATE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN2 GATE RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGP1 CLKN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGP2 CLKN RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock driver
* about 40 fF on CLKE (seven comparators and wire); the wide pfet gives the rising edge
XMDN CLKE CLKN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP CLKE CLKN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends quantizer_clock

* StrongARM comparator: evaluates while CLKE is high; OUTN falls when INP is above INN
.subckt quantizer_comparator VDD VSS CLKE INP INN OUTP OUTN

* tail
* minimum width: a slower fall of P and Q spreads the input kick out in time
XM0 TAIL CLKE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair
* lvt so the pair still conducts at 0.8 V and ss cold (vth 0.67 V there)
* gm/ID 8.3 at VGS 0.8 and L 0.15 (43 uA/um): 36 uA per side gives 0.3 mS
* narrow, because the charge each gate kicks back onto IN grows with its width
XM1 P INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM2 Q INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* cross-coupled pair
* gm/ID 5.3 at VGS 1.0 and L 0.15 (76 uA/um): 0.4 mS per nfet against about 5 fF per output
XM3 OUTN OUTP P VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 OUTP OUTN Q VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switches
* minimum width: the reset phase lasts 2.5 ns, far longer than needed
XM7 OUTN CLKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM8 OUTP CLKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM9 P CLKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10 Q CLKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends quantizer_comparator

* SR latch with output buffers; PRESET high forces D high, CLEAR high forces D low
.subckt quantizer_latch VDD VSS OUTN OUTP PRESET CLEAR D DB

* comparator output inverters
* both see the same load in every latch state, which avoids a state-dependent offset
XMSN S OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP S OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRN R OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRP R OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* set and reset pull-downs
* ratioed against the 0.84 um holding pfets: about seven times stronger at every corner
XMSET DBI S VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMRESET DI R VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMPRESET DBI PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCLEAR DI CLEAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* storage inverters
XMAN DI DBI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAP DI DBI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBN DBI DI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBP DBI DI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output buffers
* 10 fF load each (DAC select gate and wire)
XMDN D DBI VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMDP D DBI VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMDBN DB DI VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMDBP DB DI VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends quantizer_latch
