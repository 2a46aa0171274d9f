* quantizer check: slow input ramp, then full-scale steps, 200 MHz clock
* quantizer_check.py puts the kit's model section for each corner in place of this line
.lib sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param shift=0
.include ../../circuits/gouvel_quantizer.spice

* supplies and references
VDD vdd 0 {vdd}
VQP vqp_source 0 {1.2 + shift}
VQN vqn_source 0 {0.8 + shift}
RQP vqp_source vqp 50
RQN vqn_source vqn 50
ITEST 0 vcm 0

* clock and reset, 100 ps edges through 100 ohm
VCLK clk_source 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
RCLK clk_source clk 100
VRST rst_source 0 pwl(0 {vdd} 11.2n {vdd} 11.3n 0)
RRST rst_source rst 100

* input: VGA output of about 1 kohm
* ramp 0.75 to 1.25 V at 1 mV per clock, then steps between 0.825 and 1.175 V at each falling clock edge
* shift moves the input and both ladder ends together to test the input common-mode range
VSHIFT in_shift 0 {shift}
VIN in_source in_shift pwl(0 0.75 15n 0.75 2515n 1.25 2525n 1.25 2525.1n 0.825
+ 2530n 0.825 2530.1n 1.175 2535n 1.175 2535.1n 0.825 2540n 0.825 2540.1n 1.175
+ 2545n 1.175 2545.1n 0.825 2550n 0.825 2550.1n 1.175 2555n 1.175 2555.1n 0.825
+ 2560n 0.825 2560.1n 1.175 2565n 1.175 2565.1n 0.825 2570n 0.825 2570.1n 1.175
+ 2575n 1.175 2575.1n 0.825 2580n 0.825 2580.1n 1.175 2585n 1.175 2585.1n 0.825)
RIN in_source in 1k

XQ vdd 0 clk in vqp vqn vcm d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 rst gouvel_quantizer

* DAC select gate and wire on every output
CD0 d0 0 10f
CD1 d1 0 10f
CD2 d2 0 10f
CD3 d3 0 10f
CD4 d4 0 10f
CD5 d5 0 10f
CD6 d6 0 10f
CB0 db0 0 10f
CB1 db1 0 10f
CB2 db2 0 10f
CB3 db3 0 10f
CB4 db4 0 10f
CB5 db5 0 10f
CB6 db6 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* VCM source resistance
dc ITEST 0 10u 10u
let vcm_resistance = (v(vcm)[1] - v(vcm)[0]) / 10u
echo "vcm_resistance_ohm = $&vcm_resistance"
destroy all

save vdd clk in in_source vqp vqn vcm xq.xs0.ref xq.xs1.ref xq.xs2.ref xq.xs3.ref xq.xs4.ref xq.xs5.ref xq.xs6.ref
+ d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 i(VDD) i(VQP) i(VQN)
tran 50p 2590n
let vdd_current = -i(VDD)
let vqp_current = -i(VQP)
let vqn_current = -i(VQN)
wrdata quantizer_check.dat vdd clk in in_source vqp vqn vcm xq.xs0.ref xq.xs1.ref xq.xs2.ref xq.xs3.ref xq.xs4.ref xq.xs5.ref xq.xs6.ref
+ d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 vdd_current vqp_current vqn_current
.endc
.end
