tia_ac: core transimpedance tp-tn, photodiode model, sink at 10 uA background
* Measures: bw_mhz (-3 dB of v(tp,tn) against its 100 kHz level), rt_kohm (|v(tp,tn)| per
* amp at 100 kHz), peak_db (peaking above the 100 kHz level, 0 if none).
* Netlist: spice/core.sp on its leaf cells (schematic, estimated wire loads).
* Load: photodiode 0.57 pF + 100 Mohm + a current source (10 uA background, AC 1 A) into
* pd_in; tp and tn loaded by the fda (its outputs by 60 fF each, the estimate of the
* comparator's and the ota's inputs); vg from a diode of the
* sink cell at 12 uA behind a low-pass (below); ibp 10 uA through an nfet mirror, i0
* 2 uA through a pfet mirror; trim code 3; supplies and pd_ret through 1 ohm.

.include spice/core.sp

* Supplies through 1 ohm
VA va 0 {vdd}
RA va vdda 1
VS vs 0 0
RS vs vssa 1
VD vd 0 {vddd}
RD vd vddd 1
RR va pd_ret 1

* Photodiode: cathode at pd_ret, anode at pd_in; photocurrent into pd_in
CPD pd_in pd_ret 0.57p
RPD pd_in pd_ret 100meg
IPH pd_ret pd_in dc 10u ac 1

* ibp: 10 uA sunk by a kit nfet mirror fed by a current source
IB1 vdda nb 10u
XMB1 nb nb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 ibp nb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* i0: 2 uA sourced by a kit pfet_01v8_lvt mirror fed by a current source
IB2 pb vssa 2u
XMB3 pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 i0 pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vg: a diode of the sink cell carrying 12 uA (10 uA background + I0), reaching vg
* through 1 Mohm with 10 pF on vg (a stand-in for ocl_ota's C_int): the diode sets the
* level; the low-pass (16 kHz) keeps the diode's noise, which the receiver doesn't have,
* off the sink's gate.
IB3 vdda ndg 12u
XVG ndg ndg vssa sink
RVG ndg vg 1meg
CVG vg vssa 10p

* Trim code 3 (011), receive
XDUT pd_in pd_ret tp tn vg vssd vddd vddd ibp i0 vddd vdda vssa core
RVSSD vssd vssa 1

* Next stage: the fda, on with its 10 uA bias sourced by a kit pfet_01v8_lvt mirror fed by a
* current source, its outputs loaded by the comparator's and the ota's input pairs' estimate
IB5 pf vssa 10u
XMB5 pf pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB6 ibf pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFDA tp tn op on ibf vddd vdda vssa fda
CLOP op vssa 60f
CLON on vssa 60f

.save v(tp) v(tn) v(pd_in)
.control
set num_threads=1
ac dec 50 10k 1g
let z = mag(v(tp) - v(tn))
meas ac z0 find z at=100k
let zn = z / z0
meas ac zmax max zn from=100k to=1g
meas ac f3 when zn=0.70711 fall=1
let rt_kohm = z0 / 1e3
let bw_mhz = f3 / 1e6
let peak_db = 20 * log10(zmax)
print rt_kohm bw_mhz peak_db
write tia_ac.raw v(tp) v(tn)
.endc
.end
