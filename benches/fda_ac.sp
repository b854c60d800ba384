fda_ac: small-signal gain, -3 dB bandwidth, output CM and linear range of the fda
* Netlist: spice/fda.sp (schematic) at the signoff corner.
* Load: 100 fF from each output to vssa, a stand-in for the comparator and OTA inputs until
* those blocks land. Inputs: each driven through 5 kohm (estimate of the TIA's closed-loop
* output impedance) at a CM made like the TIA output's: an nfet_01v8 diode (50 uA, W/L 5/0.5)
* plus 2 uA x 100 kohm, about 0.2 V, as the TIA's pedestal across its R_F.
* ib: 10 uA from a bench pfet_01v8_lvt mirror. Supplies through 1 ohm.
* Prints: gain_db (at 100 kHz), bw_mhz (-3 dB), out_cm_v (DC), lin_out_v (differential output
* where the incremental gain has fallen 10% below its small-signal value), idd_ua,
* vn_in_uv (input-referred noise 10 kHz-10 MHz) and in_na (the same over R_T = 100 kohm),
* gain_cm075_db and gain_cm105_db (gain with the input CM at 0.75 V and 1.05 V), and in
* power-down idd_pd_na (vdda current) and out_pd_v (highest output level).
.option num_threads=1

* Supplies
Vsup vsup 0 {vdd}
Rsup vsup vdda 1
Vssa vssa 0 0
* bench-only parts (ib mirror, input CM) run from their own supply, so idd_ua is the fda's
Vben vben 0 {vdd}
Vdd2 vdig 0 {vddd}
Rpwr vdig pwr 1k

* ib: 10 uA reference through a kit pfet mirror
Iref pbias 0 10u
XMR1 pbias pbias vben vben sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMR2 ib pbias vben vben sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Input CM like the TIA output's: nfet_01v8 V_GS + 0.2 V
Itg vben tg 50u
XMTG tg tg vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XRTG tg tcm vssa sky130_fd_pr__res_high_po w=0.35 l=97
Itcm vben tcm 2u
Ctcm tcm 0 10p
Ecm cmx0 0 tcm 0 1
* CM step for the checks at the ends of the input CM range (0 in the main run)
Vcmo cmx cmx0 dc 0
* differential drive (AC, and the DC sweep source vdif)
Vdif dd 0 dc 0 ac 1
Eap ap cmx dd 0 0.5
Ean an cmx dd 0 -0.5
* source resistors are the TIA's, noiseless here so that .noise gives the fda's own noise
Rsp ap inp 5k noisy=0
Rsn an inn 5k noisy=0

XDUT inp inn outp outn ib pwr vdda vssa fda
* Stand-in load for the comparator and OTA inputs
Clp outp vssa 100f
Cln outn vssa 100f

.control
set num_threads=1
op
let out_cm_v = (v(outp)+v(outn))/2
let cm_in = (v(inp)+v(inn))/2
let idd_ua = -i(Vsup)*1e6
print out_cm_v idd_ua
ac dec 40 1k 2G
let g = db(v(outp)-v(outn))
meas ac gain_db find g at=100k
let g3 = gain_db - 3
meas ac f3 when g=g3 fall=1
let bw_mhz = f3/1e6
print bw_mhz
dc vdif -0.12 0.12 0.001
let vo = v(outp)-v(outn)
let a = deriv(vo)
meas dc a0 find a at=0
let a90 = 0.9*a0
meas dc vneg find vo when a=a90 rise=1
meas dc vpos find vo when a=a90 fall=1
let lin_out_v = min(abs(vneg), abs(vpos))
print lin_out_v
* input-referred noise, 10 kHz - 10 MHz; the TIA's R_T of about 100 kohm turns it into an
* input current (1 nA <-> 0.1 mV)
noise v(outp,outn) vdif dec 20 10k 10meg
setplot noise2
let vn_in_uv = inoise_total*1e6
let in_na = inoise_total/100k*1e9
print vn_in_uv in_na
* gain at the ends of the input CM range
let dlo = 0.75 - op1.cm_in
alter vcmo dc = dlo
ac dec 10 10k 1meg
let gl = db(v(outp)-v(outn))
meas ac gain_cm075_db find gl at=100k
let dhi = 1.05 - op1.cm_in
alter vcmo dc = dhi
ac dec 10 10k 1meg
let gh = db(v(outp)-v(outn))
meas ac gain_cm105_db find gh at=100k
* power-down: pwr = 0 and the bias current off (the bias block opens it); a transient, so
* that nothing is left to a DC solution
alter vcmo dc = 0
alter vdd2 dc = 0
alter iref dc = 0
tran 1n 3u
meas tran ipd avg i(Vsup) from=2u to=3u
meas tran vop_pd find v(outp) at=3u
meas tran von_pd find v(outn) at=3u
let idd_pd_na = abs(ipd)*1e9
let out_pd_v = max(abs(vop_pd), abs(von_pd))
print idd_pd_na out_pd_v
.endc
.end
