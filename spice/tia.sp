* tia: shunt-feedback transimpedance amplifier, used twice in the core (signal and
* dummy), identical. Cascoded nfet common-source stage, pfet_01v8_lvt current-source
* load, res_high_po R_F with a MIM C_F across it. Its own bias: half of the ibp diode and
* the cascode bias.
*
*   in    input: the photodiode anode (pd_in) or the dummy input; R_F's input end.
*         Sits at V_GS of the input device: 0.64 / 0.69 / 0.74 V (ff / tt / ss).
*   gin   gate of the input device; the core ties it to in. A separate port so that a
*         bench can break the loop at the gate with a probe.
*   out   output (tp or tn): in + I_RF*R_F, 0.2 V above in with I0 = 2 uA
*         (0.82..0.97 V across the corners).
*   ib    bias: this TIA's half of the pfet_01v8_lvt diode on ibp (5 uA sunk out of it;
*         both TIAs' ib tie to ibp, 10 uA). Sits at vdda - 0.64 / 0.79 / 0.95 V.
*   pwr   1 (vddd level) = on; 0 = power-down: ib and nc pulled to vdda, the cascode bias
*         branch opened. The core's sink and switches then hold in low, and the cascode,
*         left on, ties x and out to it through R_F: no node floats.
*   vdda, vssa
*
* Typical corner, 10 uA background, in the core (tia_ac, tia_loop, tia_noise at tt):
* 122 uA from vdda (107 uA stage, 10 uA cascode bias, 5 uA half-diode);
* R_T 100 kohm, -3 dB at 24 MHz with the 0.57 pF photodiode, phase margin 87 deg.
* Junction areas of multi-finger devices are written as one finger of the full width
* (ad = as = W*0.29, pd = ps = 2*(W + nf*0.29)): an upper bound until drawn.
.subckt tia in gin out ib pwr vdda vssa

* Input device: its gm sets the loop gain (140 at low frequency) and the amplifier's
* noise. W/L = 48/0.35, 8 fingers, 105 uA: gm 1.9 mS, V_ds,sat 0.08 V, C_gg 84 fF
* (small beside the photodiode); L above minimum for 1/f noise. Input-referred noise
* 0.6 nA rms a TIA (10 kHz-10 MHz; the tia_noise deck's per-device split at tt).
XM1 x gin vssa vssa sky130_fd_pr__nfet_01v8 w=48 l=0.35 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64

* Cascode: keeps the input device's Miller capacitance off the input and raises the
* gain. W/L = 16/0.15, 4 fingers, 6.6 uA/um; V_ds,sat 0.07 V, V_DS 0.52..0.66 V.
XM2 out nc x vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* Load: pfet_01v8_lvt current source, 24 x the half-diode XMB's width (36/1.5); it
* carries 21 x its current (107 uA: the narrow diode's threshold differs). L = 1 for
* output resistance (gds 10 uS) and a low gm (0.68 mS; its noise refers to the input
* scaled by gm3/gm1). V_ds,sat 0.23 V at ss against V_SD 0.66 V there.
XM3 out ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=6 ad=10.44 as=10.44 pd=75.48 ps=75.48
* Half of the ibp diode (5 uA): the two TIAs' halves make the 10 uA diode on the pin.
XMB ib ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58

* Feedback: R_F sets the transimpedance, res_high_po w = 0.35, l = 101: 100 kohm at tt
* (R_T 91 / 100 / 107 kohm at ff / tt / ss). Its thermal noise, 1.3 nA rms a TIA (the
* tia_noise bench's check line, tt), is the TIA's largest.
XRF out in vssa sky130_fd_pr__res_high_po w=0.35 l=101
* C_F across R_F, MIM 5.5 x 5.5 um (about 63 fF): R_F*C_F puts the bandwidth at
* 19..31 MHz over the corners, and the feedback factor's zero below the loop's
* crossover (150 MHz) gives 87 deg of phase margin.
XCF out in sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* Cascode bias: 10 uA (2 x XMB) through R_B into a diode XMC at XM2's current density
* (7.5 uA/um): nc = V_GS(XM2) + 10 uA * R_B, so the input device keeps V_DS = 0.30 V
* at every corner (V_ds,sat 0.07..0.10 V).
XM4 nc ib vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* R_B: res_high_po w = 0.35, l = 32, about 33 kohm.
XRB nc nd vssa sky130_fd_pr__res_high_po w=0.35 l=32
* XMS opens the branch in power-down: nc is then pulled to vdda, nd follows through R_B
* with no current, and XMC (gate at vdda) holds nm at vssa.
XMS nd pwr nm vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC nm nd vssa vssa sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 nf=1 ad=0.39 as=0.39 pd=3.26 ps=3.26

* Power-down pull-ups (pwr = 0): the load, the diode and XM4 off; the cascode on.
XMP1 ib pwr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 nc pwr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tia
