boltrx step_recovery: the receiver's recovery of its data after steps of the background light
* Measures: recover_us, the worst over the steps of the time from the end of a step's ramp to
*   the first cell boundary after which every cell up to the next step is decoded right and
*   every pulse there is within 15 % of UI (rx's rules, as its wake_us counts from en), by
*   python3 -m boltrx.measure recovery from the raw file this deck writes; a log line a step.
*   A step not recovered before the next one (or the run's end) prints that interval, a lower
*   bound: each interval is 9 us from a ramp's end, longer than the row's 5 us, so the bound
*   fails the row.
* Netlist: as benches/rx.sp places it: spice/boltrx.sp with every leaf block as its schematic
*   (wire loads estimated), the core as extracted, the sequencer (rtl/seq.sv) through d_cosim
*   with the kit clock gate and buffers (seq_drive).
* Stimulus: en rises at 1 us (kit inverters); clk 10 MHz; 0.3 uA peak-to-peak biphase-mark data
*   (benches/step_recovery_pattern.sp: rx's pattern, seed 1, with no background and 84 us long,
*   from python3 -m boltrx.pattern --out benches/step_recovery_pattern.sp --background 0
*   --length 84e-6) on a background of its own, Ibg through the ammeter Vbg (the raw file
*   holds it). The background is 10 uA until the wake-up limit (en + 20 us) and 1 us past
*   it, then steps every T_gap = 10 us (twice the row's 5 us), each a 1 us linear ramp:
*   10 -> 0.15 (dark: the data's low level is no photocurrent at all) -> 10 -> 15 -> 5 -> 15
*   -> 10 uA, so steps of 5 to 10 uA up and down, into and out of the dark. The run ends one
*   T_gap after the last step. Plus rx's seeded noise current (trrandom), sized by
*   boltrx.corner_noise at this corner; its shot-noise part is the 10 uA background's
*   throughout.
* Loads: see benches/receiver_env.inc (supplies through 1 ohm, ibias from a pfet mirror, rxd
*   into a kit inverter and 100 fF).
.include spice/core.sp
.include spice/boltrx.sp
.include benches/seq_drive.inc
.include benches/step_recovery_pattern.sp
.include benches/receiver_env.inc

Xrx vdda 0 vddd 0 pd_in pd_ret ibias pwr fast trim2 trim1 trim0 rxd boltrx
Xseq en clk pwr fast vddd 0 seq_drive
Ven en 0 pwl(0 0 1u 0 1.0005u {vddd})
Vclk clk 0 pulse(0 {vddd} 25n 0.5n 0.5n 49.5n 100n)
Xph pd_in pd_ret rx_photocurrent

* Background: first step at ts, one every tg, each ramp tr long; levels in A.
.param ts=22u tg=10u tr=1u
.param b0=10u b1=0.15u b2=10u b3=15u b4=5u b5=15u b6=10u
Ibg pd_ret bgn pwl(0 {b0} {ts} {b0} {ts+tr} {b1} {ts+tg} {b1} {ts+tg+tr} {b2}
+ {ts+2*tg} {b2} {ts+2*tg+tr} {b3} {ts+3*tg} {b3} {ts+3*tg+tr} {b4}
+ {ts+4*tg} {b4} {ts+4*tg+tr} {b5} {ts+5*tg} {b5} {ts+5*tg+tr} {b6})
Vbg bgn pd_in 0

* Noise current as in benches/rx.sp (its comment gives the sizing): white over the chain's band,
* density in_circ^2/10 MHz (the circuit's input noise at this corner, from boltrx.corner_noise)
* plus the 10 uA background's shot noise 2*q*I, a Gaussian held for dt_n = 10 ns.
.param in_circ=5.3n ibg=10u dt_n=10n
.param s_n={in_circ*in_circ/10e6 + 2*1.602e-19*ibg}
.param sig_n={sqrt(s_n/(2*dt_n))}
Inz pd_ret pd_in dc 0 trrandom(2 {dt_n} 0 {sig_n} 0)

.tran 1n 82u 0 10n
.control
set num_threads=1
shell PYTHONPATH=$ROOT python3 -m boltrx.corner_noise run.sp $ROOT nz.sp
source nz.sp
setcirc 2
alterparam in_circ = $in_nz
reset
save v(rxd) v(en) i(vbg)
run
write step_recovery.raw v(rxd) v(en) i(vbg)
.endc
.end
