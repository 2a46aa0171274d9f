tia_noise: input-referred current noise at N with Cp and Cref at the input
.include benches/tia_setup.spice
iin 0 n dc 0 ac 1
* The pseudo-resistor gates of the TIA and the VGA and the VGA's hold node H reach their levels through
* leakage near the default gmin of 1 pS, which lost the operating point in 1 to 2 % of mismatch samples;
* at 100 pS the junction gmin swamps that leakage and moves the 5 MHz noise by 0.05 % at most.
.options gmin=1e-10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(tia) iin dec 20 100k 100meg
setplot noise1
wrdata tia_noise.dat inoise_spectrum
.endc
.end
