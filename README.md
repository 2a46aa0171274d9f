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

The blocks are hand-written SPICE, one cell a file in `circuits/`: `bias`, `bridge` (TIA, Rf, Cf,
switches, both Cref arms, the Cc array and the DAC), `vga` and `quantizer`. `circuits/gouvel.spice`
is the top netlist that the benches include. Devices were sized from gm/ID tables that
`design/gmid.py` makes from ngspice sweeps of the kit's devices (`design/gmid/`, generated).

## Results

Schematic figures from one `signoff run signoff/gouvel.toml` (each row's bench at the corner
named), the model figure from `design/loop_scaling.py`. None is from an extracted layout yet; the
TIA rows ask for the extracted core and are judged on the schematic until it is drawn.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| burst_typical, burst: 5 MHz tone of the code, -6 dBFS in, 6 dB setting | -12 to -3 dBFS | -7.73 | -8.24 | -7.33 |
| power while converting, supply and references | 5.0 mW or less, at tt | 0.79 | 0.49 (not judged) | 1.29 (not judged) |
| tia_noise: input current noise at 5 MHz (.noise estimate) | 1.0 pA/rtHz or less | 0.50 | 0.53 | 0.49 |
| tia_bandwidth: transimpedance -3 dB | 7 MHz or more | 15.3 | 11.2 | 18.6 |
| tia_stability: TIA loop phase margin | 45 deg or more | 86.0 | 85.0 | 88.4 |
| vga_gain: worst error of the four settings in band | 1.5 dB or less | 0.27 | 0.41 | 0.28 |
| vga_gain_mismatch: 20 samples at tt | 1.5 dB or less | 0.31 | | |
| vga_stability: worst phase margin of the four settings | 45 deg or more | 59.3 | 56.4 | 63.0 |
| bias_startup: settling after a supply ramp | 5 us or less | 1.00 | 1.01 | 0.97 |
| vga_bandwidth_18db (project row, from the loop calculation) | 35 MHz or more | 36.9 | 27.8 (missed, pending) | 47.5 |
| loop calculation: SNR at -6 dBFS, 4.993 MHz, 6 dB setting (model) | 40 dB or more (row snr is on the SystemVerilog model, not built) | 39.9 | 42.0 | 38.9 |

The burst bench takes the Cc code that leaves the bridge residual nearest 75 fF at its own
corner, from an AC run of the bridge (codes 27, 23 and 33, residuals 89, 91 and 67 fF), standing in
for the trim search until it exists.

Rows not met yet, and parts not built yet, are listed with their reasons in `signoff/pending`,
which CI prints.

## Use

Two commands do everything on a fresh machine with the tools below.

```
make burst                 # the typical-corner burst: prints tone_dbfs and power_mw, writes doc/burst_tt.png
bash .ci/run               # installs the Python packages, runs the tests and signs off (calls make check)
```

`make burst` runs the burst bench at tt (about 3 CPU-minutes) and plots the output code and its
spectrum. `make check` runs the pytest suite of the measurement code and then
`signoff run signoff/gouvel.toml`.

Design runs, whose results are kept in `doc/design_notes.rst`: `make loop` (loop scaling),
`make headroom` (operating point at ss_cold), `make dac-settling`, `make balance` (trim detection
on the whole modulator), `make quantizer-check` and `make gmid`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| sky130A under `PDK_ROOT` | device models |
| `signoff` | the project's sign-off; required |
| Python 3 with numpy, scipy, matplotlib, gdstk, pytest | measurement, design scripts and tests (installed by `.ci/run`) |

`signoff` judges the benches against the locked limits in `signoff/gouvel.limits.toml` at the
three corners and with mismatch samples. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Documents

- `doc/design_notes.rst`: loop scaling, design runs, results and the design failures met.
- `doc/design_review.rst`: the review findings and what covers each.
- `doc/notes/`: one note per block.
