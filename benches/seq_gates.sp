seq_gates: the routed sequencer as kit transistors, power-up sequence and power-down levels
* Netlist: benches/seq_gates.inc (kit inverters, kit clock gate, then spice/seq.sp: rtl/seq.sv
*   as routed by the stock flow, in the kit's standard cells with the routed wires' capacitance).
* Stimulus: clk 10 MHz (1 ns edges) from t = 0; en low (power-down) to 0.52 us, high to
*   10.52 us, low again to the end; both from sources into seq_gates' kit inverters. pwr drives
*   50 fF and fast 20 fF (the gates and wires of the analog blocks that take them).
* Figures (clk's rising edges cross vddd/2 at 25.5 ns + k * 100 ns):
*   pwr_clocks   clk rising edges after en rises, up to and including the one that raises pwr
*                (2: the two-flop synchroniser)
*   fast_clocks  clk rising edges after pwr rises, up to and including the one that drops fast
*                (N_FAST = 90)
*   pwr_pdown    highest v(pwr) / vddd while en is low (the first 0.5 us, and from 0.1 us after
*                en falls to the end, clk toggling): 0 in power-down
*   fast_pdown   lowest v(fast) / vddd over the same windows: 1 in power-down

Vdd vddd0 0 {vddd}
Rdd vddd0 vddd 1
Ven en 0 pwl(0 0 0.52u 0 0.521u {vddd} 10.52u {vddd} 10.521u 0)
Vclk clk 0 pulse(0 {vddd} 25n 1n 1n 49n 100n)

.include benches/seq_gates.inc
XSEQ en clk pwr fast vddd 0 seq_gates
Cpwr pwr 0 50f
Cfast fast 0 20f

.save v(en) v(pwr) v(fast)

.control
set num_threads=1
tran 1n 11.2u
let vdd_l = vecmax(v(en))
let vh = vdd_l/2
let tper = 100n
let tclk0 = 25.5n
meas tran t_en when v(en)=$&vh rise=1
meas tran t_pwr when v(pwr)=$&vh rise=1
meas tran t_fast when v(fast)=$&vh fall=1
meas tran t_off when v(en)=$&vh fall=1
let t_on = t_off + 0.1u
meas tran pwr_hi1 max v(pwr) from=0 to=0.5u
meas tran fast_lo1 min v(fast) from=0 to=0.5u
meas tran pwr_hi2 max v(pwr) from=$&t_on to=11.2u
meas tran fast_lo2 min v(fast) from=$&t_on to=11.2u
let pwr_clocks = floor((t_pwr - tclk0)/tper) - floor((t_en - tclk0)/tper)
let fast_clocks = floor((t_fast - tclk0)/tper) - floor((t_pwr - tclk0)/tper)
let pwr_pdown = (pwr_hi1 + pwr_hi2 + abs(pwr_hi1 - pwr_hi2))/2/vdd_l
let fast_pdown = (fast_lo1 + fast_lo2 - abs(fast_lo1 - fast_lo2))/2/vdd_l
print pwr_clocks fast_clocks pwr_pdown fast_pdown
.endc
.end
