# Gouvel

Gouvel is the element-matched receive macro of a 3D ultrasound probe ASIC in SKY130. It is a
continuous-time band-pass delta-sigma ADC whose only loop filter is the PZT element's own
motional resonance. A capacitor bridge feeds the DAC back to the element through Cref and cancels
the element's parallel capacitance Cp with a trimmed replica arm Cc, so the TIA senses the motional
current alone. A VGA scales the TIA output into a 3-bit flash quantizer clocked at 200 MHz, and
the thermometer code drives the DAC directly. Time-gain control lowers the DAC span and raises the
VGA gain in equal 6 dB steps, so the input full scale falls while the loop gain holds.

```
   VREFP VREFN                                          VQP  VQN
      |   |                                              |    |
   +--v---v--+   DB<6:0>, complements of the code      +-v----v------------+
+->|   DAC   |<----------------------------------------| quantizer         |<-- CLK
|  | 7 inv.  |<-- TRIM, PAT                            | 7 StrongARM + SR  |--> D<6:0>
|  +-+-----+-+                                         | ladder, VCM tap   |
|    |Cref |Cref (replica)          Rf || Cf           +--^-------------+--+
|  E +     + N --------------+---/\/\/\---+               |             | VCM
|  ELEC    +--[Cc array]     +-(-)  TIA   +-----> VGA ----+             |
|  element     CC<5:0>         (+)-- E    OTA   0..18 dB <--------------+
+--+ (bench)                                   G<3:0>
     RST: E to VCM, TIA and VGA at unity gain; TRIM_RESET: Cf shorted alone
     bias: constant-gm with start-up, 10 uA to the bridge and to the VGA
```

The blocks are hand-written SPICE, one cell a file in `circuits/`: `gouvel_bias`, `gouvel_bridge`
(TIA, Rf, Cf, switches, both Cref arms, the Cc array and the DAC), `gouvel_vga` and
`gouvel_quantizer`. `circuits/gouvel.spice` is the top cell `gouvel` that the benches include.
Devices were sized from gm/ID tables that `design/gmid.py` makes from ngspice sweeps of the kit's
devices (`design/gmid/`, generated). The bridge core is drawn by `layout/gouvel_bridge.py` (gdstk,
built by `make layout`, never committed) and every bench simulates it extracted.

The control logic is SystemVerilog in `rtl/`: `gouvel_control` decodes the TGC step into the
VGA's selects and runs the Cc trim search (`gouvel_trim_sequencer`). The trim and burst benches
run it inside ngspice through d_cosim, compiled by Verilator (`make cosim`), and `flow/run.sh`
takes it through the stock OpenROAD flow on sky130hd. `model/` holds the real-number
SystemVerilog model of the loop (element, bridge, TIA, VGA, quantizer, DAC), which
`benches/model.py` runs in Icarus with parameters from block simulations at the same corner.

## Ports of gouvel

| Port | Kind | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| ELEC | analog | element electrode (node E) |
| CLK | input | 200 MHz clock from the bench |
| RST | input | E to VCM, TIA at unity gain, VGA offset correction, quantizer reset to code 4 |
| G0 to G3 | input | one-hot VGA setting, 0, 6, 12, 18 dB |
| CC0 to CC5 | input | Cc code, binary, 50 fF LSB |
| TRIM, PAT | input | trim mode: Rf opened, every DAC inverter driven by PAT |
| TRIM_RESET | input | Cf shorted alone, E left floating |
| VREFP, VREFN | reference | DAC levels, S0/2^k apart about 0.8 V on TGC step k (S0 = 0.28 V) |
| VQP, VQN | reference | ladder ends, 1.2 and 0.8 V |
| D0 to D6 | output | thermometer code, Dk high when the quantizer input is above tap k |

## Results

All transistor figures are from one `signoff run signoff/gouvel.toml` on this revision
(each row at its corners, mismatch rows with their samples). The bridge is extracted (capacitance only); the bias, VGA and quantizer are
schematics with estimated wire loads. Model figures are from the calibrated loop calculation
(`make calibration`, then `make loop`).

| Row | Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| burst_typical, burst | 5 MHz tone of the code, -6 dBFS, 6 dB (dBFS) | -12 to -3 | -8.26 | -8.39 | -7.90 | transistors |
| power | supply and references while converting (mW) | 5.0 or less at tt | 1.04 | 0.66 (not judged) | 1.63 (not judged) | transistors |
| tia_noise | input current noise at 5 MHz, .noise estimate (pA/rtHz) | 1.0 or less | 0.68 | 0.70 | 0.69 | extracted bridge |
| tia_bandwidth | transimpedance -3 dB (MHz) | 7 or more | 25.3 | 17.6 | 31.0 | extracted bridge |
| tia_stability | TIA loop phase margin (deg) | 45 or more | 62.6 | 58.9 | 66.6 | extracted bridge |
| vga_gain | worst error of the four settings in band (dB) | 1.5 or less | 0.35 | 0.48 | 0.34 | schematic |
| vga_gain_mismatch | the same, worst of 20 samples at tt (dB) | 1.5 or less | 0.41 | | | schematic |
| vga_stability | worst phase margin of the four settings (deg) | 45 or more | 67.0 | 63.7 | 71.2 | schematic |
| bias_startup | settling after a supply ramp (us) | 5 or less | 1.00 | 1.01 | 0.97 | schematic |
| cc_residual, cc_residual_mismatch | Cp - Cc after the trim search, Cp 1.0 (fF); Cp 0.7 and 1.3 in `doc/notes/trim.rst` | 0 to 150 | 340.3 (missed) | 313.2 (missed) | -153.4 (missed) | transistors, extracted bridge |
| snr, snr_mismatch | in-band SNR, -6 dBFS, 6 dB (dB) | 40 or more | not built; loop calculation 37.1 | 33.8 | 37.6 | model |
| agreement, logic and flow rows | | | not built | | | |
| vga_bandwidth_18db (project) | VGA -3 dB at 18 dB (MHz) | 35 or more | 32.5 (missed) | 24.6 (missed) | 41.1 | schematic |
| comparator_offset (project) | offset sigma of one slice, 20 samples (mV) | 5 or less | 3.95 | 3.91 | 3.86 | schematic |
| offset_quantizer_input (project) | quantizer input minus VCM at 18 dB after RST and after 200 us, worst of 10 samples (mV) | -12 to 12 | 4.05 | -5.08 | 5.40 | bridge extracted |
| burst_0db, burst_12db, burst_18db (project) | tone at 0, 12 and 18 dB (dBFS) | -12 to -3 | -8.70, -8.39, -8.76 | -8.77, -8.59, -8.92 | -8.21, -7.78, -9.04 | transistors |
| burst rails (project, five bursts) | clocks at code 0 or 7 (%) | 2 or less | 0 at every step | 0 at every step | 0 to 1; 28.7 at 18 dB (missed) | transistors |
| burst lines (project, five bursts) | largest line beside the tone, 1.7 to 25 MHz (dBFS) | -20 or less | -25.6 to -35.9 | -27.5 to -34.5; -16.6 at -30 dBFS (missed) | -20.1 to -33.4; -15.0 at 12 dB, -13.3 at 18 dB (missed) | transistors |
| burst_small (project) | -30 dBFS tone against its input (dB) | -2 to 2 | +2.03 (missed) | -0.71 | -3.89 (missed) | transistors |
| gouvel_bridge.area_um2 (bridge configuration) | drawn area (um^2) | 22,500 or less | 21,541; DRC clean, LVS match | | | layout |

The burst benches take the Cc code from the trim search (the control logic in ngspice through
d_cosim, `doc/notes/trim.rst`) at their own process corner, 27 C and the nominal supply, Cp 1.0;
`make cosim` builds the logic's library first. The search adds about 8 to 11 minutes; a burst takes
8 to 10 minutes on one core of this machine with eight runs side by side, so `make burst` takes about
10 minutes.

Rows not met yet, and parts not built yet, are listed with their reasons in `signoff/pending`,
which CI prints. The loop has no 6 dB of gain margin at ss_cold in this architecture (design notes,
the loop at the corners), which is why the ss_cold bursts carry a line near 10 MHz.

## Use

Two commands do everything on a fresh machine with the tools below.

```
make burst                 # the typical-corner bursts: prints tone_dbfs, power_mw, agreement_db, writes doc/burst_tt.png
bash .ci/run               # installs what is missing, runs the tests and signs off (calls make check)
```

`make burst` draws the bridge, builds the control logic for d_cosim, and runs the burst bench at
tt: the trim search on the transistors, then the five bursts (6 dB at -6 dBFS, 0, 12 and 18 dB,
and -30 dBFS at 6 dB) side by side and the loop model on the 6 dB stimulus, and plots the 6 dB
output code and its spectrum. It takes about 25 minutes on a loaded machine (about 55
CPU-minutes). `make check` runs the pytest suite of the measurement code, draws the bridge, builds
the control logic and then runs `signoff run` on `signoff/gouvel.toml` and on
`signoff/gouvel_bridge.toml` (the drawn core alone: DRC, LVS, extraction, its area and a planted
layout fault).

Design runs, whose results are kept in `doc/design_notes.rst`: `make calibration` (AC runs of the
whole modulator at every corner, step, Cp and residual, about 25 CPU-minutes) and `make loop` (the
calibrated stability table, bursts and SNR), `python3 design/crossings.py` (the short benches at the
crossings of the ranges), `make headroom`, `make dac-settling`, `make balance`,
`make quantizer-check`, `make layout-picture` and `make gmid`. `make logic` and `make flow` run
the control logic's benches and flow alone. The datasheet's curves come from
`design/datasheet_curves.py` (the loop model at tt), `design/plot_residual.py` and
`design/datasheet_table.py` (the results table, from the values of the signoff runs).

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| Magic, Netgen, KLayout | DRC, LVS and extraction of the bridge, run by `signoff` |
| sky130A under `PDK_ROOT` | device models |
| `signoff` | the project's sign-off; required |
| Python 3 with numpy, scipy, matplotlib, gdstk, pytest | measurement, design scripts and tests (installed by `.ci/run`) |
| Icarus Verilog 13 | the loop model and the control logic's benches |
| Verilator 5.046, through `ngspice vlnggen` | the control logic inside ngspice (d_cosim) |
| Yosys, OpenROAD and OpenROAD-flow-scripts under `FLOW_HOME` | the control logic's flow on sky130hd |

`signoff` judges the benches against the locked limits in `signoff/gouvel.limits.toml` at the
three corners and with mismatch samples. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Documents

- `doc/design_notes.rst`: the calibrated loop, its attempts and table, SNR, crossings, design runs
  and the design failures met.
- `doc/design_review.rst`: the review findings and what covers each.
- `doc/datasheet.rst`: the macro for its users: ports, operating conditions, the trim and TGC
  procedures, every row at each corner and the main curves.
- `doc/notes/`: one note per block; the bridge's includes the layout (`doc/bridge_layout.png`);
  `model.rst`, `trim.rst` and `control.rst` cover the loop model, the trim search and the control
  logic.
