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
tt from the 10 uA reference and gives 46 dB of loop gain at 100 kHz with the bridge at its input.

Rf is 200 kohm of res_high_po in four 50 kohm strips behind a transmission gate that opens in trim
mode. Cf is 45 fF of MIM plus about 5 fF of wiring. The Cc array is binary from one to 32 units of
50 fF, each bit's bottom plates switched to VSS by an NMOS whose width scales with the bit. The DAC
inverters are lvt with the PMOS n-well on VREFP and take the quantizer's complement outputs
(DB0 to DB6), so a rising code raises the DAC level and the motional path is negative feedback. In
trim mode a transmission-gate select drives every inverter from PAT, and an eighth inverter on
the same references steps 12 fF on N in phase with the DAC, which moves the detector's crossing
from Cp - Cc = Cf to about 15 to 31 fF (see the balance run in the design notes).

RST clamps E to VCM and shorts N to the TIA output. TRIM_RESET shorts N to the output alone, so
that a trim search can empty Cf before each decision without touching E. A 10 ohm wire estimate
between N and the OTA's inverting input is where tia_loop injects.

Ports
-----

=============== ========= =========================================================
Port            Kind      Use
=============== ========= =========================================================
VDD, VSS        supply    1.62 to 1.98 V
E               analog    element electrode, TIA non-inverting input
OUT             output    TIA output to the VGA
VCM             analog    reset level of E, from the quantizer ladder
RST             input     E to VCM and the TIA at unity gain
TRIM            input     Rf opened, every DAC inverter driven by PAT
PAT             input     trim pattern, 25 MHz
TRIM_RESET      input     Cf shorted alone
CC0..CC5        input     Cc code, binary, 50 fF LSB
VREFP, VREFN    reference DAC levels
DB0..DB6        input     complement thermometer code from the quantizer
IBIAS           input     10 uA sunk by the bias block
=============== ========= =========================================================

Results
-------

Schematic figures from ``signoff run``, benches tia_ac, tia_noise and tia_loop (bias, bridge with
the element and Cc code 29, VGA at 6 dB as load, E's DC held at VCM by a choke, Rm noiseless in
the noise run).

==================================== ======= ======= ======= ==========
Figure                               tt      ss_cold ff_hot  Limit
==================================== ======= ======= ======= ==========
Transimpedance bandwidth (MHz)       15.3    11.2    18.6    7 or more
Input current noise at 5 MHz         0.50    0.53    0.49    1.0 or less
(pA/rtHz, .noise estimate)
Loop phase margin (deg)              86      85      88      45 or more
==================================== ======= ======= ======= ==========

The noise at 5 MHz splits into Rf (0.29 pA/rtHz at tt) and the OTA's voltage noise times the
2.5 pF at N. All three are schematic figures; the rows ask for the extracted core, which comes
with the layout.
