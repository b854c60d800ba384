fda_loop: phase margin of the fda's common-mode feedback loops (Tian probe)
* Netlist: spice/fda.sp (schematic). Each stage's CM loop runs from its load's centre tap (cm)
* through its CMFB amplifier (cmi) to its loads. The fda joins cm and cmi; here two copies of
* the amplifier are built from the same subcircuits that fda is made of (fda_bias, fda_s1,
* fda_s2, wired as in fda), each with a Tian probe between cm and cmi of one stage: copy A
* breaks stage 1's loop, copy B stage 2's. The whole fda is instantiated too (XREF): it is the
* netlist the probed copies must match, and its output CM is checked against theirs.
* Load: 100 fF on each output (stand-in for the comparator and OTA inputs). Inputs: 5 kohm from
* a CM made like the TIA output's (nfet_01v8 V_GS + 0.2 V). ib: 10 uA from a bench pfet
* mirror; supplies through 1 ohm.
* Tian: run 1 injects a series voltage (Tv = -v(d)/v(r)), run 2 a shunt current
* (Ti = i_d/i_r); T = (Tv*Ti - 1)/(Tv + Ti + 2). Prints pm_deg, the worse of the two stages.
.option num_threads=1

Vsup vsup 0 {vdd}
Rsup vsup vdda 1
Vssa vssa 0 0
Vben vben 0 {vdd}
Vdd2 vdig 0 {vddd}
Rpwr vdig pwr 1k

* ib for the three amplifiers: 10 uA references through kit pfet mirrors
Iref pbias 0 10u
XMR1 pbias pbias vben vben sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMR2 iba pbias vben vben sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMR3 ibb pbias vben vben sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMR4 ibr pbias vben vben sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Input CM like the TIA output's
Itg vben tg 50u
XMTG tg tg vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XRTG tg tcm vssa sky130_fd_pr__res_high_po w=0.35 l=97
Itcm vben tcm 2u
Ctcm tcm 0 10p
Ecm cmx 0 tcm 0 1

* Copy A: stage 1's CM loop broken
RAp cmx ainp 5k
RAn cmx ainn 5k
XAB iba apb avref pwr vdda vssa fda_bias
XAS1 ainp ainn ao1p ao1n acmd acmr iba apb avref pwr vdda vssa fda_s1
XAS2 ao1p ao1n aoutp aoutn acm2 acm2 iba apb avref pwr vdda vssa fda_s2
* the fda's own wire loads on vref and the first stage's outputs
CAw1 avref vssa 5f
CAw2 ao1p vssa 5f
CAw3 ao1n vssa 5f
CAp aoutp vssa 100f
CAn aoutn vssa 100f
VAd ajn acmd dc 0
VAr ajn acmr dc 0 ac 0
IAi 0 ajn dc 0 ac 0

* Copy B: stage 2's CM loop broken
RBp cmx binp 5k
RBn cmx binn 5k
XBB ibb bpb bvref pwr vdda vssa fda_bias
XBS1 binp binn bo1p bo1n bcm1 bcm1 ibb bpb bvref pwr vdda vssa fda_s1
XBS2 bo1p bo1n boutp boutn bcmd bcmr ibb bpb bvref pwr vdda vssa fda_s2
CBw1 bvref vssa 5f
CBw2 bo1p vssa 5f
CBw3 bo1n vssa 5f
CBp boutp vssa 100f
CBn boutn vssa 100f
VBd bjn bcmd dc 0
VBr bjn bcmr dc 0 ac 0
IBi 0 bjn dc 0 ac 0

* The fda itself, same drive and load
RRp cmx rinp 5k
RRn cmx rinn 5k
XREF rinp rinn routp routn ibr pwr vdda vssa fda
CRp routp vssa 100f
CRn routn vssa 100f

.control
set num_threads=1
save acmd acmr bcmd bcmr i(VAd) i(VAr) i(VBd) i(VBr) aoutp aoutn boutp boutn routp routn
op
let cma = (v(aoutp)+v(aoutn))/2
let cmb = (v(boutp)+v(boutn))/2
let cmr = (v(routp)+v(routn))/2
print cma cmb cmr
* run 1: series voltage
alter @VAr[acmag] = 1
alter @VBr[acmag] = 1
ac dec 40 1k 10G
let tva = -v(acmd)/v(acmr)
let tvb = -v(bcmd)/v(bcmr)
* run 2: shunt current
alter @VAr[acmag] = 0
alter @VBr[acmag] = 0
alter @IAi[acmag] = 1
alter @IBi[acmag] = 1
ac dec 40 1k 10G
let tia = i(VAd)/i(VAr)
let tib = i(VBd)/i(VBr)
let ta = (ac1.tva*tia - 1)/(ac1.tva + tia + 2)
let tb = (ac1.tvb*tib - 1)/(ac1.tvb + tib + 2)
let ta_db = db(ta)
let tb_db = db(tb)
let ta_ph = 180/pi*cph(ta)
let tb_ph = 180/pi*cph(tb)
meas ac t1_dc_db find ta_db at=1k
meas ac t2_dc_db find tb_db at=1k
meas ac f1_unity when ta_db=0 fall=1
meas ac f2_unity when tb_db=0 fall=1
meas ac ph1 find ta_ph at=f1_unity
meas ac ph2 find tb_ph at=f2_unity
meas ac ph1_dc find ta_ph at=1k
meas ac ph2_dc find tb_ph at=1k
* T is positive at DC (negative feedback), so its phase starts at 0 mod 360
let pm1 = 180 + ph1 - 360*floor((ph1_dc + 180)/360)
let pm2 = 180 + ph2 - 360*floor((ph2_dc + 180)/360)
let pm_deg = min(pm1, pm2)
print pm1 pm2
print pm_deg
.endc
.end
