boltrx rx stand-in: benches/rx.sp's noise sizing and control block around a small circuit
* For tests/test_rx_noise.py, which puts rx.sp's noise lines (its `.param in_circ` line to its
* Inz line) at the line `* <noise>` and its control block (.control to .endc) at `* <control>`,
* replaces $ROOT as signoff does, and runs it with ngspice in a folder holding an empty
* cells.spice, beside a root whose benches/core_fixture.inc is tests/cases/noise_fixture.inc.
* The lines above `.include cells.spice` stand for signoff's header, which the noise deck copies.
* The circuit: the nodes and sources that rx.sp's save and write lines name, as resistors and
* sources; the photodiode's 0.57 pF and 100 kohm between pd_in and pd_ret. A 3 us transient.
.param vdd=1.8
.param vddd=1.8
.include cells.spice
.param bg_extra=0
Vsa sup_a 0 {vdd}
Rsa sup_a vdda 1
Vsd sup_d 0 {vddd}
Rsd sup_d vddd 1
Vsb sup_b 0 {vdd}
Vib sup_b ibias 0
Rib ibias 0 180k
Vret pd_ret 0 {vdd}
Cpd pd_in pd_ret 0.57p
Rpd pd_in pd_ret 100k
Ven en 0 pwl(0 0 1u 0 1.0005u {vddd})
Xrx vdda vddd pd_in rxd pwr fast rxstub
.subckt rxstub vdda vddd pd_in rxd pwr fast
* vg, op and on at fixed levels from vdda; rxd follows pd_in's swing; pwr and fast from vddd
Rg1 vdda vg 1meg
Rg2 vg 0 700k
Ro1 vdda op 1meg
Ro2 op 0 1meg
Rn1 vdda on 1meg
Rn2 on 0 1meg
Erxd rxd 0 pd_in 0 1
Rrxd rxd 0 1meg
Rpw vddd pwr 1k
Rpw0 pwr 0 1meg
Rfa fast 0 1k
.ends rxstub
* <noise>
.tran 1n 3u 0 10n
* <control>
.end
