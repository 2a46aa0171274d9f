tia_noise: input-referred current noise at N with Cp and Cref at the input
.include benches/tia_setup.spice
iin 0 n dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(tia) iin dec 20 100k 100meg
setplot noise1
wrdata tia_noise.dat inoise_spectrum
.endc
.end
