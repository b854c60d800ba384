boltrx pdown: power-down supply current with the photocurrent off, clk toggling
* Measures: idd_ua = I(vdda) + I(vddd) + I(ibias), averaged over the last microsecond of a
*   transient (not an .op: a failed operating point would leave latches unsettled).
* Netlist: spice/boltrx.sp, every leaf block as its schematic; the sequencer as kit
*   transistors (benches/seq_gates.inc): the kit clock gate, then the routed sequencer
*   (spice/seq.sp, generated from the stock flow's result: the kit's standard cells with the
*   clock tree, buffers, tie, fill and tap cells and the routed nets' wire capacitance), so
*   its leakage and whatever of its clock tree switches are counted as the macro would draw
*   them, while clk keeps toggling at 10 MHz and en stays low. The sequencer's supply is vddd.
* Loads: benches/receiver_env.inc.
.include spice/core.sp
.include spice/boltrx.sp
.include benches/seq_gates.inc
.include benches/receiver_env.inc

Xrx vdda 0 vddd 0 pd_in pd_ret ibias pwr fast trim2 trim1 trim0 rxd boltrx
Xseq en clk pwr fast vddd 0 seq_gates
Ven en 0 0
Vclk clk 0 pulse(0 {vddd} 25n 0.5n 0.5n 49.5n 100n)

.save i(vsa) i(vsd) i(vib)
* A tighter truncation-error bound cuts the time steps inside clk's 0.5 ns edges to about a
* third, at about the same CPU time: at the default, one run of this circuit (the sequencer on
* a supply of its own) let the clock gate's latch settle in its other state within one edge,
* a numerical flip that passed one clock pulse through the clock gate in power-down.
.option trtol=1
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
