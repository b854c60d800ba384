* ocl_ota: offset-cancellation Gm-C integrator of the loop, with a tapered slew path.
*
* inp, inn  in   differential input from the fda (inp = on, inn = op), CM about 1.0 V.
* vg        out  current into vg = +Gm*(inp - inn), integrated on C_int (20 pF MIM to
*                vssa, inside the block); drives the sink's gate; works from about 0.35 V
*                to vdda-0.15 V (a DC sweep of vg at tt outside the benches; no bench yet).
* fast      in   1 (vddd level) = fast mode (Gm about 195 nS), 0 = slow (about 78 nS).
* ib        in   10 uA sourced by the bias block into the nfet diode MNB (0.6-0.9 V).
* pwr       in   1 = on; 0 = every branch off, vg parked at vdda by MPVG.
*
* Linear Gm: an nfet_01v8_lvt pair whose sources are joined by R_deg = 1 Mohm (res_high_po),
* each with a 0.5 uA tail: I1 - I2 = 2*(inp - inn)/R_eff, R_eff = R_deg + 2/gm ~ 1.14 Mohm,
* flat in temperature as R_deg is; I_t*R_deg = 0.5 V keeps Gm within 10% to +-0.39 V or more.
* Mirror division: each diode is 44 pfet units, the output takes 2 units (slow) or 5 units
* (fast): Gm = 2*k/(44*R_eff), 78 nS and 194 nS (ota_dc, tt). Only the division changes,
* never C_int. With the core's gm_sink of 56 uS the loop factor K = gm_sink*R_T*A_FDA is
* about 56, so these give f_HP = K*Gm/(2*pi*C_int) of about 35 kHz (slow) and 87 kHz (fast).
*
* Slew path: the side currents are compared with each other, (I1 - I2)/2 against a fixed
* I_off from the bias; the excess is zero inside the window |inp - inn| < ~0.31 V (tt) and
* grows past it, limited by the pair's full steering and a series limiter, so the slew
* current rises from 0 at the window edge, never a step: down (vg falling, the wake from
* vdda) to ~4 uA, up to ~0.75 uA (asymmetric so that the slew path cannot hunt; see the up
* path below).
*
* Supply current: 10 (ib diode) + 1 (tails) + 1 (slew-path copies) + outputs ~ 12.2 uA
* (ota_dc, tt: 2.17 uA beside ib).
*
* Mismatch: an array of m units also carries mult=m, the kit's own scaling of the V_T draw
* by 1/sqrt(w*l*mult), so that one instance varies as the mean of its m units does in
* silicon (with m alone, ngspice gives the m units one shared draw, as if they were one).
* Random offset at the input (slow mode, vg = 0.8 V; DC sweeps of the block alone over 120
* mismatch seeds at tt, outside the benches): sigma 28 mV. Drawn one group at a time: the
* 2-unit outputs MPO1/MPO2 against their 44-unit diodes 25 mV, the nfet mirror MNMB/MNO
* 8.9 mV, the diodes 5.7 mV, tails 1.8 mV, pair 1.8 mV. Receiver: offset, tt, 30 seeds:
* worst 91 nA, sigma 22.6 nA, 6 of 30 above the 30 nA limit (before: 141 nA, 19 of 30).
* Known limit, not met here: the outputs dominate. Each unit carries I_t/44 = 11 nA in weak
* inversion, where the current error of a unit group is sigma(dV_T)/(n*U_T); the unit's
* area is held by the pole at d1 (the diode's gm at 0.5 uA over the gates of 93 units; all
* internal poles together give Gm 5.8 deg of phase lag at 90 kHz in fast mode, an AC run of
* the block alone at tt), and units of another size do not ratio (2/8 outputs on 1/4
* diodes: 0.60-0.63x the Gm, moving with the corner; AC runs of the block alone at tt, ss
* and ff). Units of twice the area gave 17.4 nA sigma in the receiver (offset, tt) but
* pm_fast_deg 81.5 (ocl_loop, tt) and a settle_us of 20.2 at ss (ocl_step): not taken.
* The output conductance moves the offset by 12 mV over vg = 0.6-1.0 V (+9 to -3 mV; a DC
* sweep of vg at tt outside the benches); it is zero where vg = m2, 0.9 V at tt, 1.1 V at ss.
.subckt ocl_ota inp inn vg fast ib pwr vdda vssa

* --- control inverters (vdda domain; pwr and fast come at the same supply value) ---
XMIP1 pwrb pwr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMIN1 pwrb pwr vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMIP2 fastb fast vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMIN2 fastb fast vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* --- bias: 10 uA into 20 units of W/L = 2/8 (0.5 uA a unit, V_ov ~ 0.1 V) ---
XMNB ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=20 mult=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNBPD ib pwrb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* --- degenerated input pair ---
* Tails: W/L = 4.4/20 each (88 um^2) for a close match of the two: 1.8 mV at the input
* against 4.5 mV with one 2/8 unit each (120 seeds as above). I_t = 0.50 uA at tt, 0.49 at
* ss, 0.48 at ff (op of the block alone), as a 2/8 bias unit gives: only the two tails'
* match is critical, their common current sets R_eff's 2/gm part (Gm within 1%).
* Drain at ~0.5 V, V_DS,sat ~ 0.1 V.
XMNT1 s1 ib vssa vssa sky130_fd_pr__nfet_01v8 w=4.4 l=20 as=1.276 ad=1.276 ps=9.38 pd=9.38
XMNT2 s2 ib vssa vssa sky130_fd_pr__nfet_01v8 w=4.4 l=20 as=1.276 ad=1.276 ps=9.38 pd=9.38
* Pair: nfet_01v8_lvt W/L = 8/2 in weak inversion (1/gm ~ 70 kohm at 0.5 uA), sources at
* ~0.6 V for a 1.0 V input CM; large area for a low V_T mismatch.
XMN1 d1 inp s1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMN2 d2 inn s2 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* R_deg = 2 x 500 kohm (res_high_po, 0.35 um wide), split for a symmetric layout.
XRD1 s1 sm vssa sky130_fd_pr__res_high_po w=0.35 l=450
XRD2 sm s2 vssa sky130_fd_pr__res_high_po w=0.35 l=450

* --- pfet_01v8_lvt loads: unit W/L = 1/4; diodes of 44 units (11 nA a unit) ---
XMP1 d1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=44 mult=44 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP2 d2 d2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=44 mult=44 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Power-down: diode gates to vdda.
XMPD1 d1 pwr vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPD2 d2 pwr vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* --- linear output: 2 units always, 3 more units in fast mode ---
* Side 1 sources into vg.
XMPO1 vg d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=2 mult=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPO1F vg g1f vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=3 mult=3 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Side 2 through the nfet mirror MNMB/MNO (W/L = 1/8, 2 units each, 1:1) sinks from vg. MNMA (lvt, wide,
* ~0.35 V) stacks the diode so that m2 sits near vg (~0.9 V): MPO2 then copies at the drain
* voltage of MPO1. MNOC cascodes MNO so that MNO's drain sits at MNMB's. Without these two
* the mirrors' channel-length modulation gave 17 mV of systematic offset (ota_dc, tt). vg >= ~0.55 V
* keeps MNOC and MNO saturated.
XMPO2 m2 d2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=2 mult=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPO2F m2 g2f vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=3 mult=3 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNMA m2 m2 m2b vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNMB m2b m2b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 m=2 mult=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNOC vg m2 no vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNO no m2b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 m=2 mult=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNMPD m2 pwrb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* Mode switches: in fast mode a transmission gate ties the extra units' gates to the diode;
* in slow mode a pfet parks them at vdda (off). The gate nodes carry no DC current.
XMT1N d1 fast g1f vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMT1P d1 fastb g1f vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMU1 g1f fast vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMT2N d2 fast g2f vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMT2P d2 fastb g2f vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMU2 g2f fast vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* --- slew path ---
* Each side current is copied at 1/2 (22 units) twice: one copy sources into its own
* comparison node, the other, through an nfet diode, sinks from the opposite node. So
* node x1 sees (I1 - I2)/2 - I_off and node x2 sees (I2 - I1)/2 - I_off, with
* (I1 - I2)/2 = (inp - inn)/R_eff: the window edge rests on R_eff and I_off alone, not on
* the tail current or on the copies' common error.
XMPR1 x1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=22 mult=22 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPR2 x2 d2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=22 mult=22 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPC1 c1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=22 mult=22 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPC2 c2 d2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=22 mult=22 as=0.29 ad=0.29 ps=2.58 pd=2.58
* nfet copies of I1/2 and I2/2 (W/L = 2/8, 0.25 uA quiescent), crossed to the other node.
XMNC1 c1 c1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNC2 c2 c2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNX1 x2 c1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNX2 x1 c2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Window offset I_off ~ 0.27 uA (W/L = 2.2/16 against the 2/8 bias unit): the excess starts
* where (inp - inn)/R_eff = I_off, near 0.31 V (tt), 0.34 V (ss), 0.28 V (ff). Inside the
* window the sinks win, x falls to ~30 mV and the excess diode is off.
XMNOF1 x1 ib vssa vssa sky130_fd_pr__nfet_01v8 w=2.2 l=16 as=0.64 ad=0.64 ps=4.98 pd=4.98
XMNOF2 x2 ib vssa vssa sky130_fd_pr__nfet_01v8 w=2.2 l=16 as=0.64 ad=0.64 ps=4.98 pd=4.98
* Excess diodes, W/L = 0.42/2: weak, so they stay off until the sinks at x have saturated.
* The gain devices below are L = 2 um: at L = 0.5 um their off-leakage at ff/85 C put
* ~30 nA into vg (0.6 V of input offset); at L = 4 um x charged too slowly.
XMND1 x1 x1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMND2 x2 x2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
* Down (inn > inp): excess x40 sinks from vg through a limiter of 18 bias units (9 uA): the
* current rises ~15-25 uA/V past the edge and levels off at ~4.5 uA as the pair steers fully.
XMNSO2 sl2 x2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=40 mult=40 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMNL2 vg ib sl2 vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=18 mult=18 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Up (inp > inn): excess x10 through a limiter of 1 uA (2 bias units), then 1:1 in a regular
* pfet into vg (an lvt pfet here leaked ~10 nA into vg at ff/85 C): about 0.75 uA (ota_dc,
* tt). The up path is weak on purpose: a limit cycle of the slew path needs both directions
* to overshoot the window. The strong down path (the wake from vg = vdda) overshoots by
* gm_sink*I_dn/C_int*t_d; the up path then returns at gm_sink*I_up/C_int = 56 uS * 0.75 uA /
* 20 pF = 2.1 nA/ns, slow enough to stop inside the window (+-0.3 uA at the input). With 4 uA
* up (the first cut) the loop hunted at about 640 kHz (rx, tt); with 0.44 uA the step from
* dark to 10 uA took 20.4 us to settle (ocl_step, tt); 0.75 uA gives 17.9 us and no hunting
* at tt, ss and ff (ocl_step). See doc/failures.md.
XMNS1 sl1 x1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=10 mult=10 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMNL1 y1 ib sl1 vssa sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPS1 y1 y1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPSO1 vg y1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* --- integrating capacitor and power-down park ---
* C_int = 11 x 30x30 um MIM ~ 20 pF, vg to vssa (the sink's gate is referred to vssa).
XCI vg vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
* Power-down: vg to vdda (sink fully on holds pd_in near vssa); W/L = 1/0.5, R_on ~ 5 kohm,
* L above minimum for a lower off-leakage into vg while receiving.
XMPVG vg pwr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Wire load estimates, dropped once drawn.
CW1 pwrb vssa 2f
CW2 fastb vssa 2f
CW3 s1 vssa 5f
CW4 s2 vssa 5f
CW5 sm vssa 3f
CW6 d1 vssa 5f
CW7 d2 vssa 5f
CW8 m2 vssa 3f
CW18 m2b vssa 2f
CW19 no vssa 2f
CW9 g1f vssa 2f
CW10 g2f vssa 2f
CW11 x1 vssa 3f
CW12 x2 vssa 3f
CW13 sl1 vssa 2f
CW14 sl2 vssa 2f
CW15 y1 vssa 3f
CW16 c1 vssa 3f
CW17 c2 vssa 3f
.ends ocl_ota
