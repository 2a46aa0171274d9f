tia_loop: TIA loop gain by Middlebrook's voltage and current injection at the OTA's inverting input
.include benches/tia_setup.spice
* the injection source sits across the N wire inside the bridge; it shorts that wire for DC
vinj xbridge.ninm xbridge.n dc 0 ac 1
iinj 0 xbridge.n dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 100k 2g
let voltage_ratio = -v(xbridge.n)/v(xbridge.ninm)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 100k 2g
let current_ratio = (1 + i(vinj))/(-i(vinj))
let loop = (current_ratio*ac1.voltage_ratio - 1)/(current_ratio + ac1.voltage_ratio + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_tia.dat loop_re loop_im
.endc
.end
