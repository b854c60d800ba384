* A small core for boltrx.tia_loop's tests (written for them): two input fingers gated by
* pd_in, a sink whose drain is pd_in, R_F and C_F, a wire capacitance; and a cell after it.
.subckt core pd_in pd_ret tp tn vg trim2 trim1 trim0 ibp i0 pwr vdda vssa
X0 x pd_in vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.35
X1 vssa pd_in x vssa sky130_fd_pr__nfet_01v8 w=6 l=0.35
X2 pd_in vg s vssa sky130_fd_pr__nfet_01v8 w=10 l=2
X3 tp pd_in vssa sky130_fd_pr__res_high_po_0p35 l=25.25
X4 tp pd_in sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5
Cw1 pd_in vssa 2.7e-14
.ends
.subckt fda inp inn outp outn ib pwr vdda vssa
X0 outp inp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
