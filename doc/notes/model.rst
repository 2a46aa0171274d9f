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
  (``trim_node_capacitance`` in trim) plus ``(cp_scale - 1) Cp``; RST holds ``V_E = 0``.
* Motional arm: ``Lm di_b/dt = V_E - Rm i_b - q_b/Cm - v_noise,b - v_source`` (source in arm 0 only),
  ``dq_b/dt = i_b``, integrated with Heun's method.
* N node: against the current that the arms take, N receives at once the charge ``Q = C_res V_E``,
  with ``C_res = residual_zero - code cc_step + (cp_scale - 1) Cp``; in trim ``trim_residual_zero``
  and ``trim_cc_step`` take their places (section Trim).
* TIA: an OTA of DC gain ``A_0``, dominant pole ``GBW / A_0`` and second pole ``p_2``, which sees
  ``V_E`` through the E side's input pole ``p_in`` and N directly, with ``C_N = tia_node_zero +
  code tia_node_step`` on N and ``Zf = Rf || Cf`` from its output to N. With ``u = V_E - V_N`` and
  ``x = V_N - v_out``, the states are the input pole's ``e``, the OTA's ``z`` and ``v_out``, and the
  charge ``w = Cf x - Q - C_N u``:

  - ``u = (Cf (V_E - v_out) - w - Q) / (Cf + C_N)``,
  - ``de/dt = p_in (V_E - e)``, ``dz/dt = (GBW / A_0) (A_0 (u + e - V_E) - z)``, ``dv_out/dt = p_2 (z - v_out)``,
  - ``dw/dt = i_m + i_n - x / Rf``; TRIM removes ``x / Rf``; TRIM_RESET and RST short Cf (``x = 0``,
    ``u = V_E - v_out``, ``w`` follows). In trim ``A_0``, ``GBW``, ``p_2``, ``p_in`` and
    ``tia_node_zero`` take their trim figures (``tia_trim_*``).

  In the frequency domain the transimpedance from N is ``Zf / (1 + (1 + s C_N Zf) / A)``, a pole pair
  in which Rf Cf cancels, and the output per ``V_E`` is that factor times
  ``1 - s Zf C_res + (alpha - 1)(1 + s C_N Zf)`` with ``alpha = 1 / (1 + s / p_in)``. Each sub-step is
  the exact solution for inputs that ramp over it (a matrix exponential, computed once per sub-step
  length, mode and Cc code).
* VGA: per setting ``G (1 + b s) / (1 + a_1 s + a_2 s^2 + a_3 s^3)`` in controllable form, stepped
  exactly for an input that ramps over the sub-step, plus the offset ``vga_offset`` that its held
  correction leaves at the quantizer input once RST falls. RST and TRIM_ZERO hold the output at VCM
  while the correction takes the TIA's level; afterwards the VGA amplifies the TIA's output less
  that level.
* Quantizer: bit ``k`` is high when the VGA output exceeds threshold ``k`` (about VCM); RST holds code 4.
* DAC: ``v_d = span/2 (2c - 7)/7`` for ``c`` ones, changed ``dac_delay`` after the clock edge; in trim
  every unit follows PAT inverted on the trim references (``dac_span_trim``). With
  ``+trim_references`` every step's span is the trim span, as on the trim bench.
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
cref                     the same run, V(E) at 1 MHz with Cp and with Cp + 0.3 Cp    0.711 pF
node_capacitance         Cref over V(E)/V(VREFP) at 1 MHz, same run                  2.46 pF
cf                       design value scaled by the Cc unit / 50 fF (MIM corner)     48 fF
rf, tia_gain,            joint fit of the transimpedance from N at codes 22 and 32,  107.5 kohm, 83,
tia_bandwidth, tia_pole  100 kHz to 200 MHz                                          929, 491 MHz
tia_node_zero, _step     the same fit; the step is the Cc unit                       1.61 pF, 48 fF
trim_*, tia_trim_*       the bridge AC run again with TRIM high (section Trim)       see Trim
dac_span_trim            the transistor trim bench's reference span                  0.56 V
tia_noise                ``.noise`` of the TIA fixture, 5 MHz                        0.681 pA/rtHz
vga_gain, _zero,         fit of one zero and three poles to the VGA bench's complex  within 1.5 %
_first, _second, _third  gain at each setting, quantizer as load, up to 400 MHz      to 400 MHz
vga_offset0..3           VGA and quantizer, input held, clock running, RST released  -6.2, 2.6, 8.3,
                         at 10 ns: VGA output less VCM at the edges 40 to 50 ns      11.7 mV
                         later, less the kickback of the threshold run
threshold0..6            staircase through 1 kohm, 1 mV a clock within 12 mV of      within 3.5 mV
                         each ideal threshold; this sample's comparators
dac_delay                delay bench deck: clock edge to half of the DAC step at E   1.356 ns
element_*                the bench's Butterworth-Van Dyke element                    Rm 8.2 kohm
dac_span*                the bench's references, S0 / 2^k                            0.28 V at 0 dB
=======================  ==========================================================  ===============

The threshold run also gives the kickback: the quantizer input less the source at the clock edges,
averaged over the staircase (5.9 mV at tt). The thresholds hold it, so it is taken off the VGA run's
output offset, which holds the kickback through the VGA's own output.

The trim search on the model runs the control logic with its own parameter defaults (trim step,
pre-roll), on the trim references, and lets RST fall with the start at 20 ns, half a clock before the
edge that raises TRIM, as the transistor trim bench does.

Bench
-----

The command bench ``model`` runs the block decks one at a time (bridge AC at two codes, quantizer
staircase, delay, VGA AC, TIA noise, and the VGA after RST at each step), writes ``parameters.txt``, runs the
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
sample). The loop calculation is ``design/loop_scaling.py`` on the whole-modulator AC runs at 75 fF;
``design/model_check.py`` runs it on the model's own transfers as well.

=============================  ====================  ===================  ====================
Figure                         tt                    ss_cold              ff_hot
=============================  ====================  ===================  ====================
snr_db (row 40)                35.7                  35.2                 35.5
loop calculation SNR           37.1                  33.8                 37.6
the same on the model's        37.2                  34.2                 36.2
transfers
dr_db (stretch row 60)         53.5                  56.4                 45.9
rail_pct (worst, step, Cp)     0                     14.3, 18 dB, 0.7     0
Cc code, Cp 0.7, 1.0, 1.3      13, 23, 33            11, 20, 28           17, 28, 40
model's Cp - Cc at Cp 1.0      69 fF                 38 fF                79 fF
cref, node_capacitance         0.711, 2.46 pF        0.822, 2.56 pF       0.610, 2.37 pF
vga_offset at 0, 6, 12, 18 dB  -6.2, 2.6, 8.3, 11.7  -2.9, 4.0, 6.6, 8.0  -7.3, 1.2, 9.2, 14.2
kickback                       5.9 mV                6.3 mV               5.7 mV
VGA fit error to 400 MHz       1.5 %                 6.9 %                1.8 %
threshold_error_mv (15)        3.51                  3.51                 4.51
widest decision band           1 mV                  1 mV                 6 mV
CPU time of the bench          4 min 9 s             4 min 43 s           4 min 31 s
=============================  ====================  ===================  ====================

The CPU times were taken with the machine's eight cores all busy; under that load the quantizer
staircase alone took 77 to 88 s against 42 s on a quieter machine. The former bench took 4 min 14 s
at tt under the same load (3 min 49 s when it was measured first). The VGA runs after RST (about
28 s) are paid for by the staircase at a 100 ps step and by a model about three times faster, so the
bench costs what it did and still misses the 3-minute budget by about a quarter.

Mismatch samples at tt (``--samples 2``, each run of the bench simulating its own sample's blocks):
sample 2 gives snr_db 33.3, dr_db 54.4, rail_pct 0.05 (18 dB, Cp 1.3), thresholds within 8.9 mV of
ideal from its own comparators, VGA offsets -6.7, 1.7, 7.1 and 9.6 mV, and the same Cc codes 13,
23 and 33. Sample 1 stopped: the TIA noise deck's operating point fell back to a transient one.

The quantizer ladder fault (``tests/faults/quantizer_ladder_segment.patch``) applied to a copy of the
project gives threshold_error_mv 32.4 at tt, against 15 (3.5 on the clean design).

Against the loop calculation
----------------------------

The model's SNR was 4.5 dB (tt) and 6.6 dB (ss_cold) below the calculation's. Its front end was not
the cause: the calculation on the model's transfers gives 36.7 and 32.8 dB with the former model and
37.2 and 34.2 dB now. Its loop delay (1.36 against 1.31 ns at tt), quantizer (thresholds within
4 mV) and noise (0.68 against 0.65 pA/rtHz) match the calculation's inputs. The cause was the DC
level of the quantizer input. The loop has positive DC feedback (the DAC moves E, the TIA follows
E, 0.43 V/V to the quantizer input at 6 dB), so E's charge from the reset code 4 pulled the mean code
to 3.29 (at tt 4622 clocks on code 2 against 1353 on code 5). With thresholds lowered by 4 mV
the former model gave 36.6 dB at a mean code of 3.43. The transistors hold the quantizer input
above VCM after RST: with the clock running, the VGA leaves 8.5 mV at 6 dB and 17.4 mV at 18 dB
(transistor burst at tt: 11 mV at 6 dB with the loop idle on code 4). The model now takes that
offset from a block run at each step, less the kickback that its thresholds already hold.

Mean code over the transistor burst's window (tt, code 23, -6 dBFS, 5 MHz, 0.2 to 1.7 us):

=============  ======  ======  ======  ======
Step           0 dB    6 dB    12 dB   18 dB
=============  ======  ======  ======  ======
transistors    3.42    3.52    3.70    3.77
model now      3.18    3.39    3.59    3.69
former model   3.33    3.33    3.32    3.34
=============  ======  ======  ======  ======

The model still sits 0.08 to 0.24 of a code below the transistors. The burst tone at tt is -8.71
dBFS on the model against -8.26 on transistors (0.45 dB; 0.59 dB before).

Largest distance of the model's transfers from the whole-modulator AC runs (Cp 1.0, 75 fF,
``design/model_check.py``), relative to the measured transfer, at 6 dB:

==========================  ==============  ==============  ==============  ==============
Transfer to the quantizer   tt, 1-20 MHz    tt, 20-100 MHz  ss_cold, 1-20   ss_cold, 20-100
input
==========================  ==============  ==============  ==============  ==============
DAC (mean output)           14.6 % (17.0)   15.0 % (30.6)   11.4 %          20.1 %
acoustic source             6.7 % (11.7)    7.2 % (25.7)    7.5 %           6.9 %
current into N              4.8 % (6.2)     1.5 % (25.9)    6.1 %           2.2 %
DAC to E                    3.8 % (6.9)     0.7 % (0.6)     5.4 %           0.5 %
==========================  ==============  ==============  ==============  ==============

Figures in brackets are the former model's. The current path (TIA and VGA) now follows within 5 %
and the element within 4 % at tt. Two block figures moved: Cref, which was the design value scaled
by the Cc unit, is 5 % larger on the drawn core (its wiring), and the VGA peaks by 5 % near 20 MHz
at 6 dB, which one pole missed. The DAC path remains 15 % off between 10 and 20 MHz, where its two
parts (E through the TIA, and the arm's current into N) nearly cancel; it moves by 1 % per fF of
the model's Cp - Cc, whose fit of the output per V(E) is off by up to 13 % of V(E) up to 200 MHz.

Trim
----

The model carries the trim detector of the macro: the control logic's sequencer (``rtl/``) drives
TRIM, TRIM_RESET, TRIM_ZERO, PAT and the code, and each block of the model follows them.

=======  ============================================================================================
Block    In trim
=======  ============================================================================================
DAC      every unit on PAT inverted at ``dac_span_trim`` (0.56 V); with ``+trim_references`` the
         references sit at that span before TRIM rises too, so E floats from RST's fall with the DAC
         at the reset code 4, as on the trim bench
Bridge   its own capacitance at E and residual line (``trim_node_capacitance``, ``trim_residual_zero``,
         ``trim_cc_step``): they hold the trim capacitor on N and the TIA's inputs at twice the bias
TIA      Rf removed; OTA and ``C_N`` from the trim fit (``tia_trim_gain``, ``_bandwidth``, ``_pole``,
         ``_input_pole``, ``_node_zero``)
VGA      RST and TRIM_ZERO hold the output at VCM while the correction takes the TIA's level;
         afterwards it amplifies the TIA's output less that level
=======  ============================================================================================

The trim figures come from the bridge AC run at codes 22 and 32 (``bridge_deck``), which repeats its
sweeps with TRIM high: TRIM doubles the bridge's bias, grounds the trim capacitor's plate and opens
Rf's switch, so a 100 Mohm resistor across Cf holds the TIA's DC level (its corner with Cf lies near
33 kHz, below the sweeps). The fits are those of the loop, with the same Cf and Cc unit; the
resistor takes Rf's place in them and the model leaves it out.

Figures at tt, 27 C and 1.8 V, from the model part of the trim bench (``signoff sim
signoff/gouvel.toml trim --corner tt``, extracted bridge):

========================  ==========  ==========
Figure                    In trim     Loop
========================  ==========  ==========
residual at code 0        1.204 pF    1.222 pF
residual per code         48.6 fF     51.0 fF
capacitance at E          2.483 pF    2.455 pF
OTA DC gain               131         79
gain-bandwidth            1460 MHz    916 MHz
second pole               687 MHz     488 MHz
E side's input pole       1890 MHz    2011 MHz
``C_N`` at code 0         1.886 pF    1.536 pF
transimpedance fit error  4.3 %       1.5 %
output per V(E) error     17 %        12 %
========================  ==========  ==========

In trim the fit is degenerate in Cf: from 44 to 68 fF every Cf fits within 4.1 to 4.7 %, with the
gain, ``C_N`` and the residual moving together, and the settled flip, where the residual in trim
equals Cf, stays where it is (code 23.8 at Cp x1.0 above). The errors of the output per V(E) are
fractions of V(E), largest near 200 MHz, the top of the fits.

Trim bench
~~~~~~~~~~

After the search on the transistors and its residual, ``benches/trim.py`` runs
``model.trim_block_runs`` at the same corner, sample and Cp, at 27 C and 1.8 V as the search: the
bridge AC run at both codes and the VGA AC run. The search is noiseless and decides on the
difference of two reads about the level that the VGA's correction took, so the thresholds, the VGA's
offsets and the DAC delay keep the values of ``model/nominal_parameters.txt`` (ideal thresholds, no
offset, 1.31 ns). The control logic's search on the model (``gouvel_trim_bench`` with
``+trim_references``) follows. The bench prints ``model_cc_code`` and ``model_code_error_lsb``, the
distance to the transistors' code (row trim_model_agreement, at most 1 LSB). The model's part takes
26 CPU-s a run (9 s for each bridge run, 7 s for the VGA, 1 s for the search), 5.2 CPU-minutes over
the bench's twelve runs.

Results (``signoff sim signoff/gouvel.toml trim --corner tt``, samples left out; transistors and
model on the extracted bridge):

=====  ===========  =====  =====
Cp     Transistors  Model  Error
=====  ===========  =====  =====
x0.7   14           12     2
x1.0   24           22     2
x1.3   33           31     2
=====  ===========  =====  =====

The model follows the transistors' code over Cp (10 and 9 codes a step on both) but lands two codes
low everywhere, so trim_model_agreement is missed. The fixed-code flip run
(``design/trim_flip.py --corner tt --cp 1.0 --span 0.56 --gain 18 --release 7 --settle 1
--mid-start --preroll 4``, extracted bridge) and the same schedule on the model, with the trim
bench's parameters at tt, give the TIA's difference per period (mV):

=======================  ====  ====  ====  ====  ====  ====
Code                     22    23    24    25    26    27
=======================  ====  ====  ====  ====  ====  ====
transistors              139   118   79    -17   -98   -131
model                    133   24    -81   -182  -281  -379
transistors, Cp alone    184   156   114   57
model, Cp alone          186   81    -21   -121
=======================  ====  ====  ====  ====  ====  ====

"Cp alone" runs the element without its motional arm, on both. The model falls by 100 mV a code, as
its AC run predicts (160 mV steps at E, 48.6 fF a code over the 72 fF that the TIA in trim shows at
1 MHz). The transistors fall by 20 to 100 mV a code, and with Cp alone they read +57 mV at code 25,
where their own AC run with TRIM high, interpolated between codes 22 and 32, gives -112 mV for a
settled step. After each PAT edge their TIA output jumps by about 70 mV with E's 160 mV
common-mode step and then creeps for the rest of the half period. No small-signal run holds that:
the same AC run with the TIA output held 0.25 V above N, where it sits in the transient, moves the
settled flip from code 23.9 down to 23.0, not up. The model's flip therefore sits 1.6 codes (Cp
alone 2.1) below the transistors'; a fit of the trim figures to a transient block run of the bridge
in trim, in place of its AC run, is the way left to close it.

Failures met
------------

* Icarus spends about 100 us a sub-step on this model, so 16384 clocks at eight sub-steps took 14 s.
  Four sub-steps a clock, with the coefficients computed once per clock period, bring it to about
  7 s. Making every task static was slower still. What costs is indexing: a coefficient read from a
  four-dimensional array, or an array local in an automatic task, which is allocated on every call.
  The TIA and the VGA now copy the coefficients of the mode, code and setting in use into scalars
  when these change, and step with written-out sums; a run is about three times faster.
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
* At ss_cold the trim search on the model kept every bit at Cp 0.7 and 1.0 (code 62), and the 18 dB
  loop then sat on the rails (94%). With the control logic's decision one clock after the last read,
  from registers, and a bit cleared when every read sat at code 0, the codes there are 11, 20 and 28.
* A period computed from ``$realtime`` differs in its last bits from edge to edge, so the TIA's step
  matrices were recomputed every clock (80 s a trim search); the period is now rounded to 1 ps.
* The Q input (farads times volts) and i (amperes) next to volts made the exponential's norm about
  1e12 and needed 44 squarings; the inputs and the charge state are scaled by Cf before it.
* The model's SNR sat 4.5 to 6.6 dB below the calibrated calculation's although its transfers gave
  the calculation's SNR within 0.4 dB. The loop's positive DC feedback held the mean code near 3.3,
  set by E's charge from the reset code; the transistors sit higher because the VGA leaves an offset
  at the quantizer input after RST when the quantizer is clocked (the offset bench, with the clock
  stopped, sees little of it). The model now carries that offset from a block run at each step.
* Cref was the design value scaled by the Cc unit; the drawn core's is 5 % larger at tt (its wiring),
  which put E's capacitance against Cm 5 % off and the model's E transfer 7 % from the AC run near
  the element's resonance. Cref now comes from V(E) at two values of Cp in the bridge run.
* One pole per VGA setting missed the 5 % peak near 20 MHz at 6 dB and 25 degrees of phase at
  100 MHz; one zero and three poles fitted to the complex gain follow it within 1.5 % at tt.
* With 1 mV steps the staircase met comparators at ff_hot whose decisions change back and forth over
  4 to 6 mV (the kickback of the decisions before); the threshold is now the middle of that band, and
  a band wider than 8 mV fails as hysteresis.
* In mismatch sample 1 at tt the TIA noise deck again lost its operating point (gmin and source
  stepping failed, then the transient fallback), and the bench stopped as it must. More gmin and
  source steps, or a 1 Gohm hold on the VGA's H node, did not help; KLU finds it but breaks ``.noise``.
* That failure had one cause: the TIA's PMOS gates (pseudo-resistors to vbp), the VGA's gates and its
  hold node H (open while RST is low) reach their levels only through leakage near the default gmin of
  1 pS. Gmin stepping ends with 1 pS from every node to ground, which holds them 0.4 to 0.7 V off (at
  tt the TIA's gates at 0.63 V against 1.33 V, H at 0.43 V against 1.0 V), and Newton at times fails
  to take that shunt away. Run alone with signoff's tt header, the noise deck lost its operating
  point in one or two of samples 1 to 100, on either of two extractions of the bridge. Both noise decks
  now set gmin to 1e-10 in ``benches/tia_noise.sp`` (the model bench takes its options with its
  analysis; the former itl1=1000 is gone), so the junction conductances swamp that leakage: the
  nominal draw and samples 1 to 100 at tt, and the nominal and samples 1 to 20 at ss_cold and ff_hot,
  all converge, and the 5 MHz noise moves by 0.05 % at most where the former deck converged. The model
  bench at tt (``--samples 2``, extracted bridge) then gives sample 1 snr_db 33.58 and 0.671 pA/rtHz
  (sample 2 31.94 dB, nominal 34.65 dB).
