* Gouvel bench constants: the element, the band, the clock and the levels
* benches/constants.py reads these lines, so Python runs and decks share one source.

* Butterworth-Van Dyke element
.param element_cp=1.53e-12 element_rm=8.2e3 element_lm=1.305e-3 element_cm=0.776e-12

* band of the SNR
.param band_low=3.125e6 band_high=6.875e6

* clock: 200 MHz, first rising edge at 2.5 ns, 100 ps edges
.param clock_period=5e-9 clock_delay=2.5e-9 clock_edge=100e-12

* ladder ends and the DAC's centre; S0 is the DAC span at the 0 dB step
.param level_vqp=1.2 level_vqn=0.8 level_vcm=1.0 reference_centre=0.8 span_zero_db=0.28

* bridge capacitors per arm
.param bridge_cref=0.7e-12 bridge_cf=50e-15 bridge_rf=100e3
