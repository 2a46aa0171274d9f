Control logic
=============

Design
------

The control logic, ``gouvel_control`` in ``rtl/``, runs on the 200 MHz sampling clock. It decodes
the 2-bit TGC step into the VGA's one-hot selects G0 to G3 (``gouvel_tgc_decode``) and runs the
Cc trim search (``gouvel_trim_sequencer``). While the search runs, the selects hold the trim step
(step 2, 12 dB); the found code then drives the Cc array until the next search. The selects are
registered, so they follow the step one clock later.

The search is a 6-bit successive approximation from the MSB. For each bit, TRIM_RESET shorts Cf
while PAT keeps running and releases it at a fixed PAT phase; the logic then reads the
quantizer's level (the number of ones in the thermometer code) at the end of each high half of
PAT and of the low half after it, sums the high and the low reads over two periods and keeps the
bit unless the low sum is larger. A zero difference keeps the bit, except when every read of the
bit sat at code 0. Far above the crossing the TIA output leaves the quantizer's range downwards in
both halves, and without this exception the search climbed to code 62 there. After the last bit it
backs off one LSB, saturating at code 0, so that Cc stays below Cp.

The level is registered at the input, and the decision is taken one clock after the last read,
from registers (a state of its own), so that no path runs from the thermometer through the
comparison into the code at the slow corner.

Ports
-----

============ ========= =================================================================
Port         Direction Use
============ ========= =================================================================
clock        input     200 MHz sampling clock
reset_n      input     asynchronous reset, active low: G0 selected, code 0, no search
tgc_step     input     TGC step 0 to 3 (0, 6, 12, 18 dB), taken at each clock
trim_start   input     a rising edge starts a search
thermometer  input     quantizer code D0 to D6, one clock after the comparators decide
gain         output    one-hot VGA selects G0 to G3, registered
trim         output    TRIM: high for the whole search
trim_reset   output    TRIM_RESET: Cf shorted
pattern      output    PAT: square wave of 8 clocks (25 MHz) during the search
cc_code      output    Cc code CC0 to CC5
trim_done    output    high from the end of a search until the next start
============ ========= =================================================================

Trim sequence
-------------

Times are in clocks of 5 ns. Phase 0 is the first clock of PAT high.

================================== =========================================================
Step                               Timing
================================== =========================================================
start                              one clock after trim_start rises; TRIM and TRIM_RESET rise,
                                   the code becomes 32
pre-roll, first bit only           Cf shorted for 14 PAT periods and 6 clocks (118 clocks)
release                            TRIM_RESET falls at phase 6
reads                              thermometer taken at the end of phase 4 (high half) and of
                                   phase 0 (low half), two periods, and added one clock later;
                                   the low read just after the release is not counted
decision                           two clocks after the second low read, 21 clocks after the
                                   release
later bits                         Cf shorted in phases 3 to 5 with the next trial code, then
                                   released: 24 clocks a bit
end                                the backed-off code, TRIM low and trim_done high at the
                                   sixth decision
whole search                       260 clocks (1.3 us) from trim_start to trim_done
================================== =========================================================

Benches
-------

``python3 benches/logic.py`` (``make logic``, bench ``logic``) compiles and runs two Icarus
benches and prints ``failures`` and ``unknown_outputs``; it exits non-zero if a compile or a run
fails. ``benches/control_reset.sv`` starts with the reset unknown, asserts it before the first
clock, holds every input at a known value and counts the outputs that are ever X or Z in reset,
20 clocks after it and through a search. ``benches/control_trim.sv`` runs at Cp x 0.7, 0.85, 1.0,
1.15 and 1.3 on the loop model (``model/``, nominal parameters). It first drives the model itself,
with the sequencer's timing, and records the trim difference at every code; the rule's code is
the highest code whose difference is not negative, taken below the first negative difference,
less one. It then resets the model and lets the logic search. The code found must equal that of a
reference search that the bench runs on the levels the logic read, must lie within one code of
the rule's (the model's element keeps charge from the codes tried before, so a difference near
zero can change sign between the probe and the search), and must leave the model's residual
Cp - Cc at or above zero. Every TGC step, before and after the search and while the step input
moves during it, must select its one-hot gain, and the trim step while trimming.

Results
-------

================= ============================================== ============================
Row               Run                                            Value
================= ============================================== ============================
logic_reset       logic (RTL, Icarus)                            0 unknown outputs
logic_bench       logic (RTL, loop model, nominal)               0 failures
flow_routed       flow, detailed route                           0 violations
slack_slow        flow, ss_n40C_1v60 alone, 5% derate            0.377 ns setup; hold 0.754 ns
slack_fast        flow, ff_n40C_1v95 alone, 5% derate            0.190 ns hold; setup 2.834 ns
================= ============================================== ============================

On the nominal model the search finds codes 15, 20, 25, 29 and 34 at Cp x 0.7, 0.85, 1.0, 1.15 and
1.3, each equal to the reference search, and within one code of the rule (25 against 24 at 1.0).
The planted fault ``tests/faults/logic_no_back_off.patch`` (the back-off left out) gives 6 to 7
failures.

Flow
----

``flow/run.sh`` (``make flow``, bench ``flow``) runs the stock ORFS flow on sky130hd in
``build/flow``: Yosys with the slang front end, then floorplan, placement, clock tree, routing
and the final report, on two cores, in about 5 minutes. The SDC (``flow/constraint.sdc``) sets a
5 ns clock with 0.1 ns uncertainty, a 5% derate, and 1 ns of input and output delay (the model's
quantizer gives a valid code 1 ns after the edge). The flow repairs the slow corner
(ss_n40C_1v60, nearest the ss_cold corner at 1.62 V and -20 C) and the fast corner
(ff_n40C_1v95) together, with 0.1 ns of setup and hold margin. The kit's full adders are left
out of synthesis because they are slow at the slow corner. The script then times the routed
database with its extracted parasitics in OpenROAD's timer, once with each corner's Liberty alone.
The routed database is read rather than the written netlist, which leaves out the antenna diodes
that the parasitics name.

=========================== ===============================================
Item                        Value
=========================== ===============================================
die, core                   90 x 90 um, 70 x 70 um
cells                       451 with the taps
cell area                   3,906 um^2
worst setup, slow           0.377 ns
worst hold, fast            0.190 ns
route violations            0
=========================== ===============================================

Failures met
------------

- The first synthesis missed 200 MHz at the slow corner by 7.6 ns after the clock tree: the
  thermometer's ones count, the difference, the decision, the back-off subtraction and the code
  multiplexer lay in one path. The sequencer now adds each read to the sum one clock after it
  from a level register, compares the sum with the level at the low read, and forms every next
  code from registers; leaving out the full-adder cells gave the rest. The outputs were the same
  in every clock (a lockstep run against the first version, 400,000 clocks of random codes,
  bubbles, starts and resets, at several parameter sets). The path still missed by 1.3 ns; the
  level register at the input, the decision in a clock of its own and the backed-off codes formed
  in registers ahead of it closed it with 0.377 ns to spare.
- The SPEF of the routed block names antenna diodes that the written netlist leaves out, and
  OpenSTA warned about every one of them; the timing now reads the routed database.
- The low read's phase, (LATENCY - 1) mod the period, was negative for LATENCY = 0, so no search
  would end; it is now taken modulo the period.
