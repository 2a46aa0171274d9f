Bridge
======

Design
------

The bridge cell holds everything that is drawn as one common-centroid core: the TIA, its
feedback Rf and Cf, the reset and trim switches, the main and replica Cref arms, the Cc array and
the DAC. The element sits on E, the TIA's non-inverting input. Each of the seven DAC inverters
drives a 100 fF main unit onto E and a 100 fF replica unit onto N, so Cref is 0.7 pF per arm. The
replica arm and the trimmed Cc carry the current that charges Cp, and the TIA holds N at E, so the
current through Rf is the motional current plus s(Cp - Cc)V(E).

The TIA OTA is a cascoded current-reuse stage. The lvt NMOS pair (16 um, L 0.35, gm/ID 15) is
DC-coupled to E and N and runs from a tail whose gate is the left branch node, which closes the
stage's common-mode loop and turns the pair currents into a single-ended output. The PMOS pair
(lvt, 40 um, L 0.35) has its gates AC-coupled through 0.4 pF and biased from a 1/8 replica through
back-to-back pseudo-resistors, so at DC each PMOS is a mirror of the replica and at the signal
frequency it adds its gm to the NMOS pair's. Both halves are cascoded. The stage takes 160 uA at
tt from the 10 uA reference and gives 45.3 dB of loop gain at 100 kHz with the bridge at its input (crossings run, extracted).

Rf is 100 kohm of res_high_po in four 25 kohm strips behind a transmission gate that opens in trim
mode. The first build had 200 kohm; the calibrated loop calculation showed that the loop then has
no gain margin at ss_cold, where the extracted transimpedance is 1.33 times its typical value, so Rf
was halved (design notes, Loop at the corners). Cf is 45 fF of MIM; the drawn wiring across Rf adds to it in the extraction. The Cc array is binary from one to 32 units of
50 fF, each bit's bottom plates switched to VSS by an NMOS whose width scales with the bit. The DAC
inverters are lvt with the PMOS n-well on VREFP and take the quantizer's complement outputs
(DB0 to DB6), so a rising code raises the DAC level and the motional path is negative feedback. In
trim mode a transmission-gate select drives every inverter from PAT, and a 3.2 um MIM on N,
grounded by xst while TRIM is high, sets where the trim detector flips (``doc/notes/trim.rst``).

RST clamps E to VCM, shorts N to the feedback node FB and ties the PMOS gates gp1 and gp2 to vbp.
TRIM_RESET shorts N to FB alone, so that a trim search can empty Cf before each decision without
touching E, and moves Cf's output plate (cfo) from FB to VCM, so that after each release the TIA
starts from VCM and not from E's level, which stands 60 to 110 mV away in trim. FB is the top of the feedback network (Rf, Cf and both switches) and is a port of its
own, which the level above joins to OUT; tia_loop injects between the two. A break at the OTA
output cuts every path of the loop, while a break at the inverting input would leave the coupling
from N to E in the drawn core outside it (the first attempt, which read a negative loop gain). N
stays a port so that the benches can drive a test current into it.

The DAC NMOS bodies are on VSS: the core has no isolated p-well, so a body on VREFN cannot be
drawn. The NMOS threshold rises with its source on VREFN, so each DAC NMOS is 6 um wide, three
times the first cut. The select gates are 1.5 and 3 um wide, because in the drawn core each select
line carries about 55 fF of wiring besides the inverter's gates; with the first cut's gates the
clock-to-E delay at ss_cold ran past the 5 ns period.

Ports
-----

=============== ========= =========================================================
Port            Kind      Use
=============== ========= =========================================================
VDD, VSS        supply    1.62 to 1.98 V
E               analog    element electrode, TIA non-inverting input
OUT             output    TIA (OTA) output to the VGA
VCM             analog    reset level of E, from the quantizer ladder
RST             input     E to VCM and the TIA at unity gain
TRIM            input     Rf opened, every DAC inverter driven by PAT
PAT             input     trim pattern, 25 MHz
TRIM_RESET      input     Cf shorted, its output plate on VCM
CC0..CC5        input     Cc code, binary, 50 fF LSB
VREFP, VREFN    reference DAC levels
DB0..DB6        input     complement thermometer code from the quantizer
IBIAS           input     10 uA sunk by the bias block
N               analog    OTA inverting input and feedback node: Cf, Cc and the replica Cref arm
FB              analog    top of Rf, Cf's output switch and the reset switches, joined to OUT
=============== ========= =========================================================

Results
-------

Figures from the ``signoff run signoff/gouvel.toml`` of the clean-clone CI of revision d5d17b8 on
the extracted bridge (capacitance only),
benches tia_ac, tia_noise and tia_loop: bias, bridge with the element and Cc code 29, VGA at 6 dB
as load, E's DC held at VCM by a choke, Rm noiseless in the noise run.

==================================== ======= ======= ======= ==========
Figure                               tt      ss_cold ff_hot  Limit
==================================== ======= ======= ======= ==========
Transimpedance at 100 kHz (kohm)     106     141     91
Transimpedance bandwidth (MHz)       22.8    16.5    28.2    7 or more
Input current noise at 5 MHz         0.68    0.70    0.69    1.0 or less
(pA/rtHz, .noise estimate)
Loop phase margin (deg)              64.4    57.8    67.8    45 or more
==================================== ======= ======= ======= ==========

The transimpedance at ss_cold is 1.33 times its typical value: res_high_po is at its high corner
there and rises further at -20 C. The noise at 5 MHz is mostly Rf's (0.41 pA/rtHz at 100 kohm and
tt) and the OTA's voltage noise times the capacitance at N.

Layout
------

``layout/gouvel_bridge.py`` draws the core with gdstk (``make layout`` writes
``build/gouvel_bridge.gds``; ``make layout-picture`` redraws the picture below). Its own device
functions draw the MOSFETs with their fingers, contacts and taps, the MIM units and the
res_high_po strips, on the kit's layers and rules.

.. image:: ../bridge_layout.png

Floorplan. Six device rows fill the lower left: the Cc switches, reset and trim switches and
control inverters (NMOS, then PMOS), the DAC select gates and NMOS, the DAC PMOS in an n-well on
VREFP, the TIA NMOS with the bias NMOS, and the TIA PMOS with the gate reset switches, the bias
PMOS and the two pseudo-resistor wells. Each terminal rises on a metal3 stub to its net's metal2
track in the channel above its row. Nets that leave a channel run on metal3 spines at the left
edge, packed into 41 columns. Rf's four strips stand right of the rows, and the decoupling,
coupling, Cf and trim MIMs stack at the right edge. The capacitor array sits on top.

Matching. The NMOS and PMOS input pairs are each one diffusion with a shared source and fingers
in ABBA order (four NMOS and eight PMOS fingers a side). The array is 13 x 7 units of 50 fF with
a ring of dummies tied to VSS, 15 x 9 in all. The main Cref units of bit k sit in column 2 row k
and column 10 row 6-k, the replica units in columns 3 and 9 beside them; the Cc bits fill the
other 63 places in point-symmetric pairs, the smallest nearest the centre, and Cc0 is the centre
unit. Every bit and every arm has its centroid on the centre unit (tests/test_layout.py). A unit's
top plate meets its net's metal4 track through a row of via3 under that track, and its bottom
plate its metal2 track through a via2 on a metal3 tab; E and N take the outermost tracks.

Figures from one ``signoff run signoff/gouvel_bridge.toml`` on the extracted layout:

=================================== =============================================
Item                                Result
=================================== =============================================
Area (bounding box)                 133.6 x 167.1 um, 22,327 um^2 (limit 22,500)
DRC, KLayout deck and Magic full    0 errors
LVS, Magic and netgen               match
Planted fault (replica unit open)   caught by LVS
=================================== =============================================

The bridge's own configuration (``signoff run signoff/gouvel_bridge.toml``) simulates the extracted
core alone with an ideal 10 uA reference and 0.5 pF of load (bench bridge_ac): transimpedance
bandwidth 17.6, 14.2 and 20.8 MHz at tt, ss_cold and ff_hot, against 7 MHz. The three TIA rows of
the main configuration are in the results above, all on the extracted core.

The script keeps a free track and spine column beside E, FB, Cf's output plate cfo and the coupled
PMOS gates gp1 and gp2,
so that no select or DB line runs beside them: the largest coupling from such a line is 2.7 fF into
E, 0.9 fF into FB and 0.5 fF into N.

Trim changes
------------

The trim capacitor xct (3.2 um MIM on N, about 23 fF) replaces the trim charge and its PAT-driven
inverter; its bottom plate is grounded by xst while TRIM is high and floats otherwise. Cf's reset
switch is 6 um on each side so that N follows E within a few ns before each release. Cf's output
plate cfo reaches FB through a 2 um transmission gate (xswo) that opens with TRIM_RESET, and VCM
through a 1 um one (xswv) that closes with it; outside trim the gate's 9 kohm at mid-rail puts
the zero with Cf near 400 MHz. In the
drawing, the Cc bottom-plate spines and the trim capacitor's take the first columns between VSS
and N with a free column after N, so no select or PAT line runs beside a plate that can float, and
the spines of the PMOS gates gp1 and gp2 span the same rows.

Design failures met
-------------------

- The DAC NMOS had its body on VREFN; without an isolated p-well the body is the substrate, so the
  schematic now ties it to VSS.
- A drain bar of a one-finger device ended at its strip, leaving the via1 of its stub 0.04 um of
  metal1 (via.4a); the bar now reaches 0.16 um past the strip.
- Metal4 tracks of 0.4 um at a 0.65 um pitch broke m4.2; they are now 0.34 um. The MIM top plates'
  metal4 came within 0.4 um of the bottom plate's via3 pad (met4.5); the pad moved left.
- Magic measures capm.8 from the via2 with its surround: the array's via2 moved to 0.15 um from
  capm, and the column pitch grew to 6.65 um to keep capm.11 (1.34 um to unrelated metal3).
- Packing the spines left one-site spines under metal3's minimum area; a spine is now 0.8 um at
  least.
- The first extraction coupled E to N by 108 fF: their metal2 tracks ran side by side in every array
  row and in the switch channels. Giving them the outermost tracks cut it to 25 fF. With 25 fF
  left, a loop break between N and the OTA's input read a negative loop gain, so the break moved
  to the OTA output (ports OUT and FB), which every path of the loop crosses.
- Cf's output plate cfo was first drawn as an ordinary net: a select line ran beside it (3.6 fF)
  and its spine beside Rf's node (6.8 fF), and the TIA's bandwidth fell 17% (19.8 MHz at tt). cfo
  is FB outside trim, so it now keeps a free place beside it as FB does: 22.8 MHz.
- A select line and a DB line ran beside FB (3.9 and 1.6 fF) and kicked the TIA output at every
  code change; the first fix moved a select line beside gp1 (3.2 fF). E, FB, gp1 and gp2 now keep
  a free track and spine column beside them.
- On the extracted core the DAC's clock-to-E delay was 1.83 ns at tt and did not settle within
  4.5 ns at ss_cold: each select line carries about 55 fF and the NMOS lost overdrive with its body
  on VSS. The select gates and the DAC NMOS are three times wider (1.31, 1.91 and 1.07 ns now).
- After a power-up the TIA's coupled PMOS gates sat about 0.3 V below vbp for seconds, since the
  pseudo-resistors conduct only near zero bias. RST now ties them to vbp (xswg1_p, xswg2_p). With
  those switches' body on VDD, the drain junction held the gates near VDD in every operating point
  with RST low and the bridge bandwidth fell to 0.14 MHz at ss_cold; each switch now sits in a well
  on vbp.
