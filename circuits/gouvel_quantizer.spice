* gouvel_quantizer: 3-bit flash, seven StrongARM comparators with SR latches on a res_high_po ladder
.subckt gouvel_quantizer VDD VSS CLK IN VQP VQN VCM D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6 RST

* reference ladder, eight equal segments
* 500 ohm each (w 2.85 l 3.13): 100 uA at 0.4 V, and 1 kohm Thevenin resistance at VCM
xr8 VQP tap6 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xr7 tap6 tap5 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xr6 tap5 tap4 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xr5 tap4 VCM VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xr4 VCM tap2 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xr3 tap2 tap1 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xr2 tap1 tap0 VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xr1 tap0 VQN VSS sky130_fd_pr__res_high_po w=2.85 l=3.13

* VCM decoupling
* two 27 x 27 um units, about 3 pF: 10 kohm at 5 MHz, so the ladder sets the in-band impedance
xcvcm1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcvcm2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* input kickback filter
* IN collects the kick of all seven comparators on 1 pF behind the VGA's 1 kohm; each slice gives
* its reference input the same share (one seventh of the capacitance, seven times the resistance)
xcin IN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* clock gate and buffer
xclock VDD VSS CLK RST clke gouvel_quantizer_clock

* slices: comparators against the taps, latches reset to code 4
xs0 VDD VSS clke IN tap0 RST VSS D0 DB0 gouvel_quantizer_slice
xs1 VDD VSS clke IN tap1 RST VSS D1 DB1 gouvel_quantizer_slice
xs2 VDD VSS clke IN tap2 RST VSS D2 DB2 gouvel_quantizer_slice
xs3 VDD VSS clke IN VCM RST VSS D3 DB3 gouvel_quantizer_slice
xs4 VDD VSS clke IN tap4 VSS RST D4 DB4 gouvel_quantizer_slice
xs5 VDD VSS clke IN tap5 VSS RST D5 DB5 gouvel_quantizer_slice
xs6 VDD VSS clke IN tap6 VSS RST D6 DB6 gouvel_quantizer_slice

* estimated wire loads
* clock and input lines run along the seven comparators (about 80 um each)
cwclke clke VSS 15f
cwin IN VSS 10f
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

* slice: reference kickback filter, comparator and latch; D high when IN is above TAP
.subckt gouvel_quantizer_slice VDD VSS CLKE IN TAP PRESET CLEAR D DB

* reference kickback filter
* 6.2 kohm (w 0.69 l 12) and 148 fF (8.5 x 8.5 um) hold a kick as long and as deep as IN's share, so the
* kicks on both inputs stay alike through the decision; the tap's own 0.4 to 1 kohm adds to the 6.2
xr TAP ref VSS sky130_fd_pr__res_high_po w=0.69 l=12
xc ref VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
cw ref VSS 3f

xcomparator VDD VSS CLKE IN ref outp outn gouvel_quantizer_comparator
xlatch VDD VSS outn outp PRESET CLEAR D DB gouvel_quantizer_latch
.ends gouvel_quantizer_slice

* StrongARM comparator: evaluates while CLKE is high; OUTN falls when INP is above INN
.subckt gouvel_quantizer_comparator VDD VSS CLKE INP INN OUTP OUTN

* tail
* minimum width: a slower fall of P and Q spreads the input kick out in time
xm0 tail CLKE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair
* regular vt for its lower threshold mismatch (3.36 against 5.46 mV um): 2 um^2 gives 3.4 mV for the
* pair, where lvt would need 5.2 um^2 and kick back 2.6 times the charge
* L 0.5: 34 uA/um at VGS 1.0 at tt, and 10 uA/um at the 0.85 V tap at ss cold (vth 0.69 V)
xm1 p INP tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 q INN tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair
* nfets 2 um wide: their threshold mismatch (6.1 mV for the pair) reaches the input divided by
* about 10, 0.8 mV; the pfets switch after the decision and add 0.3 mV
xm3 OUTN OUTP p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 OUTP OUTN q VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switches
* minimum width: the reset phase lasts 2.5 ns, far longer than needed, and a 20 mV shift of any
* one threshold moves the offset by less than 0.4 mV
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
* D drives the logic's 10 fF; DB drives the DAC select and its line in the drawn bridge, about 100 fF
xmdn D dbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmdp D dbi VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmdbn DB di VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdbp DB di VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends gouvel_quantizer_latch
