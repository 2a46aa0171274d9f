* gouvel_vga: cascoded current-reuse OTA in a non-inverting amplifier, 0 to 18 dB on a res_high_po string
.subckt gouvel_vga VDD VSS IN OUT VCM RST TRIM_ZERO G0 G1 G2 G3 IBIAS

* bias mirrors
* the PMOS diode takes the bias block's 10 uA sink at gm/ID 12, so IBIAS sits near VDD - 0.75 V at
* ss cold
xmpb IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpn nb IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpc vbc IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnr vgp nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cascode level shift
* a standard-VT diode at 5 uA/um holds the cascode gate one VGS above the pair's common source, so the
* pair keeps about 0.22 V of VDS
xmd vbc vbc s VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS gate bias
* a replica of the input device at its current density under 65 kohm holds the PMOS pair's source
* 0.17 to 0.26 V below VDD, the room of its tail; under 50 kohm one ss_cold mismatch sample left the
* tail 40 mV and the offset correction 27 mV short
xrgp VDD pr VSS sky130_fd_pr__res_high_po w=1 l=198.6
xmpr vgp vgp pr VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pseudo-resistors to the PMOS gates
* back-to-back minimum diodes are many Gohm near zero bias and leak least
xmra1 mida mida vgp vgp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmra2 mida mida gp1 gp1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrb1 midb midb vgp vgp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrb2 midb midb gp2 gp2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Newton often fails to find the gate level through these diodes and falls back to a transient operating
* point, so the solution starts near the replica's level (0.3 to 0.55 V over the corners)
.nodeset v(gp1)=0.43 v(gp2)=0.43 v(mida)=0.43 v(midb)=0.43

* gate reset
* RST ties both coupled gates to vgp. A power-up leaves them near the TIA's level, about 0.9 V above
* vgp, where the pseudo-resistors pass only leakage for seconds; through these switches they follow
* vgp's 5 uA sink within about 1.5 us. NMOS, since vgp is 0.25 to 0.55 V, in an isolated p-well on
* vgp: a junction to the substrate would outweigh the pseudo-resistors and pull the gates down.
xsg1n gp1 RST vgp vgp sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsg2n gp2 RST vgp vgp sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PMOS gate coupling
* 1.35 pF is nine times the PMOS gate capacitance (150 fF), so 90 % of the PMOS transconductance
* reaches the pair
xca1 IN gp1 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xca2 n gp2 sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* NMOS input pair
* gm/ID 18 at L 0.35: 80 uA each at tt gives 1.45 mS, with VGS 0.68 V at ss cold
xm1n a IN s VSS sky130_fd_pr__nfet_01v8_lvt w=33 l=0.35 ad=9.57 as=9.57 pd=66.58 ps=66.58
xm2n d2 n s VSS sky130_fd_pr__nfet_01v8_lvt w=33 l=0.35 ad=9.57 as=9.57 pd=66.58 ps=66.58

* NMOS cascode
* same density as the pair, gm ro about 45 on the NMOS side of the output
xmnc OUT vbc d2 VSS sky130_fd_pr__nfet_01v8_lvt w=33 l=0.35 ad=9.57 as=9.57 pd=66.58 ps=66.58

* NMOS tail
* 13 times XMNB, 165 uA at tt; VDSAT 0.1 V leaves the pair its common-mode room
xmnt s nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS tail
* Its gate on node A matches it to the NMOS tail and makes the output single ended. It is small and in
* strong inversion so that A stays below PS at ff hot, and it runs near triode.
xmpt ps a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58

* PMOS input pair
* gm/ID 11.5 at L 0.5, 1.06 mS at tt; standard VT because the coupled gate level is free and its
* intrinsic gain is 100 against 22 for lvt
xm1p a gp1 ps VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2p OUT gp2 ps VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* 0 dB compensation
* 0.88 pF joins the output at the 0 dB setting alone, whose loop crosses over four to eight times
* higher than the others
xcc OUT cz sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xscc cz s0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* offset correction pair
* During RST the main loop is open (N on VCM) and OUT drives the hold node H, so the OTA settles as a
* follower of its auxiliary input. After RST, H keeps the current that cancels the TIA and VGA offsets.
* gm/ID 20 at L 0.5 and 75 uA at tt give 0.76 mS, a third of the OTA's, which divides every error on H
* by three. The drains join the main pair's, on the cascoded side for H.
xmx1 a VCM sx VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmx2 d2 h sx VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmxt sx nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
* the pair's current returns through its own sources, a little below the tail so that XMPT supplies the rest
xmxa a IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmxb d2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* hold switch
* A gate on the output side, then a PMOS whose middle node is tied to VCM while open. That PMOS sits in
* a well on VCM, so its junctions and channel see only H - VCM and leak a few fA at 85 C.
* the NMOS side takes RST and TRIM_ZERO on gates of their own, so it opens before RSTB rises, as RST alone
* did; opened one gate later, together with RSTD, it moved H by up to 28 mV in one ss_cold sample
xsh1n OUT RST hm VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh1z OUT TRIM_ZERO hm VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh1p OUT rstb hm VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsh2 hm rstb h VCM sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsh3 hm rstd VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half-size dummy on H, turned on as the switch turns off, takes back the switch's channel charge
xshd h rstd h VCM sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitor
* 4 pF keeps the correction loop's crossover below the pole of the switch and the output load. It returns
* to VSS: on VCM, a correction step at the start of RST would kick the ladder's centre and ring the element.
xch1 h VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xch2 h VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xch3 h VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xch4 h VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* feedback wire
* an estimate of the metal from the output to the string top, across which vga_loop injects
rwire OUT fb 20

* gain string from FB to VCM
* The taps sit a loop-gain error (1/A = 0.015) below 1/2, 1/4 and 1/8 of the string, counting the ladder's
* 1 kohm at VCM. The top segment is four 12.56 kohm strips, the middle two 12.19 kohm units, the foot
* 9.69 kohm.
xrs1 fb rt1 VSS sky130_fd_pr__res_high_po w=1 l=37.51
xrs2 rt1 rt2 VSS sky130_fd_pr__res_high_po w=1 l=37.51
xrs3 rt2 rt3 VSS sky130_fd_pr__res_high_po w=1 l=37.51
xrs4 rt3 t1 VSS sky130_fd_pr__res_high_po w=1 l=37.51
xrs5 t1 ru1 VSS sky130_fd_pr__res_high_po w=1 l=36.35
xrs6 ru1 t2 VSS sky130_fd_pr__res_high_po w=1 l=36.35
xrs7 t2 t3 VSS sky130_fd_pr__res_high_po w=1 l=36.35
xrs8 t3 VCM VSS sky130_fd_pr__res_high_po w=1 l=28.65

* capacitor string across the resistors
* 200, 214, 407 and 570 fF keep each tap at its ratio with about 0.1 pF of OTA input on it; without them the
* tap resistance and that capacitance peak the 6 dB setting by 8 dB
xcs1 fb t1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs2 t1 t2 sky130_fd_pr__cap_mim_m3_1 w=10.34 l=10.34
xcs3 t2 t3 sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcs4 t3 VCM sky130_fd_pr__cap_mim_m3_1 w=16.88 l=16.88

* Kelvin tap select onto the inverting input
* The taps carry no current, so the NMOS is small for little charge on N. The PMOS is lvt so that it
* conducts over 0.8 to 1.2 V at ss cold.
xsn0 fb s0 n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp0 fb s0b n VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsn1 t1 s1 n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1 t1 s1b n VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsn2 t2 s2 n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 t2 s2b n VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsn3 t3 s3 n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp3 t3 s3b n VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* reset select
* RST opens the loop by putting N on VCM, the string foot
xsnr VCM RST n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnz VCM TRIM_ZERO n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspr VCM rstb n VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* select decode
* Minimum-length static logic, sized only to switch the gates within a few ns. RSTD follows RSTB one gate
* later, so the middle of the hold switch reaches VCM only after H is cut off.
* RSTB = NOR(RST, TRIM_ZERO): in trim the correction also takes the TIA's level at the end of a low half,
* after Cf's release has settled, so the quantizer reads the TIA's steps about VCM and not its DC level.
xlirn rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlitn rstb TRIM_ZERO VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlirp rstm RST VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.18 ps=5.18
xlitp rstb TRIM_ZERO rstm VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.18 ps=5.18
xlidn rstd rstb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xlidp rstd rstb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* S0B = NAND(G0, RSTB)
xl0na s0b G0 l0m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0nb l0m rstb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0pa s0b G0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xl0pb s0b rstb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xl0in s0 s0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl0ip s0 s0b VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* S1B = NAND(G1, RSTB)
xl1na s1b G1 l1m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1nb l1m rstb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1pa s1b G1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xl1pb s1b rstb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xl1in s1 s1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl1ip s1 s1b VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* S2B = NAND(G2, RSTB)
xl2na s2b G2 l2m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2nb l2m rstb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2pa s2b G2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xl2pb s2b rstb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xl2in s2 s2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl2ip s2 s2b VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* S3B = NAND(G3, RSTB)
xl3na s3b G3 l3m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3nb l3m rstb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3pa s3b G3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xl3pb s3b rstb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xl3in s3 s3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xl3ip s3 s3b VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* estimated wire loads
* the string runs about 300 um from FB to VCM, the tap lines to the switches about 50 um each
cwa a VSS 5f
cws s VSS 5f
cwps ps VSS 5f
cwn n VSS 10f
cwout OUT VSS 20f
cwfb fb VSS 10f
cwt1 t1 VSS 5f
cwt2 t2 VSS 5f
cwt3 t3 VSS 5f
.ends gouvel_vga
