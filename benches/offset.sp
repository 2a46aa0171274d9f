offset: quantizer input against VCM after RST and after a 200 us line, VGA at 18 dB
.include benches/constants.spice
.param t_reset=150n
vdd vdd 0 {vdd}
vqp vqp_s 0 {level_vqp}
rqp vqp_s vqp 50
vqn vqn_s 0 {level_vqn}
rqn vqn_s vqn 50
vrefp refp 0 {reference_centre + span_zero_db / 4}
vrefn refn 0 {reference_centre - span_zero_db / 4}
vlow low 0 0
vhigh high 0 {vdd}

* RST with a 1 ns fall through the driver's resistance; the quantizer's clock is stopped
vrst rst_s 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset + 1n} 0)
rrst rst_s rst 50
vclk clk 0 0

* element on E, which floats once RST falls
cp e 0 {element_cp}
rm e m1 {element_rm}
lm m1 m2 {element_lm}
cm m2 0 {element_cm}

xbias vdd 0 ib_bridge ib_vga 0 gouvel_bias
xbridge vdd 0 e tia vcm rst low low low high low high high high low refp refn
+ db0 db1 db2 db3 db4 db5 db6 ib_bridge n tia gouvel_bridge
xvga vdd 0 tia vq vcm rst low low low low high ib_vga gouvel_vga
xquantizer vdd 0 clk vq vqp vqn vcm d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 rst gouvel_quantizer

* wires between blocks, as in the top netlist
cw_tia tia 0 15f
cw_vq vq 0 15f
cw_vcm vcm 0 20f
cw_db0 db0 0 8f
cw_db1 db1 0 8f
cw_db2 db2 0 8f
cw_db3 db3 0 8f
cw_db4 db4 0 8f
cw_db5 db5 0 8f
cw_db6 db6 0 8f
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f
cd5 d5 0 10f
cd6 d6 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vq vcm rst
* nothing moves after the release settles, so the step may grow to 1 us
tran 1n 205u 0 1u
let offset = v(vq) - v(vcm)
wrdata offset.dat offset v(rst)
.endc
.end
