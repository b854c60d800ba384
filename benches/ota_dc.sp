ocl_ota design bench: Gm and C_int, offset and the restoration's level, slew currents, supply current, power-down, noise
* Netlist: spice/ocl_ota.sp (schematic, wire loads estimated), five instances, each on its own
* supply through 1 ohm; inputs at 1.0 V CM, each through 5 kohm (about the fda's output
* resistance) and an ammeter; vg loaded by 0.6 pF (the sink's gate).
*  XS and XD slow mode, XF fast mode, pwr on, the decision decn held low (XS, XF) or toggled
*     at 1 MHz (XD, in the transient). The DC loop is closed in the bench through a 1000 s
*     low-pass of vg: the inputs' difference is vd - (vgl - 0.8 V), vgl = vg low-passed, so at
*     DC vg settles near 0.8 V and in AC, noise and transient runs the block is open.
*     - vos_mv: op - on (= inn - inp) at XS's operating point, the block's systematic offset as
*       the receiver's loop sees it; vos_fast_mv: XF's; amp_vos_mv: XS's X - P, the amplifier's.
*     - dd_mv: the restoration's level as an equivalent op - on, from XD's vg while decn is
*       high for half a period from 12 us, read from 12.1 to 12.4 us (past the amplifier's own
*       response to the edge): dvg/dt C_int / Gm_slow (the data's half swing at op - on is
*       about 175 mV at tt).
*     - AC at 2 kHz, vd = 1 V: what flows in R_s from inn (op) into X flows on through C_int
*       (the amplifier's input takes none; in slow mode R_x carries nothing), so c_int_pf =
*       |v(inn) - v(x)| / R_unit / (w * |vg - X|), R_unit the resistance of one res_high_po
*       unit as R_s is drawn (a lone copy, XRU, read at the operating point); the integrator
*       is vg = (on - op) * Gm / (s C_int), so gm_slow_ns / gm_fast_ns = w * C_int * |vg| /
*       |inp - inn| (Gm for on - op: the midpoint on P halves R_s's share).
*     - noise: vg's output noise (.noise, XS) over 10 kHz-10 MHz; in_ota_na refers it to pd_in
*       through gm_sink = 56 uS (an estimate: in the receiver the loop shapes it below f_HP);
*       en_1m_nv is its density at 1 MHz.
*     - iq_slow_ua, iq_fast_ua: the block's supply current, without the 10 uA of ib.
*  XU slow mode, a DC loop of unit gain (inputs' difference vd - (vg - 0.8 V)): vd steps to
*     +0.6 V for 2 us at 12 us, then to -0.6 V for 2 us at 20 us: islew_up_ua = c_int * dvg/dt
*     from 13 to 14 us, islew_dn_ua from 21 to 21.5 us (the slew current, plus the linear path's
*     0.5 uA at 0.6 V).
*  XT fast mode, vd = -0.6 V, no loop: power-down for 5 us (vg_pdown_v, ipd_na the block's
*     supply current), then pwr = 1: ten_us, the block's own enable delay (its en node), and
*     vg_slew_us, pwr up to vg = 0.8 V; dvg_dt_v_per_us from 0.9 V to 0.7 V (below P: above it
*     the amplifier's own step takes vg from vdda to about P).
* Bias currents: 10 uA each from a bench pfet_01v8_lvt mirror (the bias block's kind of
* output); XT's reference is off in power-down, as the bias block's is.

Vdds vs 0 {vdd}
Rdds vs vdds 1
Vddd2 vdq 0 {vdd}
Rddd2 vdq vddq 1
Vddf vf 0 {vdd}
Rddf vf vddf 1
Vddu vu 0 {vdd}
Rddu vu vddu 1
Vddt vt 0 {vdd}
Rddt vt vddt 1
Vddb vb 0 {vdd}
Rddb vb vddb 1

* bias: 10 uA references mirrored by kit pfets (W/L = 4/4)
Irs prs 0 10u
XMRS prs prs vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMOS ibs prs vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMOQ ibq prs vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMOF ibf prs vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMOU ibu prs vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Irt prt 0 pwl(0 0 5u 0 5.1u 10u)
XMRT prt prt vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMOT ibt prt vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Rprt prt vddb 10meg

* controls (vddd level)
Vpon pon 0 {vdd}
Vfon fon 0 {vdd}
Vfoff foff 0 0
Vdlo dlo 0 0
Vdsq dsq 0 pulse(0 {vdd} 1u 1n 1n 0.499u 1u)
Vpt pwrt 0 pwl(0 0 5u 0 5.01u {vdd})

* inputs: CM 1.0 V; XS, XD, XF: the DC loop through vg low-passed; XU: its steps; XT: -0.6 V
Vcm cm 0 1.0
Vd dd 0 dc 0 ac 1
Rls vgs vgsl 1g
Cls2 vgsl 0 1u
Rlq vgq vgql 1g
Clq2 vgql 0 1u
Rlf vgf vgfl 1g
Clf2 vgfl 0 1u
Bps ps 0 v = v(cm) + (v(dd) - (v(vgsl) - 0.8))/2
Bns ns 0 v = v(cm) - (v(dd) - (v(vgsl) - 0.8))/2
Rps ps psr 5k
Rns ns nsr 5k
Vaps psr inps 0
Vans nsr inns 0
Bpq pq 0 v = v(cm) + (v(dd) - (v(vgql) - 0.8))/2
Bnq nq 0 v = v(cm) - (v(dd) - (v(vgql) - 0.8))/2
Rpq pq inpq 5k
Rnq nq innq 5k
Bpf pf 0 v = v(cm) + (v(dd) - (v(vgfl) - 0.8))/2
Bnf nf 0 v = v(cm) - (v(dd) - (v(vgfl) - 0.8))/2
Rpf pf pfr 5k
Rnf nf nfr 5k
Vapf pfr inpf 0
Vanf nfr innf 0
Vdu ddu 0 pwl(0 0 12u 0 12.01u 0.6 14u 0.6 14.01u 0 20u 0 20.01u -0.6 22u -0.6 22.01u 0)
Bpu pu 0 v = v(cm) + (v(ddu) - (v(vgu) - 0.8))/2
Bnu nu 0 v = v(cm) - (v(ddu) - (v(vgu) - 0.8))/2
Rpu pu inpu 5k
Rnu nu innu 5k
Bpt pt 0 v = v(cm) - 0.3
Bnt nt 0 v = v(cm) + 0.3
Rpt pt inpt 5k
Rnt nt innt 5k

* one res_high_po unit as ocl_ota draws R_s, alone, 1 V across it: R_unit = 1 V / |i(vru)|
Vru ru 0 dc 1 ac 0
XRU ru 0 0 sky130_fd_pr__res_high_po w=0.35 l=600

* the sink's gate on vg
Cls vgs 0 0.6p
Clq vgq 0 0.6p
Clf vgf 0 0.6p
Clu vgu 0 0.6p
Clt vgt 0 0.6p

XS inps inns vgs foff dlo ibs pon vdds 0 ocl_ota
XD inpq innq vgq foff dsq ibq pon vddq 0 ocl_ota
XF inpf innf vgf fon dlo ibf pon vddf 0 ocl_ota
XU inpu innu vgu foff dlo ibu pon vddu 0 ocl_ota
XT inpt innt vgt fon dlo ibt pwrt vddt 0 ocl_ota

.control
set num_threads=1
op
let vos_mv = (v(inns) - v(inps))*1e3
let amp_vos_mv = (v(xs.x) - v(xs.p))*1e3
let vos_fast_mv = (v(innf) - v(inpf))*1e3
let vg_op_v = v(vgs)
let r_unit = 1/abs(i(vru))
set r_unit = "$&r_unit"
let iq_slow_ua = -i(vdds)*1e6
let iq_fast_ua = -i(vddf)*1e6
print vos_mv amp_vos_mv vos_fast_mv vg_op_v iq_slow_ua iq_fast_ua

ac lin 1 2k 2k
let c_int_pf = mag((v(inns) - v(xs.x))/$r_unit/(v(vgs) - v(xs.x)))/(2*pi*2e3)*1e12
let c_int_fast_pf = c_int_pf
let gm_slow_ns = 2*pi*2e3*c_int_pf*1e-12*mag(v(vgs)/(v(inps) - v(inns)))*1e9
let gm_fast_ns = 2*pi*2e3*c_int_fast_pf*1e-12*mag(v(vgf)/(v(inpf) - v(innf)))*1e9
let gm_ratio = gm_fast_ns/gm_slow_ns
print gm_slow_ns gm_fast_ns gm_ratio c_int_pf c_int_fast_pf
let cint = c_int_pf*1e-12
set cint = "$&cint"
let rc_s = c_int_pf*1e-12/(gm_slow_ns*1e-9)
set rc_s = "$&rc_s"

noise v(vgs) vd dec 20 10k 10meg 1
setplot noise2
let vno = onoise_total
let in_ota_na = vno*56e-6*1e9
print in_ota_na
noise v(vgs) vd lin 1 1meg 1meg 1
let en_1m_nv = onoise_spectrum*1e9
print en_1m_nv

tran 10n 24u
meas tran vg_pdown_v find v(vgt) at=4.9u
meas tran ipd avg i(vddt) from=3u to=4.9u
let ipd_na = abs(ipd)*1e9
meas tran ten when v(xt.en)=0.9 rise=1
let ten_us = (ten - 5u)*1e6
meas tran t09 when v(vgt)=0.9 fall=1
meas tran t07 when v(vgt)=0.7 fall=1
meas tran t08 when v(vgt)=0.8 fall=1
let dvg_dt_v_per_us = 0.2/(t07 - t09)/1e6
let vg_slew_us = (t08 - 5u)*1e6
meas tran vu1 find v(vgu) at=13u
meas tran vu2 find v(vgu) at=14u
meas tran vq1 find v(vgq) at=12.1u
meas tran vq2 find v(vgq) at=12.4u
let dd_mv = (vq2 - vq1)/0.3e-6*$rc_s*1e3
meas tran vd1 find v(vgu) at=21u
meas tran vd2 find v(vgu) at=21.5u
let islew_up_ua = (vu2 - vu1)/1e-6*$cint*1e6
let islew_dn_ua = (vd1 - vd2)/0.5e-6*$cint*1e6
print dd_mv ipd_na vg_pdown_v ten_us dvg_dt_v_per_us vg_slew_us islew_up_ua islew_dn_ua
.endc
.end
