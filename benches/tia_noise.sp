tia_noise: input-referred noise of the core, 10 kHz to 10 MHz
* Measures: in_rms_na, the input-referred noise of v(tp,tn) with the pd_in current source
* as input, integrated over 10 kHz-10 MHz (nA rms). The photocurrent's shot noise is
* excluded (the source is ideal); the photodiode's 100 Mohm is counted.
* Netlist: spice/core.sp on its leaf cells (schematic, estimated wire loads).
* Load: as tia_ac: photodiode 0.57 pF + 100 Mohm + 10 uA background into pd_in; tp and tn
* loaded by the fda (its outputs by 60 fF each); vg from a diode of the sink cell at 12 uA
* behind a low-pass; ibp 10 uA through an nfet mirror, i0 2 uA through a pfet mirror;
* trim code 3; supplies and pd_ret through 1 ohm.
* The integral is taken here from the spectrum (trapezoids over 50 points a decade); the
* check line prints ngspice's own integrated total beside it (they agree within 0.1 % at tt).
* Check: the poly resistors must make noise (kit models that mark them noiseless would
* pass this bench silently low): if R_F of either TIA adds nothing, in_rms_na is not
* printed and the run fails.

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

.control
set num_threads=1
noise v(tp,tn) iph dec 50 10k 10meg 1
setplot noise2
let tot_na = inoise_total * 1e9
setplot noise1
let g2 = (onoise_spectrum / inoise_spectrum)^2
let ni = integ(inoise_spectrum^2)
let nrs = integ(onoise_r.xdut.xts.xrf.rbody^2 / g2)
let nrd = integ(onoise_r.xdut.xtn.xrf.rbody^2 / g2)
let last = length(ni) - 1
let in_rms_na = sqrt(ni[last]) * 1e9
let rfs_na = sqrt(nrs[last]) * 1e9
let rfd_na = sqrt(nrd[last]) * 1e9
echo "check: R_F input-referred, signal TIA $&rfs_na nA rms, dummy TIA $&rfd_na nA rms"
echo "check: ngspice's integrated total inoise_total $&noise2.tot_na nA rms"
if rfs_na > 0.1 and rfd_na > 0.1
  print in_rms_na
else
  echo "error: poly resistors make no noise; no figure"
end
.endc
.end
