The Verilog-A model's AC with its parameters set, against its own equations
* The model (compiled from model/boltrx_rx.va) with a 0.57 pF photodiode; the loop's corner
* lies far below 1 MHz, so above it (op - on) / I = -r_t * a_fda / (2nd order TIA * fda pole).
Vd vddd 0 1.8
Vr pd_ret 0 1.8
Cpd pd_in pd_ret 0.57p
Rpd pd_in pd_ret 100meg
Iac pd_ret pd_in dc 10u ac 1
N1 pd_in pd_ret tp tn op on vg rxd vddd 0 rxm
Cl rxd 0 100f
.model rxm boltrx_rx r_t=100k f0=40meg q=0.6 a_fda=10 fp_fda=70meg gm_sink=56u gm_ota=78n c_int=20p
.control
pre_osdi $osdi
set num_threads=1
ac dec 50 100k 1g
write $outfile v(op) v(on) v(tp) v(tn)
.endc
.end
