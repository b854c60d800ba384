boltrx false_state: the whole receiver from a DC operating point, the offset loop's false state
* Measures: valid_us, the time from t = 0 to valid data by rx's rules (every later cell decoded
*   right and every pulse within 15 % of UI), printed as a lower bound with a line saying so
*   where data never becomes valid; op - on and vg at the run's end (their means over its last
*   microsecond), window_us, the time op - on first comes within the slew window
*   (|op - on| < 0.3 V), and inside_us, the time from which it stays there, by
*   python3 -m boltrx.measure false_state from the raw file this deck writes. The question:
*   whether the loop has a DC solution with op - on at the fda's negative limit and vg inside
*   the 0.46-0.92 V that the benches check, and whether such a state holds.
* Netlist: spice/boltrx.sp (the top cell boltrx, the offset loop closed on transistors), every
*   leaf block as its schematic and the core as extracted; pwr = 1 and fast = 0 (slow mode, the
*   receiving state) from DC sources through 1 kohm, as benches/psr.sp and benches/ocl_loop.sp
*   drive them; no sequencer, so nothing wakes: the run starts from an operating point.
* Stimulus: 10 uA of background (Ibg) and rx's data, 0.3 uA peak-to-peak biphase-mark with
*   preambles (benches/false_state_pattern.sp: rx's pattern, seed 1, with no background and
*   202 us long, from python3 -m boltrx.pattern --out benches/false_state_pattern.sp
*   --background 0 --length 202e-6; its first 52 us are benches/rx_pattern.sp's), copied into
*   pd_in with gain data (data = 0: the background alone); plus rx's seeded noise current
*   (trrandom), sized as benches/rx.sp sizes it, by boltrx.corner_noise at this corner.
* Loads: see benches/receiver_env.inc (supplies through 1 ohm, ibias from a pfet mirror, trim
*   code 3, rxd into a kit inverter and 100 fF).
* Cases (.param start):
*   start = 0  the plain operating point: an op as ngspice finds it by itself (no optran, no
*              nodeset, no initial condition), then the transient, whose own operating point
*              is ngspice's plain search too (the transient's op, which need not land where
*              the op command did: both are printed);
*   start = 1  the false state: an op with nodesets at the state that the old loop held
*              (vg 0.554 V, op - on -853 mV: tt, 10 uA, slow mode, code 3); then the transient
*              from an initial condition that holds vg at vg_false during its operating point
*              (every other node at its DC value under that hold, so op - on at the fda's
*              negative limit: the sink takes less than the background), released at t = 0,
*              so that the state is exercised at every corner whether or not it is a DC
*              solution. Nodesets that do not hold the state are no proof that no such
*              solution exists: on the loop of 98f0d46 (its ocl_ota, comparator and boltrx
*              with this deck; design runs at tt, 25 us, data = 0), the plain op landed on
*              op - on -854 mV, vg 0.554 V, while these nodesets led to the settled loop, and
*              the transient's own op landed on the settled loop too.
*   Log lines give the op that the op command found and the transient's first point (op - on
*   in mV, vg in V); the raw file carries both for the post script, which names the state.
* Length: tstop (40 us: the wake-up row's 20 us and as much again of cells to hold them to;
*   make false-state runs 200 us).
* Figures (signoff sim false_state --corner tt on 1366867): valid_us 0.128 us from the plain
*   operating point (op and the transient's op alike: op - on -77.1 mV, vg 0.756 V, the settled
*   loop, each after ngspice's dynamic gmin stepping) and 5.339 us from the forced state (op - on
*   -856.6 mV, vg 0.554 V at t = 0; vg rises at once, overshoots to vdda, op - on reaches the
*   positive limit, and the slew path brings it back inside the window from 5.1 us on).
*   make false-state on the same commit (doc/false_state.md): no run stays in the false state at
*   tt, ss, ff or ss_hot.
.include spice/core.sp
.include spice/boltrx.sp
.include benches/false_state_pattern.sp
.include benches/receiver_env.inc

Xrx vdda 0 vddd 0 pd_in pd_ret ibias pwr fast trim2 trim1 trim0 rxd boltrx
Vpw pws 0 {vddd}
Rpw pws pwr 1k
Vfa fas 0 0
Rfa fas fast 1k

.param start=0 data=1 tstop=40u
.csparam fs_start={start}
.csparam fs_data={data}
.csparam fs_tstop={tstop}
* The background, and the data in a loop of its own (Vpat its ammeter), copied into pd_in by Fdat.
Ibg pd_ret pd_in dc 10u
Xpat pat 0 rx_photocurrent
Vpat pat 0 0
Fdat pd_ret pd_in Vpat {data}

* The false state: the old loop's second DC solution at tt (10 uA, slow mode, code 3): vg
* 0.554 V, op - on -853 mV about the fda outputs' common mode (about 1.0 V), as a plain op of
* the whole receiver found it on the loop of 98f0d46 (this deck's op at data = 0 lands at
* -854 mV, 0.554 V there: the design run named in the header). benches/false_state_forced.inc holds its nodesets and initial
* condition; at start = 1 the control block loads this netlist again with that file included
* (fs.sp, below), since a conditional .if in the deck voids the kit's parameters under the
* header that signoff writes (ngspice then evaluates .param lines in file order, and the kit's
* resistor models come before the res and cap corner's values).
.param vg_false=0.554 op_false=0.57 on_false=1.42
.param forced=0
.csparam fs_forced={forced}
.csparam fs_vg_false={vg_false}

* Noise current as benches/rx.sp sizes it: a Gaussian held for dt_n = 10 ns, its density the
* circuit's input noise in_circ at this corner (the .noise of tia_noise's fixture, the core
* with the offset loop closed, run in the same session by boltrx.corner_noise) and the
* background's shot noise. in_circ = -1 marks it unset; the control block stops before the
* transient (exit 1, no raw file, no figure) while it is.
.param in_circ=-1 ibg=10u dt_n=10n
.param s_n={in_circ*in_circ/10e6 + 2*1.602e-19*ibg}
.param sig_n={in_circ < 0 ? 0 : sqrt(s_n/(2*dt_n))}
Inz pd_ret pd_in dc 0 trrandom(2 {dt_n} 0 {sig_n} 0)

.control
set num_threads=1
* start = 1: this netlist (run.sp without its control block, by boltrx.false_state) with the
* forced state's nodesets and initial condition, as a circuit of its own; the noise fixture's
* circuit comes next, so circuit 2 is then that one (ngspice numbers the newest 1), and at
* start = 0 the deck itself. The forced file sets forced = 1, which the deck checks.
if fs_start = 1
  shell PYTHONPATH=$ROOT python3 -m boltrx.false_state forced run.sp $ROOT/benches/false_state_forced.inc fs.sp
  source fs.sp
end
shell PYTHONPATH=$ROOT python3 -m boltrx.corner_noise run.sp $ROOT nz.sp
source nz.sp
setcirc 2
if $?in_nz = 0
  echo "error: false_state: in_nz is not set (the noise fixture's loop has not settled, or its deck did not run), so the seeded noise has no size: no transient, no raw file, no figure"
  quit 1
end
if fs_start <> fs_forced
  echo "error: false_state: case start = $&fs_start but the circuit's forced = $&fs_forced (the forced netlist did not load, or loaded at start = 0): no transient, no raw file, no figure"
  quit 1
end
alterparam in_circ = $in_nz
reset
let nz_coeffs = @inz[coeffs]
let nz_sigma = nz_coeffs[3]
if nz_sigma <= 0
  echo "error: false_state: the noise source took no in_circ (sigma $&nz_sigma A): no transient, no raw file, no figure"
  quit 1
end
echo "false_state: seeded noise current: sigma $&nz_sigma A, held 10 ns"
echo "false_state: case start = $&fs_start (0: the plain operating point, 1: the false state), data = $&fs_data, $&fs_tstop s"
save v(rxd) v(xrx.op) v(xrx.on) v(xrx.vg)
* the operating point by op: ngspice's own search at start = 0, from the nodesets at start = 1
op
let op_dop = (v(xrx.op) - v(xrx.on)) * 1e3
let op_vgv = v(xrx.vg)
echo "false_state: operating point (op): op - on $&op_dop mV, vg $&op_vgv V"
set op_dop_s = "$&op_dop"
set op_vg_s = "$&op_vgv"
tran 1n $&fs_tstop 0 10n
let t0_dop = (v(xrx.op)[0] - v(xrx.on)[0]) * 1e3
let t0_vg = v(xrx.vg)[0]
echo "false_state: the transient started from: op - on $&t0_dop mV, vg $&t0_vg V"
let op_dop_mv = 0 * time + $op_dop_s
let op_vg = 0 * time + $op_vg_s
let fs_case = 0 * time + $&fs_start
let fs_data_on = 0 * time + $&fs_data
let fs_vg_ic = 0 * time + $&fs_vg_false
write false_state.raw v(rxd) v(xrx.op) v(xrx.on) v(xrx.vg) op_dop_mv op_vg fs_case fs_data_on fs_vg_ic
.endc
.end
