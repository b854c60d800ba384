cmp_tran: hysteresis, propagation delays and delay skew of the comparator
* Netlist: spice/comparator.sp (schematic), two instances on separate vdda supplies:
*   XA: data-like input, +-0.15 V differential about a 1.0 V CM, biphase-mark pulse widths of
*       1, 2 and 3 UI (108.6, 217.2, 325.8 ns), 10 ns linear edges (te); delays from the input's
*       zero crossing to out at vddd/2.
*   XB: slow triangle, +-60 mV differential in 20 us each way; trip points read at the pins.
* Inputs are driven through 7 kohm a side (the fda's output resistance). Load on each out: a
* kit sky130_fd_sc_hd__inv_1 input (powered from the bench's vddd source, so that its own
* leakage is not counted as the comparator's) and 100 fF; on each decn (the decision for the
* ota): 10 fF of wire. ib: 10 uA from a bench pfet_01v8_lvt mirror;
* supplies through 1 ohm; pwr from vddd through 1 kohm.
* Prints hyst_mv (full width), off_mv (centre of the trip points), tpd_rise_ns, tpd_fall_ns
* (means over three edges each), skew_ns (magnitude of their difference), idd_ua (XB, static,
* vdda + vddd), and in power-down idd_pd_na (XB, vdda + vddd) and out_pd_v.
.option num_threads=1
* input common mode (the fda output CM, 0.95-1.11 V over the corners and their crossings, fda_ac); --at cmin=... moves it
.param cmin=1.0
* input edge, 0 to 100% (linear); --at te=... moves it
.param te=10n

Vsa vsa 0 {vdd}
RsupA vsa vddaa 1
RsupB vsa vddab 1
Vsd vsd 0 {vddd}
RsupDA vsd vddda 1
RsupDB vsd vdddb 1
Vssa vssa 0 0
Vssd vssd 0 0
Vben vben 0 {vdd}
Vpwr vpwrs 0 {vddd}
Rpwr vpwrs pwr 1k
VmA vddaa vddaa_m 0
VmB vddab vddab_m 0
VmdB vdddb vdddb_m 0

* ib: 10 uA references through kit pfet mirrors
Iref pbias 0 10u
XMR1 pbias pbias vben vben sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMR2 iba pbias vben vben sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMR3 ibb pbias vben vben sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* XA: data. vda is the differential input; crossings at 100, 208.6, 317.2, 534.4, 860.2, 968.8 ns
Vda vda 0 pwl(0 -0.15 {100n-te/2} -0.15 {100n+te/2} 0.15 {208.6n-te/2} 0.15 {208.6n+te/2} -0.15
+ {317.2n-te/2} -0.15 {317.2n+te/2} 0.15 {534.4n-te/2} 0.15 {534.4n+te/2} -0.15
+ {860.2n-te/2} -0.15 {860.2n+te/2} 0.15 {968.8n-te/2} 0.15 {968.8n+te/2} -0.15 1.2u -0.15)
Eap ap_s 0 vda 0 0.5
Ean an_s 0 vda 0 -0.5
Vcma ap ap_s {cmin}
Vcmb an an_s {cmin}
Rap ap ainp 7k
Ran an ainn 7k
XA ainp ainn aout adec iba pwr vddaa_m vssa vddda vssd comparator
CDA adec vssa 10f
XLA aout vssd vssd vsd vsd aload sky130_fd_sc_hd__inv_1
CLA aout vssd 100f

* XB: triangle
Vdb vdb 0 pwl(0 -0.06 20u 0.06 40u -0.06)
Ebp bp_s 0 vdb 0 0.5
Ebn bn_s 0 vdb 0 -0.5
Vcmc bp bp_s {cmin}
Vcmd bn bn_s {cmin}
Rbp bp binp 7k
Rbn bn binn 7k
XB binp binn bout bdec ibb pwr vddab_m vssa vdddb_m vssd comparator
CDB bdec vssa 10f
XLB bout vssd vssd vsd vsd bload sky130_fd_sc_hd__inv_1
CLB bout vssd 100f

.control
set num_threads=1
save vsd vda aout ainp ainn binp binn bout i(VmB) i(VmdB)
tran 0.05n 1.2u
meas tran vdig find v(vsd) at=10n
let half = vdig/2
meas tran r1 when aout=half rise=1
meas tran f1 when aout=half fall=1
meas tran r2 when aout=half rise=2
meas tran f2 when aout=half fall=2
meas tran r3 when aout=half rise=3
meas tran f3 when aout=half fall=3
let tpd_rise_ns = ((r1-100n) + (r2-317.2n) + (r3-860.2n))/3*1e9
let tpd_fall_ns = ((f1-208.6n) + (f2-534.4n) + (f3-968.8n))/3*1e9
let skew_ns = abs(tpd_rise_ns - tpd_fall_ns)
print tpd_rise_ns tpd_fall_ns skew_ns
tran 5n 40u 0 5n
meas tran vdig2 find v(vsd) at=10n
let half = vdig2/2
let vdin = v(binp)-v(binn)
meas tran tup when bout=half rise=1
meas tran tdn when bout=half fall=1
meas tran vup find vdin at=tup
meas tran vdn find vdin at=tdn
meas tran iddq avg i(VmB) from=1u to=3u
meas tran idddq avg i(VmdB) from=1u to=3u
let hyst_mv = (vup - vdn)*1e3
let off_mv = (vup + vdn)/2*1e3
let idd_ua = (iddq + idddq)*1e6
print hyst_mv off_mv idd_ua
* power-down: pwr = 0 and the bias current off (the bias block opens it)
alter vpwr dc = 0
alter iref dc = 0
tran 1n 3u
meas tran ipda avg i(VmB) from=2u to=3u
meas tran ipdd avg i(VmdB) from=2u to=3u
meas tran out_pd_v find v(bout) at=3u
let idd_pd_na = abs(ipda + ipdd)*1e9
print idd_pd_na
.endc
.end
