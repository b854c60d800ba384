ocl_ota DC transfer, slew current, slew rate and power-down park
* Netlist: spice/ocl_ota.sp (schematic, wire loads estimated), three instances:
*  XS slow mode and XF fast mode, vg held at 0.8 V by a source, inputs at 1.0 V CM, each
*     through 100 kohm; a DC sweep of inp - inn gives the current into vg.
*     Gm is the slope at 0. The slew path is the same in both modes, so the linear path
*     alone is (I_fast - I_slow)/2 (the two extra output units); lin_range_v is where its
*     incremental Gm has fallen 10% (the nearer side).
*  XT free vg (C_int only), inp - inn = -0.6 V: power-down for 5 us (vg_pdown_v, and the
*     block's supply current in power-down), then pwr = 1: vg slews down from vdda.
* Bias currents: 10 uA each from a bench pfet_01v8_lvt mirror (the bias block's kind of
* output); XT's reference is off in power-down, as the bias block's is.
* Figures: gm_slow_ns, gm_fast_ns, lin_range_v, islew_ua (the smaller magnitude at +-0.6 V),
* islew_up_ua, islew_dn_ua, ios_na and vos_mv (slow mode: current into vg at zero input,
* and the input that nulls it), dvg_dt_v_per_us (1.4 V to 1.0 V), vg_slew_us (pwr up to
* vg = 0.8 V), vg_pdown_v, iq_slow_ua and iq_fast_ua (the block's supply current without
* the 10 uA of ib, which the bias block supplies), ipd_na (power-down supply current).

* supplies through 1 ohm; one per instance, to read each block's current
Vdds vs 0 {vdd}
Rdds vs vdds 1
Vddf vf 0 {vdd}
Rddf vf vddf 1
Vddt vt 0 {vdd}
Rddt vt vddt 1
Vddb vb 0 {vdd}
Rddb vb vddb 1

* bias: 10 uA references mirrored by kit pfets (W/L = 4/4)
Irs prs 0 10u
XMRS prs prs vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMOS ibs prs vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMOF ibf prs vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Irt prt 0 pwl(0 0 5u 0 5.1u 10u)
XMRT prt prt vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMOT ibt prt vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Rprt prt vddb 10meg

* controls (vddd level)
Vpon pon 0 {vdd}
Vfon fon 0 {vdd}
Vfoff foff 0 0
Vpt pwrt 0 pwl(0 0 5u 0 5.01u {vdd})

* inputs: CM 1.0 V, difference vd, each side through 100 kohm
Vcm cm 0 1.0
Vd dd 0 0
Bp inps 0 v = v(cm) + v(dd)/2
Bn inns 0 v = v(cm) - v(dd)/2
Rps inps inp 100k
Rns inns inn 100k
Vdt ddt 0 -0.6
Bpt inpts 0 v = v(cm) + v(ddt)/2
Bnt innts 0 v = v(cm) - v(ddt)/2
Rpt inpts inpt 100k
Rnt innts innt 100k

* vg held at 0.8 V (the sink's gate at about 10 uA) for the DC sweeps
Vvgs vgs 0 0.8
Vvgf vgf 0 0.8

XS inp inn vgs foff ibs pon vdds 0 ocl_ota
XF inp inn vgf fon ibf pon vddf 0 ocl_ota
XT inpt innt vgt fon ibt pwrt vddt 0 ocl_ota

.save v(vgt) i(vvgs) i(vvgf) i(vdds) i(vddf) i(vddt)

.control
set num_threads=1
dc vd -0.8 0.8 0.005
* current into vg (ngspice's source current flows from vg into the held source)
let is = i(vvgs)
let ifa = i(vvgf)
let gs = deriv(is)
let gf = deriv(ifa)
let glin = deriv(ifa - is)/2
meas dc gs0 find gs at=0
meas dc gf0 find gf at=0
meas dc gl0 find glin at=0
let gm_slow_ns = gs0*1e9
let gm_fast_ns = gf0*1e9
print gm_slow_ns gm_fast_ns
let glth = 0.9*gl0
meas dc vlin_p when glin=$&glth fall=1
meas dc vlin_n when glin=$&glth rise=1
let lin_range_v = vlin_p
if abs(vlin_n) < vlin_p
  let lin_range_v = abs(vlin_n)
end
print lin_range_v
meas dc iup find is at=0.6
meas dc idn find is at=-0.6
let islew_up_ua = iup*1e6
let islew_dn_ua = -idn*1e6
let islew_ua = islew_up_ua
if islew_dn_ua < islew_up_ua
  let islew_ua = islew_dn_ua
end
print islew_ua islew_up_ua islew_dn_ua
meas dc is0 find is at=0
let ios_na = is0*1e9
let vos_mv = -is0/gs0*1e3
print ios_na vos_mv
meas dc iqs find i(vdds) at=0
meas dc iqf find i(vddf) at=0
let iq_slow_ua = -iqs*1e6
let iq_fast_ua = -iqf*1e6
print iq_slow_ua iq_fast_ua

tran 10n 20u
meas tran vg_pdown_v find v(vgt) at=4.9u
meas tran ipd avg i(vddt) from=3u to=4.9u
let ipd_na = abs(ipd)*1e9
print ipd_na
meas tran t14 when v(vgt)=1.4 fall=1
meas tran t10 when v(vgt)=1.0 fall=1
meas tran t08 when v(vgt)=0.8 fall=1
let dvg_dt_v_per_us = 0.4/(t10 - t14)/1e6
let vg_slew_us = (t08 - 5u)*1e6
print dvg_dt_v_per_us vg_slew_us
.endc
.end
