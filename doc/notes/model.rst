Loop model
==========

Design
------

``model/`` holds a real-number SystemVerilog model of the whole loop, one block a file, runnable in
Icarus 13 with ``-g2012``. The top module ``gouvel_loop_model`` has the macro's control ports and the
thermometer output. At each rising clock edge it integrates the period just ended in fixed sub-steps
(one up to the DAC step, three after it), decides the code from the VGA output, and drives the
thermometer output 1 ns later. Parameters come from a text file (``+parameters=FILE``, one
``name value`` a line, SI units); ``+cp_scale=``, ``+tone_amplitude=``, ``+tone_frequency=``,
``+tone_start=``, ``+tone_stop=``, ``+seed=`` and ``+noiseless`` set the run.
``model/nominal_parameters.txt`` holds typical design values for runs without block simulations.

Equations
---------

With ``v_d`` the mean DAC output about its centre, ``q_b`` and ``i_b`` the charge on Cm and the
current of motional arm ``b``, and ``Q_0`` the charge left on E when RST releases it:

* E node: ``V_E = (Cref v_d - sum q_b - Q_0) / C_E``, with ``C_E`` the measured capacitance at E
  plus ``(cp_scale - 1) Cp``; RST holds ``V_E = 0``.
* Motional arm: ``Lm di_b/dt = V_E - Rm i_b - q_b/Cm - v_noise,b - v_source`` (source in arm 0 only),
  ``dq_b/dt = i_b``, integrated with Heun's method.
* N node: against the current that the arms take, N receives at once the charge
  ``Q = C_res V_E + C_inj v_inj``, with ``C_res = residual_zero - code cc_step + (cp_scale - 1) Cp``.
* TIA: an OTA of DC gain ``A_0``, dominant pole ``GBW / A_0`` and second pole ``p_2``, which sees
  ``V_E`` through the E side's input pole ``p_in`` and N directly, with ``C_N = tia_node_zero +
  code tia_node_step`` on N and ``Zf = Rf || Cf`` from its output to N. With ``u = V_E - V_N`` and
  ``x = V_N - v_out``, the states are the input pole's ``e``, the OTA's ``z`` and ``v_out``, and the
  charge ``w = Cf x - Q - C_N u``:

  - ``u = (Cf (V_E - v_out) - w - Q) / (Cf + C_N)``,
  - ``de/dt = p_in (V_E - e)``, ``dz/dt = (GBW / A_0) (A_0 (u + e - V_E) - z)``, ``dv_out/dt = p_2 (z - v_out)``,
  - ``dw/dt = i_m + i_n - x / Rf``; TRIM removes ``x / Rf``; TRIM_RESET and RST short Cf (``x = 0``,
    ``u = V_E - v_out``, ``w`` follows).

  In the frequency domain the transimpedance from N is ``Zf / (1 + (1 + s C_N Zf) / A)``, a pole pair
  in which Rf Cf cancels, and the output per ``V_E`` is that factor times
  ``1 - s Zf C_res + (alpha - 1)(1 + s C_N Zf)`` with ``alpha = 1 / (1 + s / p_in)``. Each sub-step is
  the exact solution for inputs that ramp over it (a matrix exponential, computed once per sub-step
  length, mode and Cc code).
* VGA: gain and one pole per setting, stepped exactly for an input that ramps over the sub-step.
* Quantizer: bit ``k`` is high when the VGA output exceeds threshold ``k`` (about VCM); RST holds code 4.
* DAC: ``v_d = span/2 (2c - 7)/7`` for ``c`` ones, changed ``dac_delay`` after the clock edge; in trim
  every unit follows PAT inverted on the trim references (``dac_span_trim``), and so does the
  trim-charge inverter ``v_inj``, which sits on VREFP outside trim.
* Noise: Rm's ``4kT Rm`` and the TIA's input current noise at 5 MHz from ``.noise``, as seeded normal
  samples held over each sub-step (variance density over twice the sub-step). Every figure that
  includes them is a noise estimate from ``.noise``.

Parameters
----------

``benches/model.py`` writes the file from block runs of its own corner and sample.

=======================  ==========================================================  ===============
Name                     Source run                                                  tt
=======================  ==========================================================  ===============
cc_step, residual_zero   fit of the output per V(E), 100 kHz to 200 MHz, codes 22    48.7 fF, 1.19 pF
                         and 32 (bridge AC, extracted bridge)
tia_input_pole           the same fit                                                1969 MHz
cref, cf                 design values scaled by the Cc unit / 50 fF (MIM corner)    0.674 pF, 48 fF
node_capacitance         Cref over V(E)/V(VREFP) at 1 MHz, same run                  2.33 pF
rf, tia_gain,            joint fit of the transimpedance from N at codes 22 and 32,  107.5 kohm, 83,
tia_bandwidth, tia_pole  100 kHz to 200 MHz                                          929, 491 MHz
tia_node_zero, _step     the same fit; the step is the Cc unit                       1.61 pF, 48 fF
trim_charge              bridge AC, trim-charge inverter output driven, 1 MHz        18.5 fF
dac_span_trim            the transistor trim bench's reference span                  0.14 V
tia_noise                ``.noise`` of the TIA fixture, 5 MHz                        0.681 pA/rtHz
vga_gain*, bandwidth*    VGA AC at each setting, quantizer as load                   see bench
threshold0..6            one slow ramp of the quantizer, this sample's comparators   within 4.0 mV
dac_delay                delay bench deck: clock edge to half of the DAC step at E   1.356 ns
element_*                the bench's Butterworth-Van Dyke element                    Rm 8.2 kohm
dac_span*                the bench's references, S0 / 2^k                            0.28 V at 0 dB
=======================  ==========================================================  ===============

The trim search on the model runs the control logic with its own parameter defaults (trim step,
pre-roll), on the trim references, and releases RST at 30 ns after starting the search at 20 ns, as
the transistor trim bench does.

Bench
-----

The command bench ``model`` runs the block decks two at a time, writes ``parameters.txt``, runs the
control logic's trim search (``rtl/gouvel_control.sv``) on the model, noiseless as the transistor
trim, at Cp 0.7, 1.0 and 1.3, and then the model: ``snr_db`` (-6 dBFS at 4.993 MHz, 6 dB, Cp 1.0,
16384 clocks after 1024 of settling), ``dr_db`` (18.06 dB of full-scale ratio plus the distance to the
0 dB SNR level, from one run at -30 dBFS on the 18 dB step), and ``rail_pct``, the worst rail share of
twelve runs of 2048 clocks at every step and Cp, each with the code of its own trim, with
``rail_worst_step_db`` and ``rail_worst_cp``. ``model_burst_tone`` repeats the block runs in the
burst's folder and returns the model's 5 MHz amplitude on the burst's stimulus.

Results
-------

Model bench (extracted bridge, other blocks schematic, noise estimated from ``.noise``, no mismatch
sample):

==========================  =============  =============  =============
Figure                      tt             ss_cold        ff_hot
==========================  =============  =============  =============
snr_db (row 40)             32.6           27.2           32.4
loop calculation SNR        37.1           33.8           37.6
dr_db (stretch row 60)      51.5           50.1           43.7
rail_pct (worst)            0              94.0, 18 dB    0
Cc code, Cp 0.7, 1.0, 1.3   13, 23, 33     62, 62, 28     17, 29, 40
Cp - Cc at Cp 1.0           69 fF          -2.30 pF       37 fF
rf                          107.5 kohm     142.3 kohm     93.0 kohm
tia_gain, GBW, pole         83, 929, 491   103, 575, 399  68, 1228, 570
transimpedance fit error    1.3 %          3.8 %          1.4 %
output per V(E) fit error   13 %           12 %           18 %
trim_charge                 18.5 fF        20.6 fF        16.8 fF
dac_delay                   1.356 ns       1.948          1.109
threshold_error_mv (15)     4.03           4.03           4.03
CPU time of the bench       3 min 49 s     3 min 57 s     4 min 5 s
==========================  =============  =============  =============

The output-per-V(E) error is the largest distance of the model from the AC run, relative to V(E), up
to 200 MHz; below 50 MHz it is within 2 % at tt, and it grows above 100 MHz, where the drawn E and N
wiring couple directly. The threshold error resolves no finer than the 2 mV a clock of the ramp.

``model_burst_tone`` at tt, standalone (code 23, 6 dB, -6 dBFS, 5 MHz burst from 0.2 us for 1.5 us,
fit over the last 0.6 us): -8.85 dBFS against -8.26 dBFS on transistors, 0.59 dB apart (-8.72 with
the former TIA). It was not run at ss_cold and ff_hot.

Failures met
------------

* Icarus spends about 100 us a sub-step on this model, so 16384 clocks at eight sub-steps took 14 s.
  Four sub-steps a clock, with the coefficients computed once per clock period, bring it to about
  7 s. Static tasks were slower than automatic ones here.
* ``$dist_normal`` refuses an array element as its seed; each arm copies its seed to a local integer.
* The control logic drives its gain selects unknown until its reset edge; the model keeps its setting
  while RST is high and stops with an error only when an unknown select meets a running loop.
* The first mismatch run of the bench lost the TIA noise deck's operating point in every sample; the
  deck now allows more Newton iterations (KLU stays off, as ``.noise`` needs).
* The transimpedance from N is a pole pair (Q 0.8 near 23 MHz) in which Rf Cf cancels, so two real
  poles behind Rf || Cf missed it by up to 28%. The cause is the capacitance at N, which the OTA must
  drive through Zf; the model now carries the OTA (gain, two poles) and C_N, which fit within 1.3% at
  tt. The output per V(E) then still missed by half of V(E) above 20 MHz: the OTA sees E through the
  stage's own path, a pole near 2 GHz, which C_N / Cf (about 50) magnifies. That pole is in the model.
* At Cp 0.7 the trim search on the model kept every bit: at code 32 the TIA output in trim swung past
  both ends of the quantizer, so the difference of the two codes was zero, and a zero keeps the bit.
  The model released RST 130 ns before the search on the loop's own DAC level, so E's level in trim
  sat a seventh of the span off centre, and the trim swing used the step's span. It now releases RST
  inside the search on the trim references, as the transistor bench does; its trim charge is measured
  from the bridge rather than scaled from 12 fF. At tt and ff_hot the codes are now 13 to 40.
* At ss_cold the trim search on the model still keeps every bit at Cp 0.7 and 1.0 (code 62), and the
  18 dB loop then sits on the rails (94%). The transistor search runs at the corner's process but at
  27 C and 1.8 V; the model's runs on the ss_cold blocks. The cause is not yet found.
* A period computed from ``$realtime`` differs in its last bits from edge to edge, so the TIA's step
  matrices were recomputed every clock (80 s a trim search); the period is now rounded to 1 ps.
* The Q input (farads times volts) and i (amperes) next to volts made the exponential's norm about
  1e12 and needed 44 squarings; the inputs and the charge state are scaled by Cf before it.

