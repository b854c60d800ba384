seq_drive smoke test: power-up sequence of the sequencer through d_cosim
* Netlist: benches/seq_drive.inc (kit inverters, kit clock gate, rtl/seq.sv via d_cosim,
* kit buffers); needs build/seq_cosim.so (`make cosim`).
* Stimulus: clk 10 MHz (1 ns edges) from t = 0, en rises at 1 us; both from sources into
* the kit inverters of seq_drive. pwr and fast each drive 20 fF (a few gate loads).
* Figures: pwr_rise_us (pwr crosses vddd/2 rising, after en crosses vddd/2) and fast_fall_us
* (fast crosses vddd/2 falling, after en). Expected: about 2 clocks, and 2 + N_FAST = 92
* clocks, give or take the phase of en against clk and the clock gate's latch.

Vdd vddd0 0 {vddd}
Rdd vddd0 vddd 1
Ven en 0 pulse(0 {vddd} 1u 1n 1n 1 2)
Vclk clk 0 pulse(0 {vddd} 25n 1n 1n 49n 100n)

.include seq_drive.inc
XSEQ en clk pwr fast vddd 0 seq_drive
Cpwr pwr 0 20f
Cfast fast 0 20f

.save v(en) v(pwr) v(fast)

.control
set num_threads=1
tran 1n 11u
let vh = vecmax(v(en))/2
meas tran t_en when v(en)=$&vh rise=1
meas tran t_pwr when v(pwr)=$&vh rise=1
meas tran t_fast when v(fast)=$&vh fall=1
let pwr_rise_us = (t_pwr - t_en)*1e6
let fast_fall_us = (t_fast - t_en)*1e6
print pwr_rise_us fast_fall_us
.endc
.end
