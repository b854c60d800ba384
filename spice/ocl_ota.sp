* ocl_ota: offset-cancellation integrator of the loop: a balanced active-RC (Miller) integrator
* of on - op, with the window detector's slew path steering into its summing node.
*
* inp, inn  in   the fda's on and op (CM about 1.0 V: 1.01 / 0.99 / 1.04 V at tt / ss / ff, fda_ac).
* vg        out  the sink's gate: rises while on > op (more light); 0.46..0.92 V receiving; vdda
*                while parked. Driven by the amplifier (low impedance), C_int inside the block.
* fast      in   1 (vddd level) = fast mode (wake), 0 = slow.
* ib        in   10 uA sourced by the bias block into the nfet diode MNB (0.6-0.9 V).
* pwr       in   1 = on; 0 = every branch off, vg parked at vdda, no node floating.
*
* Integrator: X, the amplifier's - input, takes op through R_s (and R_x in fast mode), with
* C_int from X to vg; P, its + input, takes on through the twin R_sp (and R_xp) with C_P = C_int
* to vssa. The two-stage amplifier holds X = P, so
*   vg = (on - op)/(s R C_int),   R = R_s (slow), R_s || R_x (fast)
* and the fda outputs' common mode does not reach vg. Gm = 1/R: 73.6 / 68.5 / 81.0 nS slow,
* 240.6 / 224.1 / 264.8 nS fast at tt / ss / ff (ratio 3.27), C_int 19.4 / 21.7 / 17.1 pF
* (ota_dc: C_int from the current through it over the voltage across it, Gm from vg, 2 kHz, the
* DC loop closed in the bench). Only resistors change with the mode. The loop's corner
* f_HP = K Gm/(2 pi C_int), K = gm_sink R_T A_FDA ~ 56: 35.7 kHz slow and 108.9 kHz fast at tt,
* phase margin 76.7 / 74.7 / 79.2 deg slow and 71.8 / 69.8 / 74.6 deg fast at tt / ss / ff
* (ocl_loop). At DC no current flows in R_s or R_sp, so the
* loop settles where op - on = V_os + R_s I_X, V_os the amplifier's offset and I_X what leaks
* into X.
*
* Offset budget (sigma at pd_in; 1 mV of op - on is 0.97 nA at pd_in). Pair and mirror by hand
* from the kit's mismatch coefficients (sigma(V_T) = 5.46 mV um / sqrt(W L mult) for
* nfet_01v8_lvt, 10.9 for pfet_01v8_lvt; gm1/gm_p about 3, an estimate); systematic and leakage
* from ota_dc; the total from the receiver's offset bench:
*   pair MA1/MA2 (120 um^2 each): 0.50 mV a device, 0.70 mV the pair                  0.7 nA
*   mirror MLD/MLO (4 um^2 each): 7.7 mV the pair / 3                                  2.5 nA
*   second stage: divided by the first stage's gain (about 80)                       < 0.1 nA
*   systematic (op - on at balance, mismatch off): 0.14 / 0.02 / 1.3 mV (tt/ss/ff)    <= 1.3 nA
*     (at ff/85 C mostly leakage into X, about 90 pA through R_s; 70 pA before the
*     detector's keep-alive, which raises the slew outputs' idle gates: 45 to 60 mV at ss_hot)
*   the comparator's offset (not cancelled: the loop senses the fda output)          2.5 nA
*   root sum of squares                                                              ~ 3.7 nA
*
* Noise: the amplifier's noise reaches vg at unity gain up to its unity-gain frequency, and pd_in
* through gm_sink above f_HP: 23.3 / 18.2 / 27.5 nV/rtHz at 1 MHz, 4.3 / 3.1 / 5.5 nA rms at pd_in
* over 10 kHz-10 MHz through gm_sink = 56 uS (ota_dc, tt / ss / ff; an estimate: the loop shapes
* it below f_HP). With the loop closed on transistors (tia_noise) the receiver's input noise is
* 6.60 / 5.34 / 8.03 nA rms against 5.22 / 4.54 / 5.85 with a quiet stand-in for vg: the ota's
* share about 4.0 / 2.8 / 5.5 nA by quadrature, 36 % of the power at 1 MHz at tt (its input pair
* 27 %). Not the 15 nV/rtHz aimed at: the kit's nfet channel noise (about 2.2 x 4kT gm)
* on a 118 uS pair; a larger C_c would narrow the band but adds slew error (see C_c below).
*
* Supply current beside the 10 uA of ib: 33.2 / 33.0 / 33.5 uA (ota_dc, tt / ss / ff): tail
* 10, second stage 20, window detector about 3 (1.0 of it the keep-alive and its copies).
* Power-down: 1.4 nA at tt, 0.19 uA at ff/85 C (ota_dc), vg at vdda. Slew currents: up 0.72 /
* 0.68 / 0.74 uA, down 3.1 / 2.8 / 3.0 uA (ota_dc; vg falls at 0.16 / 0.14 / 0.18 V/us from 0.9
* to 0.7 V on the wake).
*
* Wake: en, pwr delayed by 2.1 / 2.6 / 1.6 us (the RC below; ota_dc), parks vg at vdda while P is
* precharged to the fda outputs' common mode; when it rises the amplifier takes vg from vdda to
* about P in one step (X starts near vdda, C_int holds ~0 V: the wake's direction) and the down
* slew path takes it the rest of the way.
*
* Mismatch: an array of m units also carries mult = m, the kit's own scaling of the V_T draw, so
* that one instance varies as the mean of its m units does.
.subckt ocl_ota inp inn vg fast ib pwr vdda vssa

* --- control (vdda domain; pwr and fast come at the same supply value) ---
XMIP1 pwrb pwr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMIN1 pwrb pwr vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMIP2 fastb fast vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMIN2 fastb fast vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMIP3 pwrd pwrb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMIN3 pwrd pwrb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* The block's own enable en: pwr delayed by R_DL*C_DL (2 Mohm res_high_po, 2 pF MIM: en rises
* 2.1 us after pwr at tt, 2.6 at ss, 1.6 at ff, ota_dc's ten_us), discharged at once by MDD
* when pwr falls. Until en rises, vg stays parked at vdda and the amplifier and slew path are off,
* while P is precharged to the fda outputs' common mode (below). MIP4/MIN4 at L = 1 um limit the crossbar
* current while dl ramps through their threshold.
XRDL pwrd dl vssa sky130_fd_pr__res_high_po w=0.35 l=1940
XCDL dl vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=1
XMDD dl pwrb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMIP4 enb dl vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMIN4 enb dl vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMIP5 en enb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMIN5 en enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* --- bias: 10 uA into 20 units of W/L = 2/8 (0.5 uA a unit) ---
* nb, the gate line of the amplifier's tail and load and of the slew limiters, joins ib through
* MNEP when en is high and is held at vssa by MNEC before: every branch that acts on vg or X
* starts with en.
XMNB ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=20 mult=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNBPD ib pwrb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMNEP ib en nb vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMNEC nb enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* --- the + input P: the balanced twin of X ---
* R_sp from inp (on) to P and C_P from P to vssa are copies of R_s and C_int, so the + input is
* on low-passed by the same time constant R_s C_int that X integrates op with; the amplifier
* holds X = P, and
*   vg = P (1 + 1/(s R C_int)) - op/(s R C_int) = (on - op)/(s R C_int),   P = on/(1 + s R C_int)
* exactly when R_sp C_P = R C_int: the integrator takes on - op alone, and the fda outputs'
* common mode does not reach vg (it did, at unity, in the previous cut of this block, which
* referenced X to the outputs' midpoint: the common mode moves by about 10 mV while op - on sits
* at the fda's limit during a slew, and vg followed it back past the window, so ocl_step did not
* settle at ss; doc/failures.md). At DC no current flows in R_sp and R_s: P = on and X = op, so
* op - on = V_os, the amplifier's offset, once (the midpoint gave it twice).
* R_sp: 22 units as R_s; R_xp: 10 units as R_x, with the same SPDT (fast -> on, slow -> P).
* C_P: 11 x 30x30 um MIM as C_int (its bottom plate on vssa).
XRP1 inp p1 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP2 p1 p2 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP3 p2 p3 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP4 p3 p4 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP5 p4 p5 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP6 p5 p6 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP7 p6 p7 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP8 p7 p8 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP9 p8 p9 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP10 p9 p10 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP11 p10 p11 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP12 p11 p12 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP13 p12 p13 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP14 p13 p14 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP15 p14 p15 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP16 p15 p16 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP17 p16 p17 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP18 p17 p18 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP19 p18 p19 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP20 p19 p20 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP21 p20 p21 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP22 p21 p vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXP1 pf t1 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXP2 t1 t2 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXP3 t2 t3 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXP4 t3 t4 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXP5 t4 t5 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXP6 t5 t6 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXP7 t6 t7 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXP8 t7 t8 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXP9 t8 t9 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXP10 t9 p vssa sky130_fd_pr__res_high_po w=0.35 l=600
XMPFN pf fast inp vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMPFP pf fastb inp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMPSN pf fastb p vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPSP pf fast p vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCP p vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
* Precharge: P starts at vdda (op and on sit there in power-down) and would follow on only
* with R C_int (100-260 us), far above the amplifier's input range. So while the block's own
* enable en is low, two 40 kohm resistors (res_high_po 0.35 x 39 um) through lvt transmission
* gates tie P to op and on: P follows their common mode down with 20 kohm x 20 pF = 0.4 us, and
* the enable delay (2 us) lets it land before the amplifier starts. The gates are lvt
* (W/L = 8/0.5): regular-Vt halves at L = 0.5 both stay off at a 1.0 V level at ss/-40 C/1.62 V.
* Off (receiving), each holds a low-impedance node (op, on) against its resistor's far end,
* which sits at P: op - P or on - P across it, zero at rest.
XRMF1 inp mf1 vssa sky130_fd_pr__res_high_po w=0.35 l=39
XRMF2 inn mf2 vssa sky130_fd_pr__res_high_po w=0.35 l=39
XMF1N mf1 enb p vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMF1P mf1 en p vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMF2N mf2 enb p vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMF2P mf2 en p vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* --- summing node X: R_s = 22 units from inn (op), R_x = 10 units from xf ---
* Unit: res_high_po 0.35 x 600 um, about 0.6 Mohm; identical units so that R_s/R_x, and so
* Gm_fast/Gm_slow = 1 + R_s/R_x = 3.2, hold over corners. Gm = 1/R: slow 1/R_s (13 Mohm), fast
* 1/(R_s || R_x). The SPDT at R_x's far end: fast -> xf on op (MXFN/MXFP, lvt as P's precharge
* gates, for the same reason); slow -> xf on X itself (MXSN/MXSP, regular-Vt W/L = 1/0.5: they
* carry no current, R_x then has no voltage across it). An off MXFN/MXFP has op - X across it,
* zero at rest.
XRS1 inn s1 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS2 s1 s2 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS3 s2 s3 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS4 s3 s4 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS5 s4 s5 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS6 s5 s6 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS7 s6 s7 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS8 s7 s8 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS9 s8 s9 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS10 s9 s10 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS11 s10 s11 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS12 s11 s12 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS13 s12 s13 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS14 s13 s14 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS15 s14 s15 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS16 s15 s16 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS17 s16 s17 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS18 s17 s18 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS19 s18 s19 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS20 s19 s20 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS21 s20 s21 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRS22 s21 x vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRX1 xf r1 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRX2 r1 r2 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRX3 r2 r3 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRX4 r3 r4 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRX5 r4 r5 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRX6 r5 r6 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRX7 r6 r7 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRX8 r7 r8 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRX9 r8 r9 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRX10 r9 x vssa sky130_fd_pr__res_high_po w=0.35 l=600
XMXFN xf fast inn vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMXFP xf fastb inn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMXSN xf fastb x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMXSP xf fast x vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* --- amplifier: two stages, Miller compensated ---
* Tail 10 uA (20 units, as the ib diode). Pair nfet_01v8_lvt 60/2 (six 10/2 units, mult): weak
* inversion at 5 uA a side (gm1 118 uS, V_GS 0.51 V at tt), 120 um^2 a device for a low V_T
* mismatch. + input P on MA1 (drain o1), - input X on MA2 (the diode side).
XMT st nb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=20 mult=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMA1 o1 p st vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=2 m=6 mult=6 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMA2 da x st vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=2 m=6 mult=6 as=2.9 ad=2.9 ps=20.58 pd=20.58
* Mirror load pfet_01v8_lvt 4/1 (5 uA, V_SG 0.79 V at tt): L = 1 um keeps its pole and o1's
* capacitance away from the loop's 4-7 MHz unity gain; its V_T mismatch reaches the input
* divided by gm1/gm_p (about 3).
XMLD da da vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMLO o1 da vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Second stage pfet_01v8_lvt 16/1 at 20 uA: the diode's L and current density (4x its width at
* 4x its current), so at balance o1 sits at da's voltage and the mirror adds no systematic
* offset. 20 uA for gm2 (the second pole with the sink's 0.6 pF gate above the unity gain).
XM2 vg o1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4 mult=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Its load: 20 uA sink (40 units): sinks the down slew current (about 3 uA through C_int)
* with room to spare.
XMS vg nb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=40 mult=40 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Miller C_c = 2.5 pF (35 x 35 um MIM) with R_z = 8 kohm (res_high_po 0.35 x 8 um): phase
* margin of the amplifier inside the integrator 84/100/72 deg at tt/ss/ff, unity gain 6.9/8.0/
* 6.5 MHz (a Tian loop-gain run of a copy of this block with a probe in the output wire, vg
* near 0.8 V, slow mode; a design run outside the benches, made on the cut before P's twin
* network, whose amplifier, X and C_int are these). C_c also sets how far X leaves P
* while vg slews: C_c*dvg/dt/gm1 (0.8 mV at the up path's 37 mV/us); with 10 pF (3 mV) the
* up path's stop overshot the window and started the down path (ocl_step, tt).
XRZ o1 cz vssa sky130_fd_pr__res_high_po w=0.35 l=8
XCC cz vg sky130_fd_pr__cap_mim_m3_1 w=35 l=35 m=1
* Off (en low): o1 and the diode to vdda, the tail and sink gates (nb) to vssa.
XMPO1 o1 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPDA da en vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* --- C_int and vg's park ---
* C_int = 11 x 30x30 um MIM, 20 pF, X (top plate) to vg (bottom plate, on the driven node).
* MPVG holds vg at vdda while en is low (the sink fully on holds pd_in low), W/L = 1/0.5.
XCI x vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
XMPVG vg en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* --- slew path: the window detector of the previous block, with a keep-alive in its diodes ---
* Degenerated nfet_01v8_lvt pair (R_deg = 1 Mohm, 0.5 uA tails), each side current copied at
* 1/2 twice and compared with the other side's less I_off (0.27 uA): the excess is zero inside
* |op - on| < ~0.3 V. Its outputs now steer into X, and a current into X flows on through C_int.
XMNT1 q1 ib vssa vssa sky130_fd_pr__nfet_01v8 w=4.4 l=20 as=1.276 ad=1.276 ps=9.38 pd=9.38
XMNT2 q2 ib vssa vssa sky130_fd_pr__nfet_01v8 w=4.4 l=20 as=1.276 ad=1.276 ps=9.38 pd=9.38
XMN1 d1 inp q1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMN2 d2 inn q2 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XRD1 q1 qm vssa sky130_fd_pr__res_high_po w=0.35 l=450
XRD2 qm q2 vssa sky130_fd_pr__res_high_po w=0.35 l=450
XMP1 d1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=44 mult=44 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP2 d2 d2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=44 mult=44 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPD1 d1 pwr vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPD2 d2 pwr vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* Keep-alive MNK1/MNK2: half a bias unit (2/16 against the 2/8 unit, about 0.25 uA) drawn
* through each side's diode, so the side that a slew turns off keeps its diode and copies biased.
* Without it that diode node (3 pF of long-L copies) climbed 0.24 V toward vdda during the 7 us up
* slew at ss/85 C/1.62 V, res and cap high, and came back only after op - on had crossed the
* window: the up path still sank 0.63 uA at op - on = -0.19 V and 0.25 uA at +0.17 V, stopped
* 0.65 V late, and the 0 -> 10 uA step did not settle in 25 us (ocl_step, ss_hot and ff with res
* and cap high; a design run of ocl_step's deck with the detector's nodes saved, ss_hot). With it
* the node moves 65 mV, and the step settles in 15.0 / 16.2 / 13.8 us at tt / ss / ff, 18.1 us at
* ss_hot and 18.6 us at ff with res and cap high (ocl_step). Both sides carry the same current
* (0.26 uA, the detector's operating point at tt), so it cancels in the comparison: the window's
* edges move by 0.2 mV (a DC sweep of the detector alone, a design run, tt: -0.325 / +0.325 V).
* The cost: the dark step's up-path return (after its down slew overshoots) now stops near the
* window's edge too, where the dark loop is slowest: that step takes 13.4 / 16.6 / 10.9 us at tt /
* ss / ff (5.0 / 12.2 / 4.1 before) and does not settle in 25 us at ss_hot (ocl_step's
* settle_dark_us, not a row). 0.5 uA loses it at ff with res and cap high as well; 0.06 and
* 0.12 uA leave the late stop at ss_hot (Design failures met on the way, "Crossings of the
* ranges").
XMNK1 d1 ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNK2 d2 ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPR1 x1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=22 mult=22 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPR2 x2 d2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=22 mult=22 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPC1 c1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=22 mult=22 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPC2 c2 d2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=22 mult=22 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNC1 c1 c1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNC2 c2 c2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNX1 x2 c1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNX2 x1 c2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNOF1 x1 ib vssa vssa sky130_fd_pr__nfet_01v8 w=2.2 l=16 as=0.64 ad=0.64 ps=4.98 pd=4.98
XMNOF2 x2 ib vssa vssa sky130_fd_pr__nfet_01v8 w=2.2 l=16 as=0.64 ad=0.64 ps=4.98 pd=4.98
XMND1 x1 x1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMND2 x2 x2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
* Down (op > on beyond the window): excess x40 through a limiter of 14 bias units into the
* pfet_01v8 diode MPSD, copied 1:1 into X: about 3 uA (vg falls at 0.15 V/us: the wake from
* vdda). Regular-Vt pfets, L = 1 um: an off one leaks pA. The diode's idle leakage (tens of pA
* from the off limiter stack at tt) would be copied into X: MPYB1-3 (three 0.42/8 pfets on,
* about 1 Mohm) keep yd at vdda below ~0.5 uA. Without them 38 pA flowed into X at tt, 0.5 mV of
* op - on (ota_dc, tt).
XMNSO2 sl2 x2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=40 mult=40 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMNL2 yd nb sl2 vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=14 mult=14 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPSD yd yd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPSO x yd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPYD yd en vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPYB1 yd vssa yb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMPYB2 yb vssa yc vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMPYB3 yc vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
* Up (on > op beyond the window): excess x10 through a 4/8 limiter, sunk from X directly by the
* nfet_01v8 limiter: about 0.75 uA (vg rises at 37 mV/us). Weak on purpose: a limit cycle of the
* slew path needs both directions to overshoot the window, and this one cannot.
XMNS1 sl1 x1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=10 mult=10 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMNL1 x nb sl1 vssa sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Wire load estimates, dropped once drawn.
CW1 pwrb vssa 2f
CW2 fastb vssa 2f
CW3 q1 vssa 5f
CW4 q2 vssa 5f
CW5 qm vssa 3f
CW6 d1 vssa 5f
CW7 d2 vssa 5f
CW8 x vssa 10f
CW9 p vssa 5f
CW10 o1 vssa 5f
CW11 x1 vssa 3f
CW12 x2 vssa 3f
CW13 sl1 vssa 2f
CW14 sl2 vssa 2f
CW15 yd vssa 3f
CW16 c1 vssa 3f
CW17 c2 vssa 3f
CW18 st vssa 3f
CW19 da vssa 3f
CW20 nb vssa 3f
CW21 en vssa 2f
CW22 enb vssa 2f
.ends ocl_ota
