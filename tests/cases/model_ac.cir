The Verilog-A model's AC with its parameters set, against its own equations
* The model (compiled from model/boltrx_rx.va) with a 0.57 pF photodiode, its .model line
* ($card) written by the test from its parameters; (op - on) / I = H / (1 + T), H the chain
* (-r_t * a_fda over the TIA's second order and the fda's pole) and T the loop gain.
Vd vddd 0 1.8
Vr pd_ret 0 1.8
Cpd pd_in pd_ret 0.57p
Rpd pd_in pd_ret 100meg
Iac pd_ret pd_in dc 10u ac 1
N1 pd_in pd_ret tp tn op on vg rxd vddd 0 rxm
Cl rxd 0 100f
$card
.control
pre_osdi $osdi
set num_threads=1
ac dec 50 100k 1g
write $outfile v(op) v(on) v(tp) v(tn)
.endc
.end
