* The core's small-signal fixture: the core with the photodiode model and 10 uA of background,
* its bias and loads as in the receiver, in two forms that differ only in what drives vg, the
* sink's gate:
*   core_fixture       vg from a stand-in. tia_ac (also the core configuration's core_ac) and
*                      the model's core run measure the core's AC alone, with vg's line as an
*                      AC input.
*   core_fixture_loop  vg from the offset loop closed on transistors, as in the receiver.
*                      tia_noise measures it, and rx sizes its seeded noise current from its
*                      .noise at the run's corner (boltrx/corner_noise.py).
* Both place core_surround (below) for everything else, and hold at their own level, where a
* deck reaches them as i.xNAME.iph, @v.xNAME.vr and @v.xNAME.vvg:
*   VR   pd_ret's source (vdd, through 1 ohm), no AC unless a deck alters it;
*   IPH  the photocurrent into pd_in: 10 uA, AC 1 A;
*   VVG  0 V in vg's line, between its source and the sink's gate, no AC unless a deck alters
*        it (the model's core run: @v.xNAME.vr[acmag], @v.xNAME.vvg[acmag]).
* Pins of both: tp, tn, the core's outputs, loaded by the fda; trim code 4*code2 + 2*code1 +
* code0, 3 (011) unless the instance says otherwise.

* The stand-in: a diode of the sink's two devices (kit devices, sized as spice/sink.sp: the sink
* is drawn inside the core, so in the core's own configuration it is no cell) at 12 uA (10 uA
* background + I0) through 1 Mohm onto 10 pF (for ocl_ota's C_int): the diode sets the level,
* the 16 kHz low-pass keeps the diode's noise, which the receiver doesn't have, off the sink's
* gate. No loop: the core's response reaches down to DC.
.subckt core_fixture tp tn code2=0 code1=1 code0=1
VR vr 0 dc {vdd} ac 0
IPH pd_ret pd_in dc 10u ac 1
IB3 vdda ndg 12u
XVG1 ndg ndg nsg vssa sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
XVG2 nsg vssa vssa sky130_fd_pr__res_high_po w=1.41 l=48
RVG ndg vgf 1meg
CVG vgf vssa 10p
VVG vgf vg dc 0 ac 0
XS tp tn op on vg pd_in pd_ret vr vdda vssa vddd core_surround code2={code2} code1={code1}
+ code0={code0}
.ends core_fixture

* The loop, as spice/boltrx.sp wires it: core -> fda -> ocl_ota -> vg -> the sink. ocl_ota takes
* inp = on, inn = op, in slow mode (fast = 0: the receiver's state once awake), pwr = 1; its ib
* 10 uA from a pfet_01v8_lvt mirror of the bias block's output kind (W/L = 2/4, 5 units, diode
* and output alike); vg's 15 fF of wire as spice/boltrx.sp estimates it. The operating point is
* the settled loop: C_int is open at DC, so the amplifier holds op - on at the ota's offset and
* vg where the sink takes the background and I0 (tia_noise prints both: vg 0.757 V, op - on
* 0.15 mV at tt). The ota's noise then reaches pd_in through the sink as in the receiver, and a
* source at pd_in is high-passed by the loop as the data is (tp - tn 3 dB down at 29.5 kHz at
* tt: an AC run of this fixture, not a bench; ocl_loop's unity-gain frequency in the receiver
* is 35.7 kHz). The 60 fF on op and on stay: with the ota placed, its inputs are counted twice
* there (a margin on the fda's band).
.subckt core_fixture_loop tp tn code2=0 code1=1 code0=1
VR vr 0 dc {vdd} ac 0
IPH pd_ret pd_in dc 10u ac 1
IB4 pbo vssa 10u
XMB7 pbo pbo vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=5 mult=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB8 ibo pbo vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=5 mult=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XOTA on op vgo vssa vddd ibo vddd vdda vssa ocl_ota
CWVG vgo vssa 15f
VVG vgo vg dc 0 ac 0
XS tp tn op on vg pd_in pd_ret vr vdda vssa vddd core_surround code2={code2} code1={code1}
+ code0={code0}
.ends core_fixture_loop

* The surroundings, shared by both forms:
*   supplies vdda, vddd and vssa from their own sources through 1 ohm, pd_ret from vr through
*   1 ohm; the photodiode 0.57 pF + 100 Mohm between pd_in and pd_ret (its current source is
*   the form's own);
*   ibp 10 uA through an nfet mirror, i0 2 uA through a pfet mirror; the trim code; receiving;
*   the fda on tp, tn (10 uA through a pfet mirror), its outputs op, on loaded by 60 fF each,
*   the estimate of the comparator's and the ota's inputs.
.subckt core_surround tp tn op on vg pd_in pd_ret vr vdda vssa vddd code2=0 code1=1 code0=1
VA va 0 {vdd}
RA va vdda 1
VS vs 0 0
RS vs vssa 1
VD vd 0 {vddd}
RD vd vddd 1
RR vr pd_ret 1
CPD pd_in pd_ret 0.57p
RPD pd_in pd_ret 100meg
IB1 vdda nb 10u
XMB1 nb nb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 ibp nb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
IB2 pb vssa 2u
XMB3 pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 i0 pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VT2 t2 vssa {vddd*code2}
VT1 t1 vssa {vddd*code1}
VT0 t0 vssa {vddd*code0}
XDUT pd_in pd_ret tp tn vg t2 t1 t0 ibp i0 vddd vdda vssa core
RVSSD vssd vssa 1
IB5 pf vssa 10u
XMB5 pf pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB6 ibf pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFDA tp tn op on ibf vddd vdda vssa fda
CLOP op vssa 60f
CLON on vssa 60f
.ends core_surround
