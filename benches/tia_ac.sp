tia_ac: transimpedance from a current at N to the TIA output
.include benches/tia_setup.spice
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
