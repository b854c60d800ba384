boltrx flicker: whole receiver receiving under a lamp's flicker on the background
* Measures: errors (wrongly decoded cells in the window) and pwd_pct (worst pulse-width
*   distortion there) while the offset loop follows a sine on the background, by
*   python3 -m boltrx.measure flicker from the raw file this deck writes: the window starts at
*   the wake-up limit (20 us after enable) and ends 4 UI after the modulation's second zero
*   crossing, which the post finds in the saved modulation v(md) (it needs no case).
* Netlist: spice/boltrx.sp with every leaf block as its schematic (wire loads estimated), the
*   sequencer (rtl/seq.sv) through d_cosim with the kit clock gate and buffers (seq_drive), as
*   benches/rx.sp places them.
* Stimulus: en rises at 1 us (kit inverters); clk 10 MHz; photocurrent 10 uA background plus
*   0.3 uA peak-to-peak biphase-mark data with preambles (benches/flicker_pattern.sp, rx's seed
*   over 72 us, from t = 0), plus the flicker 10 uA x m sin(2 pi f (t - t_z1)) from t = 0, plus
*   rx's seeded noise current sized by boltrx.corner_noise. The case (.param case) sets m and f:
*   1: 10 %, 10 kHz; 2: 5 %, 40 kHz; 3: 2 %, 100 kHz. Each run holds its window and one UI more.
* Loads: see benches/receiver_env.inc (supplies through 1 ohm, ibias from a pfet mirror, rxd
*   into a kit inverter and 100 fF).
.include spice/core.sp
.include spice/boltrx.sp
.include benches/seq_drive.inc
.include benches/flicker_pattern.sp
.include benches/receiver_env.inc

Xrx vdda 0 vddd 0 pd_in pd_ret ibias pwr fast trim2 trim1 trim0 rxd boltrx
Xseq en clk pwr fast vddd 0 seq_drive
Ven en 0 pwl(0 0 1u 0 1.0005u {vddd})
Vclk clk 0 pulse(0 {vddd} 25n 0.5n 0.5n 49.5n 100n)
Xph pd_in pd_ret rx_photocurrent

* The flicker. Any case outside 1-3 gives f = 0, and the run's length {tstop} then fails.
* The window needs two consecutive zero crossings of the modulation, each a few UI inside it:
* the first (rising) lies at t_z1, the wake-up limit after en's half level (21.00025 us) plus
* 4 UI (434.3 ns) and 5 ns, so the post's 4 UI hold; the second (falling) half a period later.
* Between them lies the maximum, 10 uA x (1 + m). The window ends 4 UI after the second; the run
* one UI after that (the last cells' rxd edges), and 5 ns more for the post's crossing.
.param case=1
.param f_mod={case==1 ? 10k : (case==2 ? 40k : (case==3 ? 100k : 0))}
.param m_mod={case==1 ? 0.1 : (case==2 ? 0.05 : (case==3 ? 0.02 : 0))}
.param ui=108.578n t_z1=21.44u
.param tstop={t_z1 + 0.5/f_mod + 5*ui + 5n}
* v(md) is the modulation itself, m sin(2 pi f (t - t_z1)) (1 V = 100 %; ngspice's phase is in
* degrees); Gfl adds 10 uA x v(md) to the background, in the pattern's direction (pd_ret to pd_in).
Vmd md 0 dc 0 sin(0 {m_mod} {f_mod} 0 0 {-360*f_mod*t_z1})
Rmd md 0 1Meg
Gfl pd_ret pd_in md 0 10u

* Noise current as in benches/rx.sp: white over the chain's band, a Gaussian held for
* dt_n = 10 ns (one-sided density 2*sigma^2*dt_n, flat within 0.6 dB to 20 MHz); the density is
* this corner's input noise in_circ (boltrx.corner_noise: tia_noise's fixture under this run's
* header, its .noise with the offset loop closed on transistors) plus the 10 uA background's
* shot noise 2*q*I. An estimate: ngspice's devices make no noise in a transient.
.param in_circ=5.3n ibg=10u dt_n=10n
.param s_n={in_circ*in_circ/10e6 + 2*1.602e-19*ibg}
.param sig_n={sqrt(s_n/(2*dt_n))}
Inz pd_ret pd_in dc 0 trrandom(2 {dt_n} 0 {sig_n} 0)

.tran 1n {tstop} 0 10n
.control
set num_threads=1
shell PYTHONPATH=$ROOT python3 -m boltrx.corner_noise run.sp $ROOT nz.sp
source nz.sp
setcirc 2
alterparam in_circ = $in_nz
reset
save v(rxd) v(en) v(md)
run
write flicker.raw v(rxd) v(en) v(md)
.endc
.end
