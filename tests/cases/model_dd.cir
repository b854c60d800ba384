The Verilog-A model's restoration: vg of an open loop while the decision steps
* The model with its loop held open (gm_sink 1 nS, so 1 V on vg moves on - op by 1 mV) and
* the chain's poles far out (10 GHz), so x = V(on) - V(op) = r_t * a_fda * I = 1e6 * I. No
* photocurrent at DC (the operating point: x = 0, the latch at its middle, d = 0, vg = vt_sink
* = 0; the latch leaves its middle on its own at once); then x = +0.1 V from 1 us (d -> +1) and
* -0.1 V from 6 us (d -> -1) to 20 us.
* vg integrates e = x - v_dd * HP(d) at gm_ota / c_int = 1e5 / s, less tz_ota times that, with
* the ota's pole pair far out. The test writes the .model line ($card) and reads the decision
* from rxd (the driver's tanh(k_drv z)).
Vd vddd 0 1.8
Vr pd_ret 0 1.8
Cpd pd_in pd_ret 0.57p
Iph pd_ret pd_in pwl(0 0 1u 0 1.001u 0.1u 6u 0.1u 6.001u -0.1u)
N1 pd_in pd_ret tp tn op on vg rxd vddd 0 rxm
Cl rxd 0 100f
$card
.control
pre_osdi $osdi
set num_threads=1
tran 1n 20u 0 5n
let x = v(on) - v(op)
write $outfile x v(vg) v(rxd)
.endc
.end
