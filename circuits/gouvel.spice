* gouvel: element-matched band-pass delta-sigma receive macro, top netlist
.subckt gouvel VDD VSS ELEC CLK RST G0 G1 G2 G3 CC0 CC1 CC2 CC3 CC4 CC5 TRIM PAT TRIM_RESET TRIM_ZERO
+ VREFP VREFN VQP VQN D0 D1 D2 D3 D4 D5 D6
xbias VDD VSS ib_bridge ib_vga TRIM gouvel_bias
xbridge VDD VSS ELEC tia vcm RST TRIM PAT TRIM_RESET CC0 CC1 CC2 CC3 CC4 CC5 VREFP VREFN
+ db0 db1 db2 db3 db4 db5 db6 ib_bridge n tia gouvel_bridge
xvga VDD VSS tia vq vcm RST TRIM_ZERO G0 G1 G2 G3 ib_vga gouvel_vga
xquantizer VDD VSS CLK vq VQP VQN vcm D0 D1 D2 D3 D4 D5 D6 db0 db1 db2 db3 db4 db5 db6 RST gouvel_quantizer

* wires between blocks, about 0.2 fF/um
cw_tia tia VSS 15f
cw_vq vq VSS 15f
cw_vcm vcm VSS 20f
cw_db0 db0 VSS 8f
cw_db1 db1 VSS 8f
cw_db2 db2 VSS 8f
cw_db3 db3 VSS 8f
cw_db4 db4 VSS 8f
cw_db5 db5 VSS 8f
cw_db6 db6 VSS 8f
.ends gouvel
