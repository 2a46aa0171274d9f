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
* Feedback network: ``y = Zf (i_m + i_n + d/dt (C_res V_E + C_inj v_inj))``, with
  ``C_res = residual_zero - code cc_step + (cp_scale - 1) Cp``. It is integrated as
  ``Cf dw/dt = i_m + i_n - y/Rf`` with ``y = w + (C_res V_E + C_inj v_inj)/Cf`` (trapezoidal).
  TRIM removes the ``y/Rf`` term; TRIM_RESET and RST force ``y = 0``.
* TIA: ``v_tia`` is ``V_E - y`` through two poles of unit gain; VGA: gain and one pole per setting.
  Both are stepped exactly for an input that ramps over the sub-step.
* Quantizer: bit ``k`` is high when the VGA output exceeds threshold ``k`` (about VCM); RST holds code 4.
* DAC: ``v_d = span/2 (2c - 7)/7`` for ``c`` ones, changed ``dac_delay`` after the clock edge; in trim
  every unit follows PAT inverted, and so does the trim-charge inverter ``v_inj``.
* Noise: Rm's ``4kT Rm`` and the TIA's input current noise at 5 MHz from ``.noise``, as seeded normal
  samples held over each sub-step (variance density over twice the sub-step). Every figure that
  includes them is a noise estimate from ``.noise``.

Parameters
----------

``benches/model.py`` writes the file from block runs of its own corner and sample.

=====================  ==========================================================  ===============
Name                   Source run                                                  tt
=====================  ==========================================================  ===============
cc_step, residual_zero bridge AC at codes 22 and 32, 1 MHz (extracted bridge)      see bench
cref, cf, trim_charge  design values scaled by cc_step / 50 fF (MIM corner)        0.7 pF, 50 fF
node_capacitance       Cref over V(E)/V(VREFP) of the same run                     see bench
rf, tia_pole0/1        fit of the transimpedance from N, 100 kHz to 200 MHz        112.9 kohm, 23.8 and 195 MHz
tia_noise              ``.noise`` of the TIA fixture, 5 MHz                        0.681 pA/rtHz
vga_gain*, bandwidth*  VGA AC at each setting, quantizer as load                   see bench
threshold0..6          one slow ramp of the quantizer, this sample's comparators   within 4.0 mV
dac_delay              delay bench deck: clock edge to half of the DAC step at E   1.356 ns
element_*              the bench's Butterworth-Van Dyke element                    Rm 8.2 kohm
dac_span*              the bench's references, S0 / 2^k                            0.28 V at 0 dB
=====================  ==========================================================  ===============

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

Model bench (extracted bridge, other blocks schematic, noise estimated from ``.noise``):

==========================  =============  =============  =============
Figure                      tt             ss_cold        ff_hot
==========================  =============  =============  =============
snr_db (row 40)             36.2           27.3           30.9
loop calculation SNR        37.1           33.8           37.6
dr_db (stretch row 60)      47.7           53.3           43.4
rail_pct (worst)            84.7, 6 dB     90.0, 18 dB    0
Cc code, Cp 0.7, 1.0, 1.3   62, 23, 33     62, 62, 28     17, 29, 40
Cp - Cc at Cp 1.0           101 fF         -2.27 pF       74 fF
rf                          112.9 kohm     154.0 kohm     96.0 kohm
tia_pole0, tia_pole1        23.8, 195 MHz  15.0, 180 MHz  30.1, 209 MHz
transimpedance fit error    28 %           34 %           27 %
tia_noise                   0.681 pA/rtHz  0.699          0.688
dac_delay                   1.356 ns       1.948          1.109
threshold_error_mv (15)     4.03           4.03           4.03
==========================  =============  =============  =============

The worst rail share falls at Cp 0.7 at tt and ss_cold, where the trim search keeps every bit. The
threshold error is the same at the three corners because the ramp moves 2 mV a clock; the figure
resolves no finer.

``model_burst_tone`` at tt, standalone (code 23, 6 dB, -6 dBFS, 5 MHz burst from 0.2 us for 1.5 us,
fit over the last 0.6 us): -8.72 dBFS against -8.26 dBFS on transistors, 0.46 dB apart.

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
* The transimpedance from N is a pole pair (Q 0.8 near 23 MHz) in which Rf Cf cancels, so the two
  real poles behind Rf || Cf miss it by up to 28%. The pair form puts a zero at 1/(Rf Cf) on the
  V(E) path; it is the next change to the model.
* At Cp 0.7 the trim search on the model keeps every bit: at code 32 the TIA output in trim swings past
  both ends of the quantizer, the difference of the two codes is zero, and a zero keeps the bit.
