boltrx offset: residual input-referred offset while receiving data, one mismatch sample
* Measures: offset_na, the comparator's trip level against the centre of the data it receives,
*   referred to the input, by python3 -m boltrx.measure offset from the raw file this deck writes:
*   x = v(on) - v(op) at the cells' middles fitted to A s + b (A the data's half swing at the
*   comparator, b the loop's residual there), the trip level V_t half the sum of the means of x
*   at rxd's rising and at its falling edges, and the offset (V_t - b) x 0.15 uA / A, over the
*   window from 12 us to one UI before the end (92 cells, 46 of them high, so that the data's
*   disparity does not move b; about 35 edges of each direction).
* Why with data: without data the noise flips the decision and the offset loop's
*   decision-directed restoration makes op - on wander over about +-0.3 V (make false-state's
*   runs without data), and the loop's 0.68-0.87 MHz corner servoes any slow test signal, so a
*   threshold can be read only while data is received.
* Stimulus: 10 uA background and rx's data (0.3 uA peak-to-peak biphase-mark, seed 1, the same
*   cells) with 50 ns linear edges (benches/offset_pattern.sp) in place of rx's 2 ns: x then
*   crosses the trip level on a straight ramp (about 7 mV/ns) that lasts beyond the
*   comparator's delay (about 10 ns), so the delay shifts x at the rising and at the falling
*   edges by equal and opposite amounts and cancels in V_t, as the hysteresis does. With 2 ns
*   edges x bends toward its level within that delay: a 10 mV source in series with the
*   comparator's input (design runs at seed 1, tt) moved V_t by 4.0 and 4.3 mV (the two signs);
*   with 50 ns edges by 11.4 and 9.9 mV.
* No seeded noise: the figure is a DC property, and noise would only scatter the edges.
* Mismatch: the kit's mismatch models are on (mc_mm_switch = 1); signoff draws one fixed seed a
*   run, and the offset row takes the worst of 30.
* Sequence: pwr rises at 0.2 us and fast falls at 9.2 us (benches/seq_levels.inc: bench sources
*   through kit buffers; the sequencer's logic plays no part in an offset); the data runs from
*   t = 0. The window starts 2.8 us after the switch to slow mode: in 5 us windows from 12 to
*   32 us (a 35 us design run, seed 1, tt) V_t stays within -0.66 to -0.90 mV and b moves
*   between -0.9 and +1.9 mV with the pattern's content, with no trend (3.6 mV from 10 to 15 us);
*   the 10 us window from 22 us gives -2.31 nA against this window's -1.16 nA.
* Time step: at most 2 ns; at 1 ns V_t moved by 0.36 mV and the offset by 0.35 nA (seed 1, tt).
*   The raw file starts at 11 us.
* Netlist and loads: spice/boltrx.sp, every leaf block as its schematic; benches/receiver_env.inc.
.param mc_mm_switch=1
.include spice/core.sp
.include spice/boltrx.sp
.include benches/offset_pattern.sp
.include benches/receiver_env.inc

Xrx vdda 0 vddd 0 pd_in pd_ret ibias pwr fast trim2 trim1 trim0 rxd boltrx
.include benches/seq_levels.inc
Xph pd_in pd_ret rx_photocurrent

.save v(rxd) v(xrx.op) v(xrx.on)
.tran 1n 22.2u 11u 2n
.control
set num_threads=1
run
write offset.raw v(rxd) v(xrx.op) v(xrx.on)
.endc
.end
