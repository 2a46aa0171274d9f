* ss_cold sample 1
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.option seed=1 reltol=1e-3
.temp -20
.param vdd=1.62
.param cp_scale=1.0
