* fda: fully differential two-stage amplifier between the TIA pair and the comparator/OTA.
* outp - outn = +A*(inp - inn), A about 10 V/V (20 dB), -3 dB above 25 MHz into about 100 fF
* per output; output common mode set to vref (about 1.0 V) by the second stage's CMFB.
* Each stage: nfet_01v8_lvt pair with split tails and a poly resistor between the sources
* (degeneration: the gain is close to a resistor ratio, so it holds over corners), pfet_01v8_lvt
* current-source loads driven by the stage's own CMFB amplifier, and a poly load resistor
* across the outputs whose centre tap senses the stage's common mode.
*
* Ports:
*   inp, inn    inputs, common mode 0.75-1.05 V (the TIA outputs); gates only
*   outp, outn  outputs, common mode about 1.0 V, linear to +-0.4 V differential
*   ib          10 uA sourced by the bias block into an nfet diode here (pin at about 0.6-0.8 V)
*   pwr         1 (vddd level) = on, 0 = power-down: every branch off, outputs at vdda
*   vdda, vssa  analog supply
*
* Measured (schematic, fda_ac and fda_loop at tt/ss/ff): 20.4/20.7/19.9 dB, -3 dB at
* 76/74/83 MHz, output CM 1.01/0.99/1.04 V, 291/282/299 uA, CM loop phase margin 70/80/64 deg.
* At the crossings of scripts/crossings.toml (ss_rc_low/ss_hot/ff_rc_high): 19.9/19.9/20.9 dB,
* 91/69/66 MHz, output CM 0.95/0.99/1.11 V, 280/287/301 uA, phase margin 83/80/62 deg; ff at
* 1.62 V and ss at 1.98 V: output CM 0.97/1.07 V, phase margin 72/69 deg.
*
* The two stages and the bias are helper subcircuits of this file so that the fda_loop bench
* can put a Tian probe between a stage's CM sense (cm) and its CMFB input (cmi); inside fda
* those two ports are one net.

* ---------------------------------------------------------------------------------------------
* Bias: the ib diode (its gate line is the tails' nb), the CM reference vref and the
* power-down inverter.
.subckt fda_bias ib pb vref pwr vdda vssa
* Reference diode for every nfet tail: W/L = 4/2 at 10 uA (moderate inversion). L = 2 for
* the tails' sake: their noise current lands differentially in a split-tail pair, and at
* L = 1 they were 2/3 of the fda's noise. Tails at the same density saturate at 0.15-0.22 V.
* The pin sits at 0.73-0.80 V.
XMB0 ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 10 uA copy into a pfet diode (pb: gate line of the fixed loads), mirrored 1:1 into the
* CM reference branch.
XMB1 pb ib vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* pfet_01v8_lvt diode, L = 1 for mirror accuracy; V_SG about 0.75 V.
XMPR pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPR2 vref pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* CM reference: vref = V_GS of an nfet_01v8 diode at the tails' density + 10 uA x 24 kohm
* (0.76 + 0.25 V at tt). An lvt pair at a CM of vref (the stages' CMFB pairs, stage 2's input
* pair; the comparator's and the OTA's pairs see the fda's output CM, close to vref) then
* leaves its nfet_01v8 tail a V_DS of about V_GS(nfet_01v8) - V_GS(lvt) + 0.25 V, which
* tracks the tail's saturation voltage over corners. The resistor's corners and temperature
* move only the 0.25 V part, and its rise with heat offsets V_GS's fall: vref 0.96-1.07 V
* over the sign-off corners and the crossings (ss 1.036 V, ss at 85 C 1.028 V; operating
* point of fda_ac's circuit). 10 uA x 100 kohm alone moved 0.76-1.31 V:
* at 0.76 V (ss, res low, -40 C) stage 1's CMFB tail and stage 2's tails went into triode and
* stage 2's CM loop saturated.
* Resistor res_high_po 0.35 x 23.3 um (about 1.03 kohm/um); diode 4/2, as XMB0.
XRREF vref vrd vssa sky130_fd_pr__res_high_po w=0.35 l=23.3
XMRD vrd vrd vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Power-down inverter, vdda domain (pwr comes at the vddd level, same value).
XMI1 pwrb pwr vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMI2 pwrb pwr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* Power-down clamps: the tails' gate line to vssa, the pfet diode's gate to vdda.
XMS1 ib pwrb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMS2 pb pwr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Cw1 ib vssa 5f   $ wire load estimate, dropped once drawn
Cw2 pb vssa 3f   $ wire load estimate, dropped once drawn
Cw3 pwrb vssa 3f $ wire load estimate, dropped once drawn
.ends fda_bias

* ---------------------------------------------------------------------------------------------
* Stage 1: gain about 5.5, 53 uA a side. Its inputs are the TIA outputs (CM 0.75-1.05 V).
.subckt fda_s1 inp inn outp outn cm cmi nb pb vref pwr vdda vssa
* Input pair, nfet_01v8_lvt: V_GS about 0.1 V under an nfet_01v8 at the same density, so with
* the input CM an nfet_01v8 V_GS + 0.2 V (the TIA output's) the sources sit at 0.36 V at every
* corner and the tails stay saturated. At a 0.75 V CM the sources fall to 0.11-0.13 V: the
* tails go into triode (current -17% at ss), the CMFB follows, the gain rises by up to 1.6 dB.
* W/L = 20/0.5 at 50 uA: weak/moderate inversion, gm about 1 mS; the area keeps 1/f low.
XM1 outn inp sp vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 as=5.8 ad=5.8 ps=42.32 pd=42.32
XM2 outp inn sn vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 as=5.8 ad=5.8 ps=42.32 pd=42.32
* Degeneration between the split tails: no DC current, so it costs no headroom.
* RS = 4 kohm against 1/gm of about 1 kohm a side.
XRS sp sn vssa sky130_fd_pr__res_high_po w=0.69 l=8.3
* Split tails, 50 uA each: 5x the 4/2 reference diode (53 uA at V_DS = 0.36 V).
XMT1 sp nb vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 as=5.8 ad=5.8 ps=42.32 pd=42.32
XMT2 sn nb vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 as=5.8 ad=5.8 ps=42.32 pd=42.32
* Loads: a fixed pfet_01v8_lvt source of 43.5 uA (4.4x the 4/1 diode on pb) and a CMFB-driven
* one of about 10 uA (1x the CMFB diode) that makes up the tail's 53 uA. Only the small one
* hangs on pg, so pg's pole stays well above the CM loop's unity gain (all of the load on pg
* gave 22 deg of phase margin).
XMF1 outn pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=17.5 l=1 nf=2 as=5.075 ad=5.075 ps=36.16 pd=36.16
XMF2 outp pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=17.5 l=1 nf=2 as=5.075 ad=5.075 ps=36.16 pd=36.16
XMP1 outn pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.5 as=0.928 ad=0.928 ps=6.98 pd=6.98
XMP2 outp pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.5 as=0.928 ad=0.928 ps=6.98 pd=6.98
* Load resistor across the outputs, 2 x 26 kohm; the centre tap cm is the CM sense.
* Gain about (RL/2)/(RS/2 + 1/gm) = 26k/(2k + 1k), less the loads' ro: about 6.
XRL1 outp cm vssa sky130_fd_pr__res_high_po w=0.69 l=54
XRL2 outn cm vssa sky130_fd_pr__res_high_po w=0.69 l=54
* CMFB amplifier: lvt pair comparing cmi (= cm) with vref, 20 uA tail (2x the 4/2 diode);
* the vref side feeds the pfet diode (10 uA at balance) that sets the variable loads 1:1.
* cm up -> less current in the diode -> pg up -> loads source less -> cm down.
* Loop gain 16-20 dB, unity gain 134-142 MHz at tt/ss/ff (fda_loop).
XMC1 pg vref sc vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMC2 pq cmi sc vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMCT sc nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 as=2.32 ad=2.32 ps=17.16 pd=17.16
XMPD pg pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.5 as=0.928 ad=0.928 ps=6.98 pd=6.98
* Matching diode on the other side: both pair drains sit at one V_DS, so the pair's DIBL does
* not turn into a CM error (with that drain at vdda the CM sat 40-70 mV low).
XMPQ pq pq vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.5 as=0.928 ad=0.928 ps=6.98 pd=6.98
* Power-down: the loads' gate and the outputs to vdda. With the outputs at vdda the lvt
* loads see no V_DS and leak nothing (pulled to vssa they leak about 0.5 uA at ff, 85 C); the
* stack of pair and nfet_01v8 tail (gate at vssa) is what leaks. sc and the sources follow
* the pairs' gates.
XMS1 pg pwr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMS2 outp pwr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMS3 outn pwr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Cw1 sp vssa 3f   $ wire load estimate, dropped once drawn
Cw2 sn vssa 3f   $ wire load estimate, dropped once drawn
Cw3 outp vssa 5f $ wire load estimate, dropped once drawn
Cw4 outn vssa 5f $ wire load estimate, dropped once drawn
Cw5 cm vssa 3f   $ wire load estimate, dropped once drawn
Cw6 pg vssa 3f   $ wire load estimate, dropped once drawn
Cw7 sc vssa 2f   $ wire load estimate, dropped once drawn
Cw8 pq vssa 2f   $ wire load estimate, dropped once drawn
.ends fda_s1

* ---------------------------------------------------------------------------------------------
* Stage 2: gain about 1.9, 64 uA a side, drives the comparator and OTA inputs (about 100 fF).
.subckt fda_s2 inp inn outp outn cm cmi nb pb vref pwr vdda vssa
* Input pair at CM = stage 1's output CM (vref and that loop's error, 0.97-1.14 V): sources at
* 0.27-0.50 V over the sign-off corners and the crossings (operating point of fda_ac's
* circuit; 0.27 V at ss, res low, -40 C, where the tails saturate at about 0.15 V).
XM1 outn inp sp vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 as=5.8 ad=5.8 ps=42.32 pd=42.32
XM2 outp inn sn vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 as=5.8 ad=5.8 ps=42.32 pd=42.32
* Degeneration, 4 kohm.
XRS sp sn vssa sky130_fd_pr__res_high_po w=0.69 l=8.3
* Split tails, 60 uA each (6x the reference diode; 64 uA in place).
XMT1 sp nb vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=2 nf=4 as=6.96 ad=6.96 ps=50.32 pd=50.32
XMT2 sn nb vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=2 nf=4 as=6.96 ad=6.96 ps=50.32 pd=50.32
* Loads: fixed 52 uA (5.2x the pb diode) and CMFB-driven about 12 uA (1.2x the CMFB diode)
* that makes up the tail's 64 uA.
XMF1 outn pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20.9 l=1 nf=2 as=6.06 ad=6.06 ps=42.96 pd=42.96
XMF2 outp pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20.9 l=1 nf=2 as=6.06 ad=6.06 ps=42.96 pd=42.96
XMP1 outn pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.84 l=0.5 as=1.114 ad=1.114 ps=8.26 pd=8.26
XMP2 outp pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.84 l=0.5 as=1.114 ad=1.114 ps=8.26 pd=8.26
* Load resistor 2 x 7 kohm: gain about 2; with 100 fF + the stage's own drains per side, a
* pole near 150 MHz.
XRL1 outp cm vssa sky130_fd_pr__res_high_po w=0.69 l=14.5
XRL2 outn cm vssa sky130_fd_pr__res_high_po w=0.69 l=14.5
* CMFB amplifier as in stage 1.
XMC1 pg vref sc vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMC2 pq cmi sc vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMCT sc nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 as=2.32 ad=2.32 ps=17.16 pd=17.16
XMPD pg pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.5 as=0.928 ad=0.928 ps=6.98 pd=6.98
* Matching diode on the other side: both pair drains sit at one V_DS, so the pair's DIBL does
* not turn into a CM error (with that drain at vdda the CM sat 40-70 mV low).
XMPQ pq pq vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.5 as=0.928 ad=0.928 ps=6.98 pd=6.98
* Power-down as in stage 1: pg and the outputs to vdda.
XMS1 pg pwr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMS2 outp pwr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMS3 outn pwr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Cw1 sp vssa 3f   $ wire load estimate, dropped once drawn
Cw2 sn vssa 3f   $ wire load estimate, dropped once drawn
Cw3 outp vssa 5f $ wire load estimate, dropped once drawn
Cw4 outn vssa 5f $ wire load estimate, dropped once drawn
Cw5 cm vssa 3f   $ wire load estimate, dropped once drawn
Cw6 pg vssa 3f   $ wire load estimate, dropped once drawn
Cw7 sc vssa 2f   $ wire load estimate, dropped once drawn
Cw8 pq vssa 2f   $ wire load estimate, dropped once drawn
.ends fda_s2

* ---------------------------------------------------------------------------------------------
.subckt fda inp inn outp outn ib pwr vdda vssa
XB ib pb vref pwr vdda vssa fda_bias
* Stage 1 (its CM sense cm1 closes on its own CMFB), then stage 2 (cm2).
XS1 inp inn o1p o1n cm1 cm1 ib pb vref pwr vdda vssa fda_s1
XS2 o1p o1n outp outn cm2 cm2 ib pb vref pwr vdda vssa fda_s2
Cw2 vref vssa 5f  $ wire load estimate, dropped once drawn
Cw3 o1p vssa 5f   $ wire load estimate, dropped once drawn
Cw4 o1n vssa 5f   $ wire load estimate, dropped once drawn
.ends fda
