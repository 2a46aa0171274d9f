* startup: bias start-up after a supply ramp, against the forced operating point

* supply ramp, 0 to vdd in 1 us, through a source resistance; the operating point takes the dc value
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply supply vdd 1

xbias vdd 0 ib_bridge ib_vga 0 gouvel_bias

* consumer diodes, measured through 0 V sources
vbridge vdd source_bridge 0
xload_bridge ib_bridge ib_bridge source_bridge vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vvga vdd source_vga 0
xload_vga ib_vga ib_vga source_vga vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* forced operating point: the core starts at its working solution
.nodeset v(xbias.vn)=0.58 v(xbias.vp)={vdd-0.65} v(xbias.vc)=0.9 v(xbias.kick)=0

* With uic, ngspice starts the nodeset nodes at their nodeset values, which turns the core on
* by itself. These initial conditions put them back to zero like every other node.
.ic v(xbias.vn)=0 v(xbias.vp)=0 v(xbias.vc)=0 v(xbias.kick)=0

.control
set wr_singlescale
set wr_vecnames
save i(vbridge) i(vvga) v(xbias.vn) v(xbias.vp) v(xbias.kick) v(xbias.vc)
op
wrdata forced.dat i(vbridge) i(vvga)

* every node starts at zero, so only the start-up circuit can turn the core on
tran 2n 12u uic
wrdata startup.dat i(vbridge) i(vvga) v(xbias.vn) v(xbias.vp) v(xbias.kick) v(xbias.vc)
.endc

.end
