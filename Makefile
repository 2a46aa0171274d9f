# Gouvel: benches, design runs and sign-off
PYTHON ?= python3
CONFIG = signoff/gouvel.toml

.PHONY: check test signoff layout cosim extract layout-picture burst packages gmid calibration loop headroom dac-settling balance quantizer-check power-up small-echo logic flow clean

# the README's test command, also run by CI
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: layout cosim
	signoff run $(CONFIG)
	signoff run signoff/gouvel_bridge.toml

# the drawn bridge core; the GDS is built, never committed
layout: build/gouvel_bridge.gds

build/gouvel_bridge.gds: layout/gouvel_bridge.py
	mkdir -p build
	$(PYTHON) layout/gouvel_bridge.py $@

# the control logic as a library for ngspice's d_cosim, built by Verilator through ngspice's vlnggen;
# vlnggen names its library after a .v source, so it names this one .so and make renames it
COSIM_SOURCES = rtl/gouvel_control_cosim.sv rtl/gouvel_control.sv rtl/gouvel_trim_sequencer.sv rtl/gouvel_tgc_decode.sv
cosim: build/gouvel_control.so

build/gouvel_control.so: $(COSIM_SOURCES)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module gouvel_control_cosim $(addprefix ../../,$(COSIM_SOURCES))
	mv build/cosim/.so $@

# the extracted bridge for design runs outside signoff
extract: layout
	signoff extract signoff/gouvel_bridge.toml gouvel_bridge

# the picture in doc/notes/bridge.rst
layout-picture: build/gouvel_bridge.gds
	$(PYTHON_EXE) layout/plot_bridge.py $< doc/bridge_layout.png

packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy gdstk matplotlib pytest

# main job: the typical-corner bursts after the trim search, their figures and a plot of the 6 dB code
# signoff sim exits non-zero when any row of the bench misses, so the main burst's own row decides
burst: packages layout cosim
	mkdir -p build
	signoff sim $(CONFIG) burst --corner tt --samples 0 | tee build/burst_tt.txt
	grep -q "row burst_typical, met" build/burst_tt.txt
	$(PYTHON) design/plot_burst.py build/signoff/gouvel.sim.burst/spec/burst/tt/step6 doc/burst_tt.png

# design runs; results are recorded in doc/design_notes.rst
gmid:
	$(PYTHON) design/gmid.py

calibration: extract
	cd design && $(PYTHON) loop_calibration.py tt ss_cold ff_hot
	cd design && $(PYTHON) loop_calibration.py tt ss_cold ff_hot --static --residual 0

loop:
	cd design && $(PYTHON) loop_scaling.py tt ss_cold ff_hot --table --burst 0 6 12 18 --snr

headroom:
	cd design && $(PYTHON) headroom.py --corner ss_cold

dac-settling:
	cd design && $(PYTHON) dac_settling.py --corner ss_cold

balance:
	cd design && $(PYTHON) balance.py --corner tt

quantizer-check:
	cd design/runs && $(PYTHON) quantizer_check.py tt ss_cold ff_hot

# settling of the AC-coupled gates and the VGA output after a power-up with RST held
power-up: extract
	cd design && $(PYTHON) power_up.py tt ss_cold ff_hot
	cd design && $(PYTHON) power_up.py ss_cold --ramp 1e-6

# the -30 dBFS burst against an offset at the quantizer input, tt, on the transistors with the burst
# bench's code and on the loop model with the parameters of make burst's model run; about 17 CPU-minutes
SMALL_ECHO_OFFSETS = -7.5 -5 -2.5 -1 0 1 2.5 5
SMALL_ECHO_PARAMETERS = build/signoff/gouvel.sim.burst/spec/burst/tt/model/parameters.txt
small-echo: extract
	$(PYTHON) design/small_echo.py transistors --code 24 --offsets $(SMALL_ECHO_OFFSETS) --workers 4 --keep build/small_echo/transistors
	$(PYTHON) design/small_echo.py model --code 24 --parameters $(SMALL_ECHO_PARAMETERS) --offsets $(SMALL_ECHO_OFFSETS) --keep build/small_echo/model
	$(PYTHON) design/small_echo.py model --code 24 --parameters $(SMALL_ECHO_PARAMETERS) --offsets $(SMALL_ECHO_OFFSETS) --servo 0.5 --keep build/small_echo/servo
	$(PYTHON) design/small_echo.py model --code 24 --parameters $(SMALL_ECHO_PARAMETERS) --offsets $(SMALL_ECHO_OFFSETS) --dither 12.5 --keep build/small_echo/dither

# control logic: its Icarus benches; its OpenROAD flow with the slack at the slow and fast corners
logic:
	$(PYTHON) benches/logic.py

flow:
	flow/run.sh

clean:
	rm -rf build
