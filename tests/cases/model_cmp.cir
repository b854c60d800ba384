The Verilog-A model's comparator: hysteresis and delay against its parameters
* Two instances, each with its own 0.57 pF photodiode, the loop held still (gm_ota 1 fS:
* the operating point still has op = on at 10 uA) and the chain's poles far out (10 GHz), so
* that x = V(on) - V(op) = r_t * a_fda * (I - 10 uA) = 1e6 * (I - 10 uA) at the comparator.
* A: a slow triangle, x from 0 to -0.1 V (5 us), to +0.1 V (15 us), to -0.1 V (25 us). At the
* operating point the latch sits at its middle (x = 0); the first fall settles it low.
* B: x from 0 to -0.15 V at 1 us, then to +0.15 V and back in 10 ns linear edges centred on
* 2 us and 3 us.
Vd vddd 0 1.8
Vr pd_ret 0 1.8
Ca pa pd_ret 0.57p
Cb pb pd_ret 0.57p
Ia pd_ret pa pwl(0 10u 5u 9.9u 15u 10.1u 25u 9.9u)
Ib pd_ret pb pwl(0 10u 1u 10u 1.001u 9.85u 1.995u 9.85u 2.005u 10.15u 2.995u 10.15u 3.005u 9.85u 4u 9.85u)
Na pa pd_ret tpa tna opa ona vga rxa vddd 0 rxm
Nb pb pd_ret tpb tnb opb onb vgb rxb vddd 0 rxm
Cla rxa 0 100f
Clb rxb 0 100f
.model rxm boltrx_rx r_t=100k a_fda=10 f0=10g q=0.5 fp_fda=10g gm_ota=1e-15 hyst=30m tau_l=0.5n tau_d=$tau_d
.control
pre_osdi $osdi
set num_threads=1
tran 0.1n 25u 0 0.1n
let xa = v(ona) - v(opa)
let xb = v(onb) - v(opb)
write $outfile xa v(rxa) xb v(rxb)
.endc
.end
