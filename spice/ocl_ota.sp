* ocl_ota: offset-cancellation integrator of the loop: a balanced active-RC integrator of
* on - op, less the decided data (decision-directed restoration), with the window detector's
* slew path steering into its summing node.
*
* inp, inn  in   the fda's on and op (CM about 1.0 V: 1.01 / 0.99 / 1.04 V at tt / ss / ff, fda_ac).
* vg        out  the sink's gate: rises while on > op (more light); 0.46..0.92 V receiving; vdda
*                while parked. Driven by a one-stage amplifier whose output is referred to vssa.
* fast      in   1 (vddd level) = fast mode (acquisition, the wake), 0 = slow (receiving).
* decn      in   the comparator's decision at the vdda level, low while on > op (rxd high).
* ib        in   10 uA sourced by the bias block into the nfet diode MNB (0.6-0.9 V).
* pwr       in   1 = on; 0 = every branch off, vg parked at vdda, no node floating.
*
* Integrator: X, the amplifier's - input, takes op through R_s (and R_x in fast mode), with
* C_int from X to vg; P, its + input, takes the fda outputs' midpoint through the twins R_a, R_b
* (and R_xa, R_xb) with C_P = C_int to vssa. The amplifier holds X = P, so
*   vg = (on - op - V_dd d)/(2 s R C_int),   R = R_s (slow), R_s || R_x (fast)
* and the fda outputs' common mode does not reach vg. d = +1 while the comparator decides on > op,
* -1 otherwise, high-passed at 53 kHz, in slow mode only; V_dd, the restoration's level, 0.8 to
* 1.3 of the data's half swing at op - on over the corners (below).
*
* Why decision-directed. The loop's corner must be high for lamp flicker: a sine of 2 % of 10 uA
* at 100 kHz leaves a residual of about I_mod f/f_c at op - on, under 50 nA only for f_c above
* about 400 kHz. A linear loop that fast droops the data's longest runs (3 UI in the preambles)
* by 1 - exp(-2 pi f_c 326 ns), over 70 % at 1 MHz. So the integrator takes the error less most
* of the decided data.
* A behavioural study of the loop (first-order loop, the chain as two poles, the comparator's
* hysteresis and delay, the seeded noise; a design run outside the benches, not kept) gave pwd
* 4-7 % of UI with flicker of 10 % at 10 kHz, 5 % at 40 kHz and 2 % at 100 kHz for f_c from 0.6
* to 1.5 MHz and a level from 0.4 to 0.8 of the swing; the linear loop met them only between 0.5
* and 0.7 MHz and lost cells at 1 MHz. On transistors (rx at tt) the level matters more than the
* study says: with P on on alone (the previous cut) a level of 0.95 of its measure gave pwd 8.2 %
* against 4.3 % at 0.63, and a DC-steered 0.43 gave 7.5 % (doc/failures.md); with P on the
* midpoint C_D was chosen by rx at tt (below): pwd 4.12 / 5.25 / 6.91 % at tt / ss / ff (rx).
*
* Figures (ota_dc at tt / ss / ff): Gm = 1/(2R) 825 / 772 / 902 nS slow, 1095 / 1025 / 1196 nS
* fast (ratio 1.33), C_int 10.3 / 11.6 / 9.1 pF, V_dd 171 / 157 / 185 mV (dd_mv), the
* amplifier's systematic offset 0.23 / 0.28 / 0.22 mV. The loop's corner f_HP = K Gm /
* (2 pi C_int), K = gm_sink R_T A_fda (about 57): 776 / 678 / 874 kHz slow and 1060 / 918 /
* 1209 kHz fast, phase margin 65.0 / 66.8 / 63.2 deg slow and 54.5 / 56.8 / 52.0 deg fast
* (ocl_loop). In the dark gm_sink halves, and so does the corner.
*
* Offset budget (sigma at pd_in; 1 mV of op - on is 0.84 nA at pd_in, R_T A_fda about
* 1.19 V/uA). Pair and mirrors by hand from the kit's mismatch coefficients (sigma(V_T) =
* 5.46 mV um / sqrt(W L mult) for nfet_01v8_lvt, 10.9 for pfet_01v8_lvt); the total from the
* receiver's offset bench:
*   pair MA1/MA2 (120 um^2 each): 0.70 mV the pair                                      0.6 nA
*   pfet mirrors MLD1/MPO and MLD2/MPM (4/4, 2 x 4/4): 3.3 mV each, through gm_p/(B gm1)   1.1 nA
*   nfet mirror MNM/MNO (2 x 2/8): 1.9 mV, the same way                                  0.4 nA
*   systematic (ota_dc): 0.23 / 0.28 / 0.22 mV                                         <= 0.3 nA
*   the comparator's offset (not cancelled: the loop senses the fda output)             2.1 nA
*   root sum of squares                                                                ~ 2.5 nA
*
* Noise: the amplifier's noise reaches vg at unity gain from the integrator's zero (13 kHz) up to
* the amplifier's loop (about 5 MHz, set by C_L), and pd_in through gm_sink: 24.5 / 19.5 /
* 29.0 nV/rtHz at 1 MHz, 4.3 / 3.4 / 5.3 nA rms at pd_in over 10 kHz-10 MHz through gm_sink =
* 56 uS (ota_dc, an estimate). With the loop closed on transistors (tia_noise) the receiver's
* input noise is 6.79 / 5.57 / 8.14 nA rms.
*
* Supply current beside the 10 uA of ib: 33.0 / 32.6 / 33.5 uA (ota_dc): tail 10, output branches
* 20, window detector about 3. Power-down: 1.6 nA at tt, 0.23 uA at ff/85 C (ota_dc), vg at vdda.
* Slew currents into C_int (ota_dc, at +-0.6 V of op - on, the linear path's 0.5 uA included): up
* 0.99 / 0.95 / 1.03 uA, down 3.40 / 3.37 / 3.34 uA; vg falls at 0.37 / 0.32 / 0.41 V/us from
* 0.9 to 0.7 V on the wake.
*
* Wake: en, pwr delayed by 2.1 / 2.6 / 1.6 us (the RC below; ota_dc), parks vg at vdda while P is
* precharged to the fda outputs' common mode; when it rises the amplifier takes vg from vdda to
* about P in one step and the down slew path takes it the rest of the way.
*
* Mismatch: an array of m units also carries mult = m, the kit's own scaling of the V_T draw, so
* that one instance varies as the mean of its m units does.
.subckt ocl_ota inp inn vg fast decn ib pwr vdda vssa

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


* --- the + input P: the balanced twin of X, on the outputs' midpoint ---
* R_a from inp (on) and R_b from inn (op) to P, each 2 R_s, and C_P from P to vssa (= C_int):
* P is the fda outputs' midpoint low-passed by the time constant (R_a || R_b) C_P = R_s C_int
* that X integrates op with; the amplifier holds X = P, and
*   vg = P (1 + 1/(s R C_int)) - op/(s R C_int) = (on - op)/(2 s R C_int),
*   P = (on + op)/2 / (1 + s R C_int)
* exactly when (R_a || R_b) C_P = R C_int: the integrator takes on - op alone (any weights of on
* and op that sum to one leave the common mode out; R_a = R_b halves the integrator's gain, so
* R_s is half of what it would be with P on on), and the fda outputs' common mode does not reach
* vg. At DC no current flows in R_s, R_a, R_b: X = op and P = (on + op)/2, so op - on = 2 V_os,
* twice the amplifier's offset.
* Why the midpoint and not on alone (the previous cut: R_sp from on): P must not follow the data,
* and with P on on it followed on's large-signal swings too, with its 12 us time constant. After
* the fda's outputs had sat at their limits (on at 0.58 V while op - on read +0.85 V), P held
* that swing for about 12 us, and the integrator took P - op in place of (on - op)/2: vg
* overshot out of the window and came back on the weak up path. From the false state forced
* (op - on at the negative limit, vg 0.554 V) data was valid only after 20.9 us at ss
* (false_state, start = 1). The midpoint moves with the regulated common mode alone.
* R_a, R_b: 2 units each; R_xa, R_xb: 6 units each, each with an SPDT as X's R_x (fast -> its
* output, slow -> P). C_P: 5 x 32x32 um MIM as C_int (its bottom plate on vssa).
XRP1 inp p1 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRP2 p1 p vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRQ1 inn q1p vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRQ2 q1p p vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXP1 pf t1 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXP2 t1 t2 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXP3 t2 t3 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXP4 t3 t4 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXP5 t4 t5 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXP6 t5 p vssa sky130_fd_pr__res_high_po w=0.35 l=600
XMPFN pf fast inp vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMPFP pf fastb inp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMPSN pf fastb p vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPSP pf fast p vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRXQ1 qf u1 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXQ2 u1 u2 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXQ3 u2 u3 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXQ4 u3 u4 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXQ5 u4 u5 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRXQ6 u5 p vssa sky130_fd_pr__res_high_po w=0.35 l=600
XMQFN qf fast inn vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMQFP qf fastb inn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMQSN qf fastb p vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMQSP qf fast p vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCP p vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=5
* Precharge: P starts at vdda (op and on sit there in power-down) and would follow on only
* with R C_int (about 6 us). So while the block's own enable en is low, two 40 kohm resistors
* (res_high_po 0.35 x 39 um) through lvt transmission gates tie P to op and on: P follows their
* common mode down with 20 kohm x 10 pF = 0.2 us, and the enable delay (2 us) lets it land
* before the amplifier starts. The gates are lvt (W/L = 8/0.5): regular-Vt halves at L = 0.5
* both stay off at a 1.0 V level at ss/-40 C/1.62 V.
XRMF1 inp mf1 vssa sky130_fd_pr__res_high_po w=0.35 l=39
XRMF2 inn mf2 vssa sky130_fd_pr__res_high_po w=0.35 l=39
XMF1N mf1 enb p vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMF1P mf1 en p vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMF2N mf2 enb p vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMF2P mf2 en p vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* --- summing node X: R_s = 1 unit from inn (op), R_x = 3 units from xf ---
* Unit: res_high_po 0.35 x 600 um, about 0.6 Mohm; identical units so that R_s/R_x, and so
* Gm_fast/Gm_slow = 1 + R_s/R_x = 1.33, hold over corners (1.5 left the fast mode 47.4 deg of
* phase margin at ff, ocl_loop). Gm = 1/(2 R) for on - op (P on the
* midpoint): slow 1/(2 R_s) (1/1.2 Mohm), fast 1/(2 (R_s || R_x)). The SPDT at R_x's far end: fast
* -> xf on op (MXFN/MXFP, lvt as P's precharge gates); slow -> xf on X itself (MXSN/MXSP: they
* carry no current, R_x then has no voltage across it). An off MXFN/MXFP has op - X across it,
* about zero.
XRS1 inn x vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRX1 xf r1 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRX2 r1 r2 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRX3 r2 x vssa sky130_fd_pr__res_high_po w=0.35 l=600
XMXFN xf fast inn vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMXFP xf fastb inn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMXSN xf fastb x vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMXSP xf fast x vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* --- amplifier: one stage, a current-mirror OTA whose output is referred to vssa ---
* vg is the amplifier's high-impedance output node, held to vssa by C_L and the sink's gate, with
* C_int to X. Its pull-up is a pfet copy of a diode that sits at vdda (its V_SG does not follow
* ripple on vdda), its pull-down an nfet copy on vssa: supply ripple reaches vg only through
* junction and overlap capacitances. (The two-stage Miller amplifier before this one had a pfet
* second stage that the Miller capacitor made a diode to vdda above the amplifier's pole: vg
* followed vdda by 0.15 at 1 MHz and 0.8 at 10 MHz.)
* Tail 10 uA (20 units, as the ib diode). Pair nfet_01v8_lvt 60/2 (six 10/2 units, mult): weak
* inversion at 5 uA a side (gm1 about 118 uS), 120 um^2 a device for a low V_T mismatch. + input
* P on MA1 (drain a1), - input X on MA2 (drain a2).
XMT st nb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=20 mult=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMA1 a1 p st vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=2 m=6 mult=6 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMA2 a2 x st vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=2 m=6 mult=6 as=2.9 ad=2.9 ps=20.58 pd=20.58
* Diode loads pfet_01v8_lvt 4/4 (5 uA, strong inversion): their mismatch and noise and those of
* the copies reach the input divided by gm1/gm_p (about 3); W/L = 1 keeps gm_p low for noise
* (8/2 and the nfet mirror at 4/4 gave 4.5 nA of the ota's at pd_in, tia_noise's per-device split
* at tt, a design run; with these and C_L at 6 pF the noise row's figure fell from 7.1 to 6.6 nA
* at tt and 7.9 nA at ff).
XMLD1 a1 a1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMLD2 a2 a2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Copies at B = 2 (10 uA): a1's sources into vg; a2's feeds the nfet mirror MNM/MNO that sinks
* from vg. X up -> a2's current up -> vg down: inverting from X, as the integrator needs.
* Output current +-10 uA: the slew path's few uA through C_int and C_L's charge with room.
* MNM/MNO nfet_01v8 2/8: low gm for noise, and V_GS about 0.8 V.
XMPO vg a1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=2 mult=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPM nm a2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=2 mult=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNM nm nm vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNO vg nm vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Off (en low): a1 and a2 to vdda, nm and the tail's gate line (nb) to vssa.
XMPO1 a1 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPDA a2 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMNMC nm enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* C_L: vg to vssa, 3 x 32x32 um MIM (about 6 pF): the amplifier's dominant pole inside the
* integrator (its loop through C_int closes near gm1 B / (2 pi (C_L + C_gg)), about 5 MHz), so
* that the amplifier's noise reaches the sink's gate over a few MHz only, and a second hold of vg
* on vssa. It costs the outer loop about 4 deg of phase margin against 4 pF.
XCL vg vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=3

* --- C_int and vg's park ---
* C_int = 5 x 32x32 um MIM, about 10 pF, X (top plate) to vg (bottom plate, on the driven node).
* MPVG holds vg at vdda while en is low (the sink fully on holds pd_in low), W/L = 1/0.5.
XCI x vg sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=5
XMPVG vg en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* --- decision-directed restoration: the decision coupled in through high-passed dividers ---
* The decision dec (high while the comparator decides on > op) and its complement dp each
* drive a capacitive divider C_D / (C_D + C_M), whose tap reaches the integrator through R_D:
* dec's into X, dp's into P. For the data, which toggles far faster than the dividers' time
* constant R_D (C_D + C_M), each tap is the decision's swing times k = C_D / (C_D + C_M), less its
* mean, and the current R_D takes from it into X (or P) acts as a step of op (or of P) of
* k vdda R_s / R_D; the pair gives
*   vg = ((on - op)/2 - d k vdda R_s / R_D) / (s R C_int),   d = +1 (on > op) or -1,
* so the level, as an equivalent of op - on, is V_dd = 2 k vdda R_s / R_D = k vdda (R_D = 2 R_s;
* k about 0.09): ota_dc's dd_mv 171 / 157 / 185 mV at tt / ss / ff against the data's half swing
* A at op - on of 175 / 196 / 142 mV (rx, the median of each level over its steady window).
* High-passed, not steered DC: a decision that stays put (no data, or a signal too weak to cross
* the comparator's hysteresis) injects nothing after a few time constants, so the loop never
* rests away from op - on = V_os and cannot hold a weak signal beyond the comparator's reach;
* a DC-steered current (the first cut of this block) rested the loop at op - on = +-R_s I_dd
* without data and left signals weaker than about R_s I_dd plus the half hysteresis stuck.
* The dividers' time constant 1.2 Mohm x 2.5 pF = 3.0 us (53 kHz): a 3-UI run (326 ns) loses
* 10 % of its share, a subframe's running disparity (64 UI, 7 us) decays.
* The level is k vdda: k a MIM ratio, R_s / R_D a res_high_po ratio, so it does not follow the
* data's swing A = 0.15 uA R_T A_fda (R_T the TIA's R_F, A_fda the fda's gain), which moves
* with the poly's sheet and the fda's gain: V_dd / A is 0.97 / 0.80 / 1.31 at tt / ss / ff
* (the figures above). It also moves with vdda
* (+-10 %). What the spread costs is read in the pwd at each corner (rx, flicker).
* C_D 10.5 x 10.5 um MIM (its bottom plate on the driven node), C_M 33.5 x 33.5 um (bottom plate
* on vssa); R_D 2 units, twice R_s, against the integrator's (on - op)/2. With P on the midpoint
* (below) C_D of 8.5 / 9.5 / 10.5 / 11.5 um gave pwd 7.66 / 5.42 / 4.18 / 4.83 % (rx at tt). dp's and dec's supply ripple reaches X through k R_s / R_D
* (0.08 V/V, high-passed): well under the supply-rejection row.
* The drives: dec = nor(decn, fast) and dp = nor(not decn, fast). In slow mode they are the
* decision and its complement; in fast mode (and in power-down, where fast = 1) both sit low.
* So the restoration is off while the loop acquires, and when it starts, the drives' mean steps
* from 0 to vdda/2 on both sides alike: a common-mode step, which the balanced twins keep off vg.
* (With the decision alone, a held decision steps to a toggling one when data starts, on the two
* sides in opposite directions: a differential step of the level that the dividers take 3 us
* to forget. It held op - on about 0.1 V off centre from 6 to 10 us after enable, with pulses
* distorted up to 84 % of UI and valid data only at 9.55 us; rx at tt.)
XMDRP decr decn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMDRN decr decn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMDXP1 dxs decn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMDXP2 dec fast dxs vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMDXN1 dec decn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMDXN2 dec fast vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMDPP1 dps decr vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMDPP2 dp fast dps vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMDPN1 dp decr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMDPN2 dp fast vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XCDX mx dec sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 m=1
XCMX mx vssa sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5 m=1
XRDX1 mx mx1 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRDX2 mx1 x vssa sky130_fd_pr__res_high_po w=0.35 l=600
XCDP mp dp sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 m=1
XCMP mp vssa sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5 m=1
XRDP1 mp mp1 vssa sky130_fd_pr__res_high_po w=0.35 l=600
XRDP2 mp1 p vssa sky130_fd_pr__res_high_po w=0.35 l=600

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
* The cost, in the previous block's slow loop (35 kHz): the dark step's up-path return stopped
* near the window's edge too, and the step into the dark did not settle in 25 us at ss_hot. With
* the loop's corner now near 0.7 MHz the linear path takes over at the window's edge at once:
* ocl_step settles in 8.3 / 6.3 us (light / dark) at tt, 9.5 / 5.9 us at ss and 7.7 / 6.3 us at ff
* (slow-hot: doc/crossings.md); the dark step's time is mostly the restoration's 3 us divider
* forgetting a decision held while the background stepped, with no data to toggle it.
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
* pfet_01v8 diode MPSD, copied 1:1 into X: about 3 uA (vg falls at 0.38 V/us on C_int's 10 pF:
* the wake from vdda). Regular-Vt pfets, L = 1 um: an off one leaks pA. The diode's idle leakage (tens of pA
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
* nfet_01v8 limiter: about 0.5 uA (vg rises at about 0.1 V/us with the linear path's part).
* Weak on purpose: a limit cycle of the slew path needs both directions to overshoot the window,
* and this one cannot (a strong up path, x40 through 14 units, does not settle in ocl_step's
* 25 us at tt: the planted fault ota_strong_up_slew). The loop's linear path, 0.25 uA at the
* window's edge on R_s, carries the rest: light steps recover in 2.2 / 2.2 / 2.4 us at tt / ss /
* ff with data (step_recovery; slow-hot: doc/crossings.md).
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
CW30 qf vssa 1f
CW10 a1 vssa 5f
CW23 a2 vssa 5f
CW24 nm vssa 3f
CW25 dec vssa 2f
CW26 dp vssa 2f
CW29 decr vssa 1f
CW27 mx vssa 2f
CW28 mp vssa 2f
CW11 x1 vssa 3f
CW12 x2 vssa 3f
CW13 sl1 vssa 2f
CW14 sl2 vssa 2f
CW15 yd vssa 3f
CW16 c1 vssa 3f
CW17 c2 vssa 3f
CW18 st vssa 3f
CW20 nb vssa 3f
CW21 en vssa 2f
CW22 enb vssa 2f
.ends ocl_ota
