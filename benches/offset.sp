boltrx offset: residual input-referred offset after the loop settles, one mismatch sample
* Measures: offset_na, the distance of the comparator's trip centre from the centre of a
*   200 kHz triangle test current added at pd_in, by python3 -m boltrx.measure offset from the
*   raw file this deck writes.
* Mismatch: the kit's mismatch models are on (mc_mm_switch = 1); signoff draws one fixed seed a
*   run, and the offset row takes the worst of 30.
* Sequence: pwr rises at 0.2 us and fast falls at 9.2 us, as the sequencer gives them (here
*   from bench sources through kit buffers: the sequencer's logic plays no part in an offset,
*   and its clock would only cost time); the loop settles on 10 uA of background with no data;
*   at 28 us the triangle starts at its peak (so its running integral, which the slow loop
*   follows a little, has no mean) and runs three periods of +-250 nA: it reaches the trips
*   of an offset up to about 230 nA, and keeps op - on inside the slew window (+-0.3 V) for
*   any offset under 50 nA. The loop's part at 200 kHz and the chain's delay shift the up and
*   down trips equally and opposite, and cancel in the centre; trips are read from 30.5 us.
* Netlist and loads: spice/boltrx.sp, every leaf block as its schematic; benches/receiver_env.inc.
.param mc_mm_switch=1
.include spice/core.sp
.include spice/boltrx.sp
.include benches/receiver_env.inc

Xrx vdda 0 vddd 0 pd_in pd_ret ibias pwr fast trim2 trim1 trim0 rxd boltrx
.include benches/seq_levels.inc
Ibg pd_ret pd_in dc 10u
* Test current through the ammeter Vtst, so the raw file holds it exactly.
Itst pd_ret tst pwl(0 0 28u 0 28.001u 250n 30.5u -250n 33u 250n 35.5u -250n 38u 250n 40.5u -250n 43u 250n)
Vtst tst pd_in 0

.save v(rxd) i(vtst)
.tran 1n 43u 0 10n
.control
set num_threads=1
run
write offset.raw v(rxd) i(vtst)
.endc
.end
