tia_loop: phase margin of the signal TIA's shunt-feedback loop (Tian's probe at the input gate)
* Measures: pm_deg, the phase margin of the loop input gate -> output -> R_F, C_F -> input.
* Netlist: the signal half of spice/core.sp built from its leaf cells: tia with its gate
* port broken from its input by the probe, the sink at its input, and what the core adds
* at pd_in (its power-down switch, off, and the 5 fF wire load estimate).
* Load: photodiode 0.57 pF + 100 Mohm + 10 uA background current into the input; the
* output loaded by the fda; sink gate from a diode of the sink cell
* at 12 uA behind a low-pass; the TIA's half of ibp, 5 uA, sunk by a kit nfet mirror
* (in the core both TIAs' halves share the 10 uA pin); supplies through 1 ohm.
* Probe (Tian): VT in series from the input (return side) to the gate (forward side),
* IT into the input. Run 1 injects voltage, run 2 current; with Tv = -v(in)/v(gin) from
* run 1 and Ti = i_r/i_f from run 2 (i_f through VT to the gate, i_r the rest),
* T = (Ti*Tv - 1)/(Ti + Tv + 2). pm_deg = 180 + phase(T) where |T| falls through 1.

* Supplies through 1 ohm
VA va 0 {vdd}
RA va vdda 1
VS vs 0 0
RS vs vssa 1
VD vd 0 {vddd}
RD vd vddd 1
RR va pd_ret 1

* Photodiode: cathode at pd_ret, anode at the input; photocurrent into the input
CPD in pd_ret 0.57p
RPD in pd_ret 100meg
IPH pd_ret in dc 10u

* The TIA's half of ibp: 5 uA sunk by a kit nfet mirror fed by a current source
IB1 vdda nb 5u
XMB1 nb nb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 ib nb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vg: a diode of the sink cell carrying 12 uA, reaching vg through 1 Mohm with 10 pF on
* vg (a stand-in for ocl_ota's C_int), as in the tia_ac and tia_noise benches
IB3 vdda ndg 12u
XVG ndg ndg vssa sink
RVG ndg vg 1meg
CVG vg vssa 10p

* The signal TIA, receiving; its gate fed through the probe
XT in gin out ib vddd vdda vssa tia
XSK in vg vssa sink
* What the core adds at pd_in: its power-down switch (off) and wire load estimate
XND2 in vssa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
CWI in vssa 5f

* Tian probe
VT gin in dc 0 ac 1
IT 0 in dc 0 ac 0

* Next stage: the fda, on with its 10 uA bias sourced by a kit pfet_01v8_lvt mirror fed by a
* current source, its outputs loaded by the comparator's and the ota's input pairs' estimate
IB5 pf vssa 10u
XMB5 pf pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB6 ibf pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFDA out ref op on ibf vddd vdda vssa fda
CLOP op vssa 60f
CLON on vssa 60f
* The fda's other input held at out's level by a low-pass (1 Mohm, 1 nF: 160 Hz), as the
* dummy TIA's output would be, so that only the signal side's input loads the loop
RREF out ref 1meg
CREF ref vssa 1n

.save v(in) v(gin) i(vt)
.control
set num_threads=1
ac dec 100 10k 10g
alter @vt[acmag]=0
alter @it[acmag]=1
ac dec 100 10k 10g
let tv = -ac1.v(in) / ac1.v(gin)
let ifw = -i(vt)
let ti = (1 - ifw) / ifw
let t = (ti * tv - 1) / (ti + tv + 2)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
meas ac fc when tmag=1 fall=1
meas ac phc find tph when tmag=1 fall=1
meas ac t0 find tmag at=100k
let pm_deg = 180 + phc
print pm_deg
.endc
.end
