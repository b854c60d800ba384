* boltrx: the analog top of the optical receiver macro.
* Pins as in the architecture: photodiode anode in (pd_in, the photocurrent enters here) and
* its return (pd_ret, the cathode, held at vdda off-macro; far plates of the dummy array),
* the 10 uA ibias reference, the trim code, and pwr/fast from the sequencer (which joins in
* the benches through d_cosim). rxd is the recovered biphase-mark stream (vddd domain).
* Signal path: core (TIA pair, dummy array, sink and replica) -> fda -> comparator -> rxd;
* offset loop: fda output -> ocl_ota -> vg (sink gate), less the comparator's decision decn
* (decision-directed restoration).
* Polarity: more light -> tp falls -> op - on falls -> the ota raises vg (inp = on) and rxd
* rises (comparator inp = on).
.subckt boltrx vdda vssa vddd vssd pd_in pd_ret ibias pwr fast trim2 trim1 trim0 rxd
Xbias ibias pwr ibp i0 ib_fda ib_cmp ib_ota vdda vssa bias
Xcore pd_in pd_ret tp tn vg trim2 trim1 trim0 ibp i0 pwr vdda vssa core
Xfda  tp tn op on ib_fda pwr vdda vssa fda
Xota  on op vg fast decn ib_ota pwr vdda vssa ocl_ota
Xcmp  on op rxd decn ib_cmp pwr vdda vssa vddd vssd comparator
* Wire loads between the blocks, estimated for a 300 x 200 um macro (dropped once drawn):
* tp, tn, op, on about 100 um of metal each; vg runs from the ota to the sink, 150 um;
* bias lines 200 um each; the decision decn from the comparator to the ota, 100 um.
Cw_tp tp vssa 10f
Cw_tn tn vssa 10f
Cw_op op vssa 10f
Cw_on on vssa 10f
Cw_vg vg vssa 15f
Cw_dec decn vssa 10f
Cw_ibp ibp vssa 20f
Cw_i0 i0 vssa 20f
Cw_ibf ib_fda vssa 20f
Cw_ibc ib_cmp vssa 20f
Cw_ibo ib_ota vssa 20f
.ends boltrx
