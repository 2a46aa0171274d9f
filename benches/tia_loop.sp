tia_loop: TIA loop gain by Middlebrook's voltage and current injection at the OTA's output
.include benches/tia_setup.spice
* the injection source is the fixture's 0 V join between the bridge's ports OUT and FB; every path
* of the loop, the coupling of N to E in the drawn core too, passes there
iinj 0 tia dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vjoin acmag=1
ac dec 40 100k 2g
let voltage_ratio = -v(tia)/v(fb)
alter vjoin acmag=0
alter iinj acmag=1
ac dec 40 100k 2g
let current_ratio = (1 + i(vjoin))/(-i(vjoin))
let loop = (current_ratio*ac1.voltage_ratio - 1)/(current_ratio + ac1.voltage_ratio + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_tia.dat loop_re loop_im
.endc
.end
