* The core's small-signal fixture, shared by tia_ac (also the core configuration's core_ac),
* tia_noise (which measure it) and rx
* (which sizes its seeded noise current from its .noise at the run's corner): the core with
* the photodiode model and 10 uA of background, its bias and loads as in the receiver.
*   tp, tn  the core's outputs, loaded by the fda (its outputs by 60 fF each, the estimate of
*           the comparator's and the ota's inputs);
*   inside: supplies and pd_ret through 1 ohm; the photodiode 0.57 pF + 100 Mohm and its
*           current source IPH (10 uA, AC 1 A; from outside the fixture it is i.xNAME.iph);
*           ibp 10 uA through an nfet mirror, i0 2 uA through a pfet mirror; vg from a diode
*           of the sink's two devices (kit devices, sized as spice/sink.sp: the sink is drawn
*           inside the core, so in the core's own configuration it is no cell) at 12 uA
*           (10 uA background + I0) through 1 Mohm onto 10 pF (a
*           stand-in for ocl_ota's C_int: the diode sets the level, the 16 kHz low-pass keeps
*           the diode's noise, which the receiver doesn't have, off the sink's gate); trim
*           code 4*code2 + 2*code1 + code0, 3 (011) unless the instance says otherwise,
*           receiving. VR (pd_ret) and VVG (in vg's line) carry no AC unless a deck alters
*           them (the model's core run: @v.xNAME.vr[acmag], @v.xNAME.vvg[acmag]).
.subckt core_fixture tp tn code2=0 code1=1 code0=1
VA va 0 {vdd}
RA va vdda 1
VS vs 0 0
RS vs vssa 1
VD vd 0 {vddd}
RD vd vddd 1
VR vr 0 dc {vdd} ac 0
RR vr pd_ret 1
CPD pd_in pd_ret 0.57p
RPD pd_in pd_ret 100meg
IPH pd_ret pd_in dc 10u ac 1
IB1 vdda nb 10u
XMB1 nb nb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 ibp nb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
IB2 pb vssa 2u
XMB3 pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 i0 pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IB3 vdda ndg 12u
XVG1 ndg ndg nsg vssa sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
XVG2 nsg vssa vssa sky130_fd_pr__res_high_po w=1.41 l=48
RVG ndg vgf 1meg
CVG vgf vssa 10p
VVG vgf vg dc 0 ac 0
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
.ends core_fixture
