boltrx rx: whole receiver on transistors, waking from power-down and receiving
* Measures: errors (wrongly decoded cells in the steady window), pwd_pct (worst pulse-width
*   distortion there), wake_us (enable to valid data), power_mw (supply power while receiving),
*   early_edges (rxd edges within 1.5 us of enable), edges_before_valid (rxd edges between
*   enable and valid data, their times on a log line), by python3 -m boltrx.measure rx from the
*   raw file this deck writes.
* Netlist: spice/boltrx.sp with every leaf block as its schematic (wire loads estimated), the
*   sequencer (rtl/seq.sv) through d_cosim with the kit clock gate and buffers (seq_drive).
* Stimulus: en rises at 1 us (kit inverters); clk 10 MHz; photocurrent 10 uA background plus
*   0.3 uA peak-to-peak biphase-mark data with preambles (benches/rx_pattern.sp, from t = 0),
*   plus a seeded noise current (trrandom) sized from .noise: an estimate, since ngspice
*   devices are silent in transient.
* Loads: see benches/receiver_env.inc (supplies through 1 ohm, ibias from a pfet mirror, rxd
*   into a kit inverter and 100 fF).
.include spice/core.sp
.include spice/boltrx.sp
.include benches/seq_drive.inc
.include benches/rx_pattern.sp
.include benches/receiver_env.inc

Xrx vdda 0 vddd 0 pd_in pd_ret ibias pwr fast trim2 trim1 trim0 rxd boltrx
Xseq en clk pwr fast vddd 0 seq_drive
* A runt on en for the recorded runs (make recorded): en falls at runt_at for runt_w (at half
* level; 0.5 ns edges, so runt_w >= 1 ns) while receiving. runt_w = 0, the default, is no runt:
* the runt's corners then lie at 1 s, past any run, and en is the plain enable step.
.param runt_at=0 runt_w=0
.param runt_t0={runt_w>0?runt_at:1} runt_ww={max(runt_w,1n)}
Ven en 0 pwl(0 0 1u 0 1.0005u {vddd} {runt_t0} {vddd} {runt_t0+0.5n} 0 {runt_t0+runt_ww} 0
+ {runt_t0+runt_ww+0.5n} {vddd})
Vclk clk 0 pulse(0 {vddd} 25n 0.5n 0.5n 49.5n 100n)
Xph pd_in phs rx_photocurrent
Vsig pd_ret phs 0
* A weaker or stronger signal for the recorded robustness runs (make robustness): sig_scale
* scales the data's peak-to-peak about the pattern's 10 uA background (1, the default, adds
* nothing): Fsig adds (sig_scale - 1) times the pattern's current, Isig takes the same share of
* its background back out.
.param sig_scale=1
Fsig pd_ret pd_in Vsig {sig_scale - 1}
Isig pd_ret pd_in dc {-(sig_scale - 1) * 10u}
* A change of the background for the recorded robustness runs (make robustness): bg_extra adds
* to the pattern's 10 uA (-9.85 uA: dark, the data's low level at 0; +5 uA: 15 uA).
.param bg_extra=0
Ixtra pd_ret pd_in dc {bg_extra}

* Noise current, white over the chain's band: a Gaussian held for dt_n = 10 ns has a one-sided
* density 2*sigma^2*dt_n, flat within 0.6 dB to 20 MHz (sinc^2). The density is the circuit's
* input noise, in_circ, plus the background's shot noise 2*q*I. in_circ is this corner's own:
* the control block has boltrx.corner_noise write tia_noise's fixture (benches/core_fixture.inc)
* under this run's header into nz.sp, sources it as a second circuit in the same session, runs
* its .noise (the core with the offset loop closed on transistors, so the ota's noise at vg is
* in it: 6.6 nA rms over 10 kHz-10 MHz at tt, sigma = 19 nA), and returns to this circuit
* with in_circ set; the transient carries no copy of the fixture. An estimate: ngspice's
* devices make no noise in a transient.
* in_circ has no value of its own: -1 marks it unset and leaves the noise source at sigma 0.
* The fixture sets in_nz only when its loop has settled, and alterparam with an unset variable
* keeps the default without an error; so the control block stops (exit 1, before the transient,
* no raw file, so no figure) when in_nz is unset or the source's sigma is not above 0.
.param in_circ=-1 ibg={10u + bg_extra} dt_n=10n
.param s_n={in_circ*in_circ/10e6 + 2*1.602e-19*ibg}
.param sig_n={in_circ < 0 ? 0 : sqrt(s_n/(2*dt_n))}
Inz pd_ret pd_in dc 0 trrandom(2 {dt_n} 0 {sig_n} 0)

.tran 1n 50u 0 10n
.control
set num_threads=1
shell PYTHONPATH=$ROOT python3 -m boltrx.corner_noise run.sp $ROOT nz.sp
source nz.sp
setcirc 2
if $?in_nz = 0
  echo "error: rx: in_nz is not set (the noise fixture's loop has not settled, or its deck did not run), so the seeded noise has no size: no transient, no raw file, no figure"
  quit 1
end
alterparam in_circ = $in_nz
reset
let nz_coeffs = @inz[coeffs]
let nz_sigma = nz_coeffs[3]
if nz_sigma <= 0
  echo "error: rx: the noise source took no in_circ (sigma $&nz_sigma A): no transient, no raw file, no figure"
  quit 1
end
echo "rx: seeded noise current: sigma $&nz_sigma A, held 10 ns"
* pwr, fast, vg and the fda outputs too, for the datasheet's wake-up plot (doc/plots.py)
save v(rxd) v(en) i(vsa) i(vsd) i(vib) v(sup_a) v(sup_d) v(sup_b) v(pwr) v(fast) v(xrx.vg) v(xrx.op) v(xrx.on)
run
let p_tot = -v(sup_a)*i(vsa) - v(sup_d)*i(vsd) + v(sup_b)*i(vib)
write rx.raw v(rxd) v(en) p_tot v(pwr) v(fast) v(xrx.vg) v(xrx.op) v(xrx.on)
.endc
.end
