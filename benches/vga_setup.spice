* VGA fixture: bias, VGA, and the quantizer as its load, held in reset
* Newton needs more iterations and the smaller gmin to find the pseudo-resistor and hold-node levels
.options itl1=1000 klu
vdd vdd 0 {vdd}
.include benches/constants.spice
.param vqp_level={level_vqp} vqn_level={level_vqn}
vqp vqp_s 0 {vqp_level}
rqp vqp_s vqp 50
vqn vqn_s 0 {vqn_level}
rqn vqn_s vqn 50
* clock low and RST high keep the comparators in reset; the AC load is their input capacitance
vclk clk_s 0 0
rclk clk_s clk 50
vqrst qrst 0 {vdd}

* input at the ladder's centre level, through 1 kohm
vin in_s 0 dc {(vqp_level + vqn_level) / 2} ac 1
rin in_s in 1k

* gain select, one-hot; the VGA's own RST is low
vrst rst 0 0
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0

xbias vdd 0 ib_bridge ib_vga 0 gouvel_bias
* the bridge's bias sink needs a load: a PMOS diode like the bridge's own
xmbridge ib_bridge ib_bridge vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvga vdd 0 in out vcm rst 0 g0 g1 g2 g3 ib_vga gouvel_vga
* The offset correction is held on the VGA's node H between resets, which no DC solution can find. The
* decks set this source so that the output sits at VCM; through 1 Gohm it pins H at DC alone.
vhold hold_s 0 1.0
rhold hold_s xvga.h 1g
xquantizer vdd 0 clk out vqp vqn vcm d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 qrst gouvel_quantizer
* each latch output drives the DAC select gate and its wire
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f
cd5 d5 0 10f
cd6 d6 0 10f
cdb0 db0 0 10f
cdb1 db1 0 10f
cdb2 db2 0 10f
cdb3 db3 0 10f
cdb4 db4 0 10f
cdb5 db5 0 10f
cdb6 db6 0 10f
