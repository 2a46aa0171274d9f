bridge_ac: transimpedance of the bridge alone, from a current at N, with an ideal 10 uA reference
* as tia_setup, but the bias block is an ideal sink and a 0.5 pF load stands in for the VGA
.include benches/constants.spice
vdd vdd 0 {vdd}
vcm vcm_s 0 {level_vcm}
rcm vcm_s vcm 1k
vrefp refp 0 {reference_centre + span_zero_db / 4}
vrefn refn 0 {reference_centre - span_zero_db / 4}
vlow low 0 0
vhigh high 0 {vdd}
ibias ib_bridge 0 10u

cp e 0 {element_cp}
rm e m1 {element_rm} noisy=0
lm m1 m2 {element_lm}
cm m2 0 {element_cm}
* a choke holds E's DC at VCM and is open at signal frequencies
lhold e vcm_s 1k
.nodeset v(tia)=1.0

xbridge vdd 0 e tia vcm low low low low high low high high high low refp refn
+ low low low low high high high ib_bridge n tia gouvel_bridge
cload tia 0 0.5p
iin 0 n dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10k 1g
let transimpedance = mag(v(tia))
wrdata tia_ac.dat transimpedance
.endc
.end
