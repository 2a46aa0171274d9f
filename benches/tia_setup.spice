* TIA fixture: bias, bridge with the element and code 29, VGA at 6 dB as load
* Rm is noiseless here: the TIA rows exclude its noise. The DAC inputs hold code 4.
.include benches/constants.spice
vdd vdd 0 {vdd}
vcm vcm_s 0 {level_vcm}
rcm vcm_s vcm 1k
vrefp refp 0 {reference_centre + span_zero_db / 4}
vrefn refn 0 {reference_centre - span_zero_db / 4}
vlow low 0 0
vhigh high 0 {vdd}

cp e 0 {element_cp}
rm e m1 {element_rm} noisy=0
lm m1 m2 {element_lm}
cm m2 0 {element_cm}
* E floats between resets. A choke holds its DC at VCM for the small-signal runs and is open at
* signal frequencies; a gigaohm there left Newton at the mercy of the TIA's gain and failed the
* operating point now and then.
lhold e vcm_s 1k
.nodeset v(tia)=1.0

xbias vdd 0 ib_bridge ib_vga 0 gouvel_bias
xbridge vdd 0 e tia vcm low low low low high low high high high low refp refn
+ low low low low high high high ib_bridge n fb gouvel_bridge
* the OTA output and the feedback network meet through a 0 V source, where tia_loop injects
vjoin fb tia dc 0
xvga vdd 0 tia vq vcm low low low high low low ib_vga gouvel_vga
* quantizer input estimate as the VGA's load
cq vq 0 500f
