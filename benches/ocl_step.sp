boltrx ocl_step: the offset loop's settling after steps of the background photocurrent
* Measures: the time from a step until op - on stays within 30 mV (30 nA at the input) of its
*   final value (its mean over the last 2 us of the interval: the residual offset has its own
*   row), by python3 -m boltrx.measure step from the raw file this deck writes: settle_us, the worst of
*   the steps into light (10 -> 15 and 0 -> 10 uA), and settle_dark_us, the step into the dark
*   (15 -> 0 uA), where the sink's gm is lowest and the loop slowest (design review R9). A step
*   that has not settled before the next one (a hunting slew path never does) prints its
*   interval as a lower bound; the intervals (25 us) are kept longer than the row's limit
*   (20 us) so that such a bound always fails it.
* Sequence: pwr rises at 0.2 us and fast falls at 9.2 us (bench sources through kit buffers,
*   as the sequencer gives them); the loop wakes on 10 uA of background; then the background
*   steps 10 -> 15 uA at 20 us, 15 -> 0 uA (dark) at 45 us and 0 -> 10 uA at 70 us, each in
*   10 ns, in slow mode; each interval (25 us) is longer than the row's 20 us. No data: the case is the slew path's large-signal behaviour, which
*   the small-signal phase margins of ocl_loop do not show.
* Netlist and loads: spice/boltrx.sp, every leaf block as its schematic; receiver_env.inc.
.include spice/core.sp
.include spice/boltrx.sp
.include benches/receiver_env.inc

Xrx vdda 0 vddd 0 pd_in pd_ret ibias pwr fast trim2 trim1 trim0 rxd boltrx
.include benches/seq_levels.inc
* Background through the ammeter Vbg, so the raw file holds it.
Ibg pd_ret bgn pwl(0 10u 20u 10u 20.01u 15u 45u 15u 45.01u 0 70u 0 70.01u 10u)
Vbg bgn pd_in 0

.save v(xrx.op) v(xrx.on) i(vbg)
.tran 2n 95u 0 20n
.control
set num_threads=1
run
write step.raw v(xrx.op) v(xrx.on) i(vbg)
.endc
.end
