An ideal receiver leaving a false state, for the false_state measurement's end-to-end test
* The false_state bench's data (benches/false_state_pattern.sp) through a 100 kohm load and a
* behavioural slicer: rxd follows the data with no distortion from $valid_from on (low before;
* 12.1 us lies inside a low cell, so the gate adds no edge; 1 s: never). In the subcircuit
* xrx, op - on ramps from -0.85 V at t = 0 to 0 at 10 us (so |op - on| < 0.3 V from
* 10 us x (1 - 0.3/0.85) = 6.4706 us on) and vg from 0.554 to 0.757 V; the constant vectors are
* those that benches/false_state.sp writes ($case, $data: the case and whether data is on).
.include $root/benches/false_state_pattern.sp
.subckt ideal_loop nd
Bop op 0 V = 1.0 - 0.425*max(0, 1 - time/10e-6)
Bon on 0 V = 1.0 + 0.425*max(0, 1 - time/10e-6)
Bvg vg 0 V = 0.554 + 0.203*min(1, time/10e-6)
Rop op 0 1k
Ron on 0 1k
Rvg vg 0 1k
Rnd nd 0 1k
.ends ideal_loop
Xrx nd ideal_loop
Xpd a 0 rx_photocurrent
Rl a 0 100k
Brxd rxd 0 V = time > $valid_from ? (v(a) > 0 ? 1.8 : 0) : 0
Rr rxd 0 1k
.control
set num_threads=1
tran 1n 30u 0 1n
let op_dop_mv = 0 * time - 850
let op_vg = 0 * time + 0.554
let fs_case = 0 * time + $case
let fs_data_on = 0 * time + $data
let fs_vg_ic = 0 * time + 0.554
write $outfile v(rxd) v(xrx.op) v(xrx.on) v(xrx.vg) op_dop_mv op_vg fs_case fs_data_on fs_vg_ic
.endc
.end
