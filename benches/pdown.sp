boltrx pdown: power-down supply current with the photocurrent off, clk toggling
* Measures: idd_ua = I(vdda) + I(vddd) + I(ibias), averaged over the last microsecond of a
*   transient (not an .op: a failed operating point would leave latches unsettled).
* Netlist: spice/boltrx.sp, every leaf block as its schematic; the sequencer through d_cosim
*   behind the kit clock gate (kit transistors), so the clock tree's switching is counted as
*   the macro would draw it, while clk keeps toggling at 10 MHz and en stays low.
* Loads: benches/receiver_env.inc.
.include spice/core.sp
.include spice/boltrx.sp
.include benches/seq_drive.inc
.include benches/receiver_env.inc

Xrx vdda 0 vddd 0 pd_in pd_ret ibias pwr fast trim2 trim1 trim0 rxd boltrx
Xseq en clk pwr fast vddd 0 seq_drive
Ven en 0 0
Vclk clk 0 pulse(0 {vddd} 25n 0.5n 0.5n 49.5n 100n)

.save i(vsa) i(vsd) i(vib)
.tran 1n 3u
.control
set num_threads=1
run
meas tran ia avg i(vsa) from=2u to=3u
meas tran id avg i(vsd) from=2u to=3u
meas tran ib avg i(vib) from=2u to=3u
let idd = (-ia - id + ib)*1e6
echo "idd_ua = $&idd"
.endc
.end
