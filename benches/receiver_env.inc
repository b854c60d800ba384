* Bench environment shared by the whole-receiver decks (rx, offset, pdown, ocl_loop, trim):
* included at the top level of a deck, beside an instance of boltrx on the nodes named here.
* - supplies vdda and vddd through 1 ohm from their own sources (sup_a, sup_d); vssa = vssd = 0;
* - a sine ripple on vdda's source sup_a for the recorded ripple runs (make ripple): rip_vpp
*   peak-to-peak in V at rip_f in Hz, from t = 0 at phase 0. rip_vpp = 0, the default, is no
*   ripple: the source then holds vdd exactly, as a plain DC source. vddd, ibias's supply and
*   pd_ret stay quiet unless rip_ret = 1, which puts the same ripple (amplitude, frequency and
*   phase) on pd_ret's source too, as in a product where pd_ret is held at vdda off-macro.
*   rip_ret = 1 takes pd_ret's source from the 1 MHz disturbance below (the trim procedure's,
*   which goes on pd_ret alone), so ret_va must then be 0; rip_ret = 0, the default, leaves it;
* - the 10 uA ibias reference from a pfet mirror on its own supply (sup_b), through the
*   ammeter Vib, so the macro's ibias current can be counted with its supplies;
* - the photodiode return pd_ret (cathode) held at vdda off-macro, through 1 ohm; a deck may
*   add a 1 MHz disturbance on it (ret_va: amplitude at ret_td; ret_theta < 0 makes it grow),
*   or, with rip_ret = 1, vdda's ripple (above);
* - the photodiode model: 0.57 pF and 100 Mohm between pd_in and pd_ret (its current source is
*   the deck's own); the ammeter Vpdc in series with the 0.57 pF gives the current that a
*   disturbance on pd_ret drives through the photodiode (the trim search's single-ended
*   reference);
* - the trim code through 1 kohm from the vddd level, code = 4*tcode2 + 2*tcode1 + tcode0
*   (default 3, the trim search's best code at the typical corner on the drawn core: the
*   photodiode's 0.57 pF against the dummy array with its wiring); the recorded runs (make recorded) may
*   change it while receiving: at trim_at the code becomes trim_to (1 ns edges). trim_to < 0,
*   the default, is no change: the step's corners then lie at 1 s, past any run. The AC trim
*   search sets the code through tcode2..tcode0 (alterparam, then reset);
* - rxd loaded by a kit standard-cell input and 100 fF.
.param tcode2=0 tcode1=1 tcode0=1
.param trim_at=0 trim_to=-1
.param trim_t0={trim_to<0?1:trim_at}
.param trim_b2={trim_to<0?tcode2:floor(trim_to/4)}
.param trim_b1={trim_to<0?tcode1:floor(trim_to/2)-2*floor(trim_to/4)}
.param trim_b0={trim_to<0?tcode0:trim_to-2*floor(trim_to/2)}
.param ret_va=0 ret_td=0 ret_theta=0
.param rip_vpp=0 rip_f=1e6 rip_ret=0
* pd_ret's sine: vdda's ripple with rip_ret = 1, else the 1 MHz disturbance
.param ret_a={rip_ret>0?rip_vpp/2:ret_va} ret_f={rip_ret>0?rip_f:1e6}
.param ret_d={rip_ret>0?0:ret_td} ret_th={rip_ret>0?0:ret_theta}
Vsa sup_a 0 dc {vdd} sin({vdd} {rip_vpp/2} {rip_f})
Rsa sup_a vdda 1
Vsd sup_d 0 {vddd}
Rsd sup_d vddd 1
Vsb sup_b 0 {vdd}
Vret sup_r 0 dc {vdd} ac 0 sin({vdd} {ret_a} {ret_f} {ret_d} {ret_th})
Rret sup_r pd_ret 1
* ibias mirror: pfet_01v8_lvt 1:1, W/L = 4/4 (long, for output resistance; V_SD,sat ~ 0.15 V).
Iref nb 0 10u
XMb1 nb nb sup_b sup_b sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMb2 mo nb sup_b sup_b sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Vib mo ibias 0
* Photodiode model (its current source is in each deck).
Cpd pd_in pdc 0.57p
Vpdc pdc pd_ret 0
Rpd pd_in pd_ret 100Meg
* Trim code.
Vt2 t2s 0 dc {vddd*tcode2} pwl(0 {vddd*tcode2} {trim_t0} {vddd*tcode2} {trim_t0+1n} {vddd*trim_b2})
Vt1 t1s 0 dc {vddd*tcode1} pwl(0 {vddd*tcode1} {trim_t0} {vddd*tcode1} {trim_t0+1n} {vddd*trim_b1})
Vt0 t0s 0 dc {vddd*tcode0} pwl(0 {vddd*tcode0} {trim_t0} {vddd*tcode0} {trim_t0+1n} {vddd*trim_b0})
Rt2 t2s trim2 1k
Rt1 t1s trim1 1k
Rt0 t0s trim0 1k
* rxd load: one kit inverter input and 100 fF of wire.
XLd rxd 0 0 vddd vddd nld sky130_fd_sc_hd__inv_1
Cld rxd 0 100f
Cnl nld 0 2f
