# Design failures met on the way

Each entry: what failed, its cause, and the fix. Figures name the run that showed them
(design runs are single `signoff sim` runs of a bench or a cell, at the corner given).

## Core (TIA pair, sink, dummy array)

- **Noise 10.6 nA rms at tt, over the 10 nA row** (tia_noise, tt, first cut). Cause: the
  kit model's nfet channel noise is about 2.2 x 4kT*gm, so a plain sink with V_ds,sat <= 0.25 V
  at 15 uA (W/L 12/6, gm 106 uS) gave 6.3 nA alone; the bench's unfiltered vg diode added as
  much again; the i0 diode and its mirror reached the dummy input 1:1. Fix: a sink degenerated
  by a res_high_po source resistor (noise towards 4kT/R_S), a low-pass on the replica's gate,
  and vg in the benches fed through 1 Mohm onto 10 pF, as C_int does in the receiver: 5.3 nA.
  Cost: gm_sink fell to 56 uS, so the offset loop's gain factor K is about 56, not 100, and the
  ota's Gm was raised to keep the loop's corners.
- **in_rms_na read 1.0e5 nA** (tia_noise, tt, first cut). Cause: not traced. This entry first
  blamed ngspice's integrated noise totals for reading about 1e8 too high; that was wrong: the
  deck now prints both, and at tt its own integral gives 5.2696 nA rms and ngspice's
  inoise_total 5.2749 nA rms (tia_noise, tt), within 0.1 %. Fix: the deck integrates the
  input-referred spectrum itself with integ() and prints ngspice's total beside it as a check.
- **tn settled 1.9 us late after power-up** (a transient of the core, tt). Cause: a 300 kohm
  replica-gate filter. Fix: 150 kohm, which costs 0.03 nA of noise.
- **tia_ac run voided** (tt). Cause: echoes of internal nodes that `.save` had dropped. Fix:
  removed.
- **TIA load carries 21x the half-diode's current, not its 24x width ratio** (operating
  point, tt). Cause: the narrow diode's threshold differs from the wide load's. Not fixed: the
  current is what the design needs; noted in spice/tia.sp.

## Offset-cancellation OTA, bias block, sequencer

- **Bias input delivered 6.7 uA of 10 uA at ss** (a bias design run, ss). Cause: the
  regular-Vt nfet series switch had too little gate drive at 1.62 V, -40 C. Fix: an
  nfet_01v8_lvt switch, W/L = 4/0.15.
- **The ota's slew window moved from 0.3 V to 0.45 V at ss** (ota_dc, ss). Cause: the side
  current was compared with a fixed threshold, and copy-ratio error plus the pair's steering
  shifted the edge. Fix: compare the two side currents with each other, less a fixed I_off.
- **The ota put 10-30 nA into vg inside the window at ff/85 C** (ota_dc, ff), 0.25-0.65 V of
  input offset. Cause: off-leakage of short-L slew-path devices and of an lvt pfet. Fix: L = 2 um
  gain devices and regular pfets on the up path.
- **The slew path started about 4 us late** (ota_dc, tt). Cause: the window detector's node
  carried about 1 pF from long-L, high-gain mirrors, charged by about 70 nA. Fix: copies at 1/2,
  half the gain, L = 2 um.
- **17 mV of systematic ota offset** (ota_dc, tt). Cause: channel-length modulation, the output
  mirrors running at other drain voltages than their diodes. Fix: an lvt device stacked on the
  nfet diode so its drain sits near vg, and a cascode on the output nfet.
- **The receiver's offset misses its row: worst 141 nA of 30 seeds at tt, sigma 29 nA, 19 of 30
  over 30 nA** (offset, tt, 30 seeds, the first cut with the output at 2 and 5 units). A first
  30-seed run had reported 8.4 nA worst: its offset measurement counted trips of an rxd that
  toggled by itself, and a triangle of +-120 nA could not reach the trips of the larger
  offsets; the measurement now refuses trips that do not follow the test current, and the
  triangle is +-250 nA. Cause: the ota's offset, about eps * I_t * R_eff / 2 (eps the total
  current mismatch of its division mirrors), independent of the division ratio. The output
  units carry 11 nA each in weak inversion, in pfet_01v8_lvt (A_vt 10.9 mV*um in this kit), where
  a unit group's current error is sigma(dV_T)/(n*U_T). The unit's area is held by the pole at
  the diode node. Attempts, each the offset bench at tt over 30 seeds:
  1. arrays given the kit's mult = m (so an array varies as the mean of its units, not as one
     unit: a correction of the simulation, not a design gain), tails 4.4/20, the nfet mirror at
     twice the area: worst 83.5 nA, sigma 20.7 nA; rejected, the mirror's slower pole made the
     dark-to-10 uA step settle in 20.15 us at ss (row 20 us);
  2. the same without the larger nfet mirror: worst 91.2 nA, sigma 22.6 nA, 6 of 30 outside;
     kept (every other row holds);
  3. 2 with every pfet unit on the diode node at twice the area: worst 71.0 nA; rejected, the
     settling at ss reached 20.2 us and the fast-mode phase margin fell to 81.5 deg at tt.
  Still open, on the pending list with 91.2 nA. Next: subtract the two side currents at full
  current in strong inversion, then divide with a class-AB stage.
- **The ota redesigned for offset: a balanced active-RC (Miller) integrator referenced to the
  fda outputs' common mode** (the attempts after 3 above; each a design run of the block or one
  receiver bench at the corner given; the figures of the kept state are in spice/ocl_ota.sp).
  4. The first cut: C_c 0.8 pF, R_z 31 kohm, second stage 10 uA, mirror and second stage at
     L = 4 um: phase margin of the amplifier inside the integrator 45 deg at tt (a Tian run of a
     probed copy of the block), ota noise 9.1 nA at pd_in (ota_dc, tt). Rejected. On the way:
     the down path's pfet diode, idle, carried the off limiter stack's leakage and its mirror
     copied 38 pA into X: 0.5 mV of op - on at tt (ota_dc); fixed by keeping the diode at vdda
     with three long pfets (about 1 Mohm). One 0.42/20 pfet for this stopped ngspice at ss (the
     kit's bin gives Pclm < 0); three 0.42/8 in series instead.
  5. C_c 6-10 pF, mirror and second stage at L = 1: margins 75-116 deg. The regular-Vt fast-mode
     gates (R_x's and M's) stayed off at a 1.0 V level at ss/-40 C/1.62 V: Gm fast 125-151 nS,
     ratio 1.8-2.1 (ota_dc, ss). Fixed with lvt gates (off, they hold op/on against X or M with
     no DC voltage across them and the gate 1 V beyond the channel).
  6. Down path 1:2 (about 9 uA) against a 10 uA second stage: the current into X exceeded what
     the output could sink, X rose to 1.3 V (above the pair's range) and vg rose with it
     (ota_dc, ss), and the slew path hunted rail to rail (ocl_step, tt: never settled). Fixed: down path 1:1 from a
     14-unit limiter (about 3 uA, ota_dc), second stage 20 uA.
  7. C_c 10 pF: while vg slews, the Miller current C_c dvg/dt must come from the first stage, so
     X leaves M by C_c dvg/dt / gm1 (3 mV at the up path's 37 mV/us); when the slew stops, vg
     moves on by as much, past the window (3 mV of vg is 0.17 V of op - on), and the down path
     fired again: ocl_step at tt never settled (25 us, a lower bound). Fixed: C_c 2.5 pF with
     R_z 8 kohm (0.8 mV; margin 84/100/72 deg at tt/ss/ff), ocl_step 16.75 us at tt, 17.03 at ff.
  8. ss: ocl_step does not settle (24.999 us, a lower bound, all three steps). Cause, as read
     from design runs of ocl_step (tt with vg, X, M and the detector's nodes saved; ss with vg
     and the detector's nodes, beside the previous block on the same deck): while op - on sits
     at the fda's limit (+-0.85 V) during a slew, the fda's output common mode (M) moves by
     8-12 mV; after the slew M returns with its 2.5 us and vg with it (5 mV in 1.5 us with both
     slew paths off, where the previous block's vg stood still), past the window. Tried: M at 0.75 us (2 x
     150 kohm): the return comes at once and bounces (ss, not settled); M at 10 us (2 x 2 Mohm):
     clean landings but a 13 us tail that the 0 -> 10 uA step does not outlive at tt or ss
     (25 us); R_s of 10 units (Gm +10 %, M at 10 us): tt 17.7 us, ss still open, and f_HP at ff above its
     target (43.7 / 121.5 kHz, ocl_loop). Kept: M at 2.5 us, R_s of 11 units.
     That state met the offset row: worst 10.0 nA of 30 fixed seeds at tt, rms 4.4 nA (offset,
     tt, 30 seeds), and left the ocl_step row open at ss. Next: take the common mode out.
  9. The + input balanced instead of referenced to the midpoint: on through R_sp, a copy of
     R_s, onto C_P, a copy of C_int, so that vg = (on - op)/(s R C_int) with no common-mode
     term; R_s doubled to 22 units for the same Gm (the integrator now takes on - op, not
     op - M = (op - on)/2), R_x 10 units, the same SPDT on both sides; P precharged to the
     midpoint through 2 x 40 kohm while the block's enable is low, and that enable delayed
     2 us instead of 1 (P then lands at the common mode first). ocl_step settles in 15.5 /
     17.6 / 15.9 us at tt / ss / ff (dark step 5.0 / 11.7 / 4.1 us); ocl_loop at tt: f_HP 35.7
     and 108.9 kHz, phase margins 76.7 and 71.8 deg; the amplifier's offset now reaches op - on
     once, not twice. Kept.
- **nfet_01v8 tails at L = 32 um stopped ngspice** (ota design run). Cause: the kit's model
  bins end at L = 20 um. Fix: L = 20.
- **Division units of another size do not ratio** (ota_dc, tt: 2/8 outputs on 1/4 diodes gave
  0.60-0.63 of the Gm, moving with the corner). Cause: the kit's width and length effects. Fix:
  identical units throughout.
- **The loop's corners fell to 17 and 52 kHz** (arithmetic from ota_dc and the core's gm_sink,
  tt). Cause: the degenerated sink has gm_sink 56 uS, not the 100 uS of the plan, so K is about
  56. Fix: the ota's output takes 2 units in slow mode and 5 in fast (78 and 194 nS, ota_dc, tt).
- **The sequencer's fast stayed 0 in d_cosim** (seq_smoke, tt). Cause: Verilator's two-state
  start with no edge on en, so the asynchronous clear never ran. Fix: a simulation-only
  initial block holding the cleared state (the hardware's clear is a level).
- **seq_smoke's measures failed** (tt). Cause: `{vddd/2}` is not evaluated inside `.control`.
  Fix: the threshold is taken as half of the measured high level.

## Whole receiver

- **The slew path hunted: rx gave 169 wrong cells at tt** (rx, tt, first integrated run). The
  loop settled into a 640 kHz limit cycle: op - on swung rail to rail and vg by about 50 mV.
  Cause: the case of the second review (S1): the slew path's 4 uA in both directions, with its
  own turn-off delay of a few hundred ns, moved the sink current much further than the window's
  +-0.3 uA before it stopped, so each overshoot started the opposite slew. Fix: the up path
  (vg rising) is weak; the down path (the wake from vdda) stays strong. A limit cycle needs both
  directions to overshoot, and the weak one cannot. Then rx at tt, ss and ff: no wrong cell,
  wake 8.3-10.1 us.
- **The step from dark to 10 uA took 20.4 us to settle, over the 20 us row** (ocl_step, tt,
  up path 0.44 uA). Cause: the up path's slew of 22 mV/us needs 10 us for the 0.22 V that vg
  moves between dark and 10 uA. Fix: up path 0.75 uA (limiter of 2 bias units): 17.9 us at tt,
  19.5 us at ss, 11.0 us at ff, with no hunting.
- **rx did not finish in 10 minutes** (rx, tt, first run). Cause: about 3000 time points a
  microsecond: a seeded noise current held for 2 ns, a 1 ns maximum step and tight tolerances
  (reltol = 1e-4). Fix: noise held for 10 ns (flat within 0.6 dB to 20 MHz, well above the
  chain), maximum step 10 ns, the kit's default tolerances: 1200 points a microsecond, about
  6 minutes a corner. Still over the 5 minute aim; not closed.

- **A fixture parameter that picks vg's source stopped every core bench** (tia_ac and
  tia_noise at tt, `signoff sim`, first try of the noise row with the ota driving vg): an
  `.if` on a fixture parameter in benches/core_fixture.inc. Cause: with an `.if` in a deck,
  ngspice no longer drops the models that the circuit does not use, and the kit's unused models
  then fail to evaluate (undefined parameters crdlp1, rrdl, cp1f and others). Fix: no `.if`;
  the fixture is three subcircuits, core_surround with the shared parts and two forms that
  differ only in vg's source (core_fixture, the stand-in, for tia_ac and the model's core run;
  core_fixture_loop, the ota in slow mode, for tia_noise and rx's seeded noise). The noise row
  then reads 6.60 / 5.34 / 8.03 nA rms at tt / ss / ff (was 5.22 / 4.54 / 5.85 without the
  ota's noise).

- **pdown with the routed sequencer read 0.608 uA once, with one clock pulse through the
  clock gate in power-down** (pdown, ff, the sequencer as kit transistors; a by-hand copy with
  the sequencer on a supply of its own showed it: the clock gate's latch settled in its other
  state during one clk edge at 2.43 us, and vddd's share was 660 nA instead of about 250 nA).
  Cause: the time step inside clk's 0.5 ns edges, a numerical flip, not the circuit (a 0.2 ns
  or 0.1 ns step cap gave no flip). Fix: `.option trtol=1` in pdown (steps inside the edges
  cut to about a third, same CPU time): 0.638 uA, of which the routed sequencer leaks 7.4 nA
  at ff/85 C; its clock tree does not toggle (gclk under 1 mV). The switching current of
  the clk input stage is good to about +-15 % with this step control (329 and 305 nA of vddd
  with 0.2 and 0.1 ns caps), against a row with about 3x margin.

## Sequencer bench

- **Unknown outputs in the reset test** (seq_bench, first run). Cause: the bench started en
  at 0 by its declaration, which makes no edge, and with SYNTHESIS defined the design has no
  initial state, so its asynchronous clear never ran; the clock gate holds the clock while en
  is low. The design is right (its clear is a level in silicon); the bench was not: en now
  starts unknown and is driven low at time zero, as a pin is at power-up.
- **Icarus 13 reads $isunknown of a concatenation of nets as unknown** even where both nets
  are known (seq_bench). The bench uses an XOR reduction compared with x instead.
- **Three mismatches in the random walk** (seq_bench). Cause: en changed exactly on a clock
  edge, the synchroniser's metastable case, which the model and the kit's latch resolved
  differently. The walk now keeps en's changes 3 ns or more from clock edges; the runt cases
  stay, placed in mid-cycle.

## Model

- **The model was not found in ngspice** (model bench, first run). Cause: `osdi` in a
  `.control` block runs after the netlist is parsed. Fix: `pre_osdi`.
- **The model's comparator delay came out 9.6 ns for 9.0 ns asked** (model bench, tt). Cause:
  the closed-form delay pole ignored the latch's slow escape near its trip point. Fix: the
  bench finds the pole by integrating the latch and the pole on the same edge.
- **The delay still read 9.7 ns in ngspice** (a test deck). Cause: a 2 ns maximum time step.
  Fix: 0.1 ns in the test deck and 0.5 ns in the bench; ngspice then gives 9.05 ns.
- **The model's hysteresis read 15 mV in a test** (tests/test_model.py). Cause: at the
  operating point the latch sits in its middle state, so its first switch has no hysteresis.
  Fix: the test's input falls first, and the measurement starts after 1 us.
- **A model loaded at start-up would silently replace the one compiled from source**
  (hand run). Cause: ngspice takes the first library that defines a model type. Fix: the bench
  compiles its own copy and refuses a start-up file that loads another.
- **model_bandwidth 43.8 % at tt after the offset loop's redesign** (model bench, tt, on
  7805ffe, the model's old linear loop with the new Gm and C_int). Cause: the loop's corner moved
  from 35 kHz to 0.76 MHz, next to the 1 MHz level that the bandwidth is read against, and the
  one-stage ota's excess over an ideal integrator (a right-half-plane zero near 5 MHz and a pole
  pair near 8-12 MHz) takes 14-19 deg of the loop's phase there (C_L 4 and 6 pF), which the model lacked: its
  1 MHz level lay 17 % below the transistors'. Fix: the excess fitted from the ota deck's sweep
  and put after the model's integrator; 1.99 / 5.50 / 3.84 % at tt / ss / ff on 4c67b96.

## Layout of the core

- **Seven DRC items (four rules, in KLayout's deck and in Magic's) failed on the first
  drawing** (`signoff run signoff/core.toml --only drc`, first GDS of layout/core.py).
  Causes and fixes: a met3 track with one stub was shorter than the 0.24 um² area minimum
  (m3.6; tracks are now at least 1 um long); the dummy array's met4 spines stood 0.395 um
  from the 3.3 um wide unit plates, which want 0.4 um (m4.5ab, met4.5b; the spines moved to
  0.6 um); tap contacts 0.06 um from a tap strip's end, which wants 0.12 um in one
  direction (licon.7); the three sinks' 10 um fingers lay more than 15 um from a substrate
  tap (LU.2; each sink has its own tap strip, tied to vssa by its own stub).
- **The first clean layout loaded C_F and the inputs with long neighbouring tracks**
  (`signoff sim signoff/core.toml core_ac --corner tt` on it: bw 19.6 MHz against 24.1 MHz
  on the schematic). Cause: the pd_in track ran beside tp and beside the dummy input's
  track over about 150 um: 15.5 fF of pd_in-tp in parallel with C_F's 63 fF, and 14.2 fF
  between the two inputs. Fix: the sinks, the input pair, its pull-downs, R_F and the
  capacitors moved together (the inputs' tracks about 60 um long), and a vssa shield on
  either side of each input's track: pd_in-tp 3.6 fF, inputs 2.4 fF, bw 23.7 MHz (same
  bench and corner).
- **Two met2 stubs of the same net 0.035 um apart** (`--only drc` after pd_in's landing was
  added: m2.2, via2.2). Cause: the script's stub check skipped pairs on one net. Fix: it
  keeps any two stubs that overlap in height 0.42 um apart unless they coincide.
- **tia_ac and tia_noise could not run with the core drawn** (`signoff sim
  signoff/boltrx.toml tia_ac --corner tt`: "unknown subckt ... sink"). Cause: with core in
  place of tia, dummy_cap and sink in the configuration's cells, the sink that these
  benches place alone as vg's diode had no schematic. Fix: tia and sink stay listed as
  cells for the benches that place them alone; the core brings its own.
- **tia_noise gives no figure on the extracted core** (`signoff sim signoff/boltrx.toml
  tia_noise --corner tt`: "poly resistors make no noise"). Cause: its check reads the noise
  of xdut.xts.xrf and xdut.xtn.xrf, names that the flat extracted netlist does not have
  (Magic renumbers the devices; R_F is four strips). Fix: the check is now a lone
  res_high_po of R_F's size beside the fixture, whose noise must be its thermal noise (ratio
  1.00 at tt, 0.88 at ss, 1.09 at ff against 300 K): tia_noise gives 5.22 / 4.54 / 5.85 nA
  rms at tt / ss / ff on the extracted core (5.27 / 4.58 / 5.92 on the schematic with
  wire-load estimates).

- **The trim rejection at ss: 29.7 dB, under the 30 dB stretch row, and the trim search's
  operating points** (trim, extracted core; three attempts, each run with `signoff sim
  signoff/boltrx.toml trim --corner tt,ss,ff`). With the 15 um fixed plate the best code at ss
  was the bottom one and the rejection still rose towards it: the drawn dummy input carries
  about 21 fF of its own wiring to pd_ret that pd_in does not (core_ac).
  1. A smaller fixed plate, 14.35 um: 54.6 / 30.3 / 37.7 dB at tt / ss / ff, with codes 3, 4
     and 5 within a few dB at tt, and other plates (14.2, 14.5) giving best codes that did not
     move with the plate. Cause, found from the sweeps' logs: the search's AC analyses start
     from operating points of the whole receiver, and that DC problem has a second solution
     (with C_int open at DC the slew path's current flows into X through R_s alone, op - on
     at about -0.85 V); ngspice's Newton, gmin and source stepping landed there at some codes
     and the bench read the result as a rejection (the 15 um runs at tt logged the same stepping
     failures; which codes they left on the second solution was not checked).
  2. Nodesets from one good operating point, and off units' far plates held at vssa by three
     nfets (on the suspicion, from the extracted 12-15 fF between the bit lines, that floating
     off units made the steps uneven): codes still landed on the second solution. The nfets
     were taken out again: with the bench mended (3.) the floating off units give clean,
     monotonic sweeps, and held off units would load the dummy input with up to 210 fF that the
     signal input does not have.
  3. Fix: every operating point by ngspice's transient op alone (`optran 0 0 0 100n 60u 0`),
     the code set through the bench's parameters and a reset (the transient op reads the trim
     sources' PWL, not an altered dc), and the loop's state printed and checked before each
     AC analysis (|op - on| <= 5 mV, vg in 0.46-0.92 V), so a code whose loop is not settled
     fails the bench. With that, the fixed plate at 14.5 um centres the range on the corners'
     spread: best codes 3 / 1 / 6, rejection 39.9 / 37.9 / 42.1 dB at tt / ss / ff. The
     default code of the receiver's benches is now 3 (was 4).

## Crossings of the ranges

Recorded by `make crossings` (doc/crossings.md) on the design with the drawn core and the
balanced ocl_ota. Both misses were mended later (the entries after them); `make crossings` on
1ee9eba has no miss left (the step into the dark at slow and hot, which is no row, stays on the
pending list):

- **ocl_step does not settle at slow and hot (ss, 85 C, 1.62 V) and at ff with res and cap
  high** (the 0 -> 10 uA step: 24.999 us, a lower bound). The up slew (0.75 uA into 20-22 pF)
  takes 6 us, stops 0.65 V late and leaves op - on at +0.35 / +0.47 V, just past the window;
  the slow loop (tau about 5 us there) then needs 12-13 us more. The error at the interval's
  end still drifts by 8 mV over 2 us, so the measure's drift guard flags it; without the guard
  it would read about 20.3 us at slow and hot, still over the 20 us row. Cause: the up path's
  turn-off delay at hot (its detector's long-L copies). Next: turn the up path off earlier (its
  window edge further out) or faster.
- **The fda's second-stage common-mode loop saturates at ss with res and cap low** (fda_loop:
  output CM 1.40 V, stage-2 loop gain -69 dB, no unity crossing, so no phase margin). Cause, as
  read from the stage's sizes: the reference vref (10 uA through a resistor) falls with the
  resistor corner, the stage's input CM with it, its tails leave saturation, and its fixed
  loads (5.2 x the pb diode) then carry more than the tails: the CMFB-driven loads cannot
  give less than nothing. Next: a smaller fixed share (about 4.5 x) and a larger CMFB share, or
  vref from a V_GS-referenced source.
- **Mended, first attempt: vref from a V_GS-referenced source.** The operating point of
  fda_ac's circuit at ss_rc_low (printed device by device) showed the chain starting in stage
  1: vref = 10 uA x 100 kohm fell to 0.76 V (res low, -40 C), stage 1's CMFB pair (lvt, V_GS
  0.70 V) left its tail 66 mV (triode: 12 of 20 uA), so stage 1's output CM sat 40 mV under
  vref, at 0.72 V; stage 2's pair sources then sat at 77 mV, its tails in triode at 42 uA,
  its fixed loads pushed to their edge at the same 42 uA, the CMFB-driven loads off and the
  outputs at 1.40 V. A fixed share of 4.5 x (45 uA) would still outrun those 42 uA. Fix in
  spice/fda.sp: vref = V_GS of an nfet_01v8 diode at the tails' density (4/2 at 10 uA) + 10
  uA x 24 kohm, so every lvt pair on vref keeps its tail's V_DS over corners; same current,
  no other device changed. vref in the same operating point: 0.96-1.07 V over tt, ss, ff, the
  three crossings' corners and ff at 1.62 V / ss at 1.98 V (was 0.76-1.31 V); stage 2's
  tails at V_DS 0.27 V at ss_rc_low. `signoff sim` fda_loop and fda_ac, each at one of those
  eight corners (the crossings through scripts/crossings.toml): at ss_rc_low output CM 0.945
  V, phase margin 83.1 deg (stage 2: 87.0 deg, loop gain 16.3 dB); worst phase margin 62.4
  deg, at ff_rc_high; gain 19.2-21.2 dB, -3 dB 66-91 MHz, 280-301 uA over the eight.
- **Mended: ocl_step at slow-hot and at ff with res and cap high** (three attempts; each a
  design run of ocl_step's deck as `signoff sim` writes it for the corner, with the ocl_ota
  subcircuit swapped and vg, X, the detector's nodes and the currents into X saved; the kept
  state then by `signoff sim` at the eight corners). Cause, read from that design run at
  ss_hot on the unchanged block: during the 7 us up slew the detector's op side carries
  nothing, so its pfet diode node (88 long-L units of 1/4) climbs 0.24 V towards vdda (1.25 to
  1.48 V) and its nfet copy's diode falls 0.22 V; when op - on comes back both must be
  recharged before that side's copy cancels the other. The up path still sank 0.63 uA at
  op - on = -0.19 V and 0.25 uA at +0.17 V. After it stopped, op - on rose about 0.2 V more
  (R_s and R_sp, 22 res_high_po units each with their substrate capacitance, deliver the
  slew's error for about 2 us; the up limiter's source node charges from X; X returns to P),
  landing at +0.38 V (ss_hot; +0.48 V at ff_rc_high, where the down path fired once).
  1. Faster: a keep-alive current through each side's diode (ib-biased nfets: eight and four
     2/8 bias units in series, about 0.06 and 0.12 uA; 1.5/16; 2/16, 0.26 uA in the detector's
     operating point; one 2/8 unit, about 0.5 uA). 0.06 and 0.12 uA: the 0 -> 10 uA step at
     ss_hot still not settled (24.999 us). 2/16: the node moves 65 mV; light steps 18.13 /
     18.60 us at ss_hot / ff_rc_high, 15.02 / 16.19 at tt / ss; the dark step (15 -> 0 uA, not
     a row) at ss_hot not settled in 25 us (15.08 us before): its down slew overshoots to
     -0.63 V and the up path's return now stops at -0.24 V, near the window's edge, where it
     stopped at -0.15 V before, and the dark loop (time constant about 9 us there) does not
     close the rest in 20 us. 1.5/16: 18.43 / 18.80 us, dark at ss_hot still not settled;
     0.5 uA: 17.49 / 18.18 us, dark not settled at both crossings. Kept: 2/16 (below).
  2. Earlier: the up side's I_off raised (0.31, 0.35, 0.40 uA for 0.27; the up edge further
     out). 0.31 and 0.35 uA: neither ss_hot step into light settled. 0.40 uA: light steps
     7.9-18.2 us at the eight corners, but the dark step not settled at ss, ss_hot, ff_rc_high
     and both supply crossings (the up path's return stops at the far edge). With the
     keep-alive: 16.20 us at ss_hot, dark not settled. With the keep-alive and a proportional
     down path (x16 for x40: about 2 uA, below its limiter) every step settled at every corner
     (light 8.2-16.1 us, dark 13.3-17.6 us), but the planted strong up path then settled too
     (9.2 / 9.7 us at tt / ss): the soft down path stops the hunting that the row catches.
     Rejected.
  3. Faster still: the detector's pfet units at 0.5/2 for 1/4 (a quarter of the diode node's
     capacitance) with the 0.25 uA keep-alive: light 10.1-17.5 us at the eight corners, dark
     not settled at ss_hot and ff_rc_high; with the up side's I_off lowered to 0.21 uA as well
     both crossings settled (light 17.72 / 18.06, dark 16.84 / 16.29 us), but the up edge moves
     in to -0.21 to -0.27 V (DC sweeps of the detector alone, tt to ff_rc_high; -0.30 to -0.38 V
     before), towards the data's +-0.15 V and the offset bench's +-250 nA triangle, with twice
     the units' mismatch. Rejected.
  Kept: 1 with 2/16 (MNK1/MNK2; the window's edges move by 0.2 mV in the DC sweep at tt).
  `signoff sim` ocl_step, settle_us / settle_dark_us: tt 15.00 / 13.39, ss 16.16 / 16.59, ff
  13.76 / 10.89, ss_hot 18.06 / 25.00 (dark not settled, a lower bound), ff_rc_high 18.58 /
  17.10, ff at 1.62 V 13.88 / 13.05, ss at 1.98 V 16.00 / 15.59, ss_rc_low 11.16 / 9.64 (before,
  the same runs on the unchanged block: 15.48 / 4.96, 17.71 / 12.16, 15.89 / 4.11, 24.999 /
  15.08, 24.999 / 11.22, 10.52 / 5.64, 16.48 / 10.61, 12.44 / 3.72; those ran with the benches'
  trim code 4, the kept block's with code 3, the benches' default since: the unchanged block
  with code 3 gives 24.999 / 15.08 and 24.999 / 11.22 at ss_hot and ff_rc_high). The dark step
  takes longer at every corner (9.6-17.1 us where it settles; the up path's return no longer
  stops late, as read at ss_hot), and at slow-hot it does not settle in the bench's 25 us:
  still open. ocl_loop phase margins 76.7 / 74.7 / 79.2 deg slow and 71.8 / 69.8 / 74.6 deg fast
  at tt / ss / ff; rx at tt: 0 errors, pwd 3.84 %, wake 7.16 us; offset at tt, 30 seeds:
  0.33-5.42 nA (sigma 1.47 nA); the planted strong up path still misses the row (ocl_step at
  tt in a patched copy: 24.999 us).

## The offset loop for a real room and a real supply

- **vg followed vdda** (the review of the brief built, E1: 8.4 nA/mV at pd_in at 1 MHz, 46 at
  19 MHz; psr at tt / ss / ff on the old block: 42.4 / 36.1 / 52.8 nA/mV, worst at 10 MHz).
  Cause: ocl_ota's second stage was a pfet on vdda with a Miller capacitor to vg, so above the
  amplifier's pole vg sat a diode's drop below vdda; the replica's gate is filtered to vssa,
  so nothing cancelled it. Fix: a one-stage current-mirror amplifier whose output node vg is
  held by C_L (4 pF MIM to vssa) and the sink's gate, its pull-up a pfet copy of a diode at vdda
  (whose V_SG does not follow the ripple), its pull-down an nfet mirror on vssa: psr 0.68 /
  0.71 / 0.81 nA/mV at the trimmed codes. A low-pass from the amplifier to the sink's gate was
  not taken: for 2 nA/mV at 1 MHz its pole would sit near 245 kHz, below the corner the loop
  now needs for lamp flicker.
- **psr read 4.6 / 3.8 nA/mV at ss / ff with pd_ret's ripple** (psr, first cut of the bench,
  trim code 3 at every corner). Cause: the photodiode's 0.57 pF against the dummy array at a
  code that is the best at tt only. Fix: the bench trims first, as the datasheet's procedure
  sets a die (codes 3 / 1 / 6, as the trim search): 0.50 / 0.44 / 0.66 nA/mV for that case.
- **pwd 7.5 % with the first decision-directed cut** (rx at tt: 0 wrong cells, wake 9.4 us;
  3.8 % before the loop's change). The loop's corner went from 35 kHz to 758 kHz for lamp
  flicker, with a current R_s I_dd = 76 mV (0.43 of the data's half swing) steered by the
  comparator's decision into the integrator's summing node. Cause: the data's share left in
  the loop's error drooped the longest runs (the mid-cell residual of the fitted levels was
  35 mV rms against 13 mV before, read from rx.raw); the slew path played no part (ammeters in
  its two outputs, a design run: under 7 nA in the steady window). A level of 0.67 (I_dd up by
  8/5): pwd 5.9 %. The steered current also made the loop rest at op - on = +-R_s I_dd without
  data, with the comparator held on one side, and a signal whose half swing fell short of that
  level plus the half hysteresis could never pull it back (by analysis).
  Fix: the decision high-passed (capacitive dividers and R_D into the summing node and its
  twin, 3 us), so that a held decision injects nothing: no rest away from V_os and no weak
  signal held; at a level of 0.63 of the swing (ota_dc dd_mv 110 mV, the fitted half swing
  164 mV): pwd 4.31 %, wake 7.60 us (rx at tt). A level of about 0.95 (C_D 12 um for 9.5 um)
  gave 8.23 %: the loop then chases the data the other way.
- **The window detector's comparison stage deleted** (c66801e, an edit of ocl_ota's comments
  whose span held the detector's copies, diodes, I_off sinks and keep-alive: the up and down
  limiters' gates x1 and x2 were left floating). Found by the model's ota bench (ota_dc's
  systematic offset read -798 mV at tt), not by a row: the runs in between gave figures
  (offset's 30 seeds, false_state, tia_noise) and an operating point of the noise fixture that
  stopped off the settled loop. Fix: the devices restored as they were (their lines equal to
  5d048f0's), every run in between made again. The lesson kept: a comment edit of a netlist is
  checked by comparing its device lines before and after.
- **An analog (soft) restoration in place of the decided one** (two design runs outside the
  committed tree). The decision's hysteresis on rxd with no data (below) and the weak-signal
  hold led to a try of a restoration driven by a limiter of op - on (an nfet_01v8_lvt pair,
  split tails of 7.5 uA, a res_high_po degeneration, resistor loads) through the same high-passed
  dividers, so that a small signal is restored in proportion and only a large one at the full
  level. With a light degeneration (0.35 x 5 um; the small-signal share 0.72 of the level) rx at
  tt gave pwd 6.1 %, wake 7.6 us, and at 0.1 uA pp 0 wrong cells (pwd 25 %), and the trim
  procedure on rxd picked code 3; but the limiter's gain sits inside the loop, and ocl_loop's
  slow phase margin fell to 29.9 deg at ss. With a heavier one (0.35 x 14 um; the share 0.54 /
  0.60 / 0.49, the level 124 / 127 / 116 mV at tt / ss / ff, ota_dc) the margins came back (77.5
  / 79.2 / 74.8 deg slow, 71.1 / 74.8 / 67.3 deg fast) but the loop's corner fell to 342 / 264 /
  423 kHz: flicker 12.8 % at tt (case 3) and 16.6 % at ss (case 2, past the 15 % row), and the
  trim procedure on rxd was still undecided at tt (codes 3 and 4 above 400 mV). Not taken: the
  decided restoration stays, and the trim procedure holds the fast mode (below).
- **The trim procedure on rxd undecided with the restoration** (the review of the loop for a room
  and a supply, L1). With no data the decided level acts on rxd as a hysteresis of about its
  own size, so near the best code the 1 MHz disturbance never pulls rxd over within the run.
  Fix: the procedure runs with the loop held in its fast mode (clk stopped once pwr has risen,
  so the sequencer holds fast), where the restoration is off; trim_rxd at tt picks code 3 as
  the AC search.
- **The model bench failed at ff** (CI on 208a6c4: Gm 1359.9 nS and C_int 13.79 pF). Cause: its
  ota fit took C_int from the current in through inn, which with P on the midpoint also feeds
  R_b into C_P. Fix: C_int from the current in R_s alone, read as a lone unit of the same
  res_high_po: bw_err 9.61 / 3.97 / 10.17 % at tt / ss / ff (model, 5ce6832's tree).
- **Two planted faults stopped serving** (CI on 208a6c4): ota_strong_up_slew's context had
  changed with ocl_ota's comments, so the patch no longer applied; top_wire_load_slip applied
  only with fuzz (the decision's wire load sits next to its lines) and could catch nothing, as
  model_bandwidth failed at ff without it (above). Fix: both patches made again from the
  current files, the same slips.
- **Valid data only from the switch to the slow mode** (rx on 5ce6832's tree: wake 9.553 /
  9.554 / 9.552 us at tt / ss / ff, where the linear 35 kHz loop gave 7.16 / 6.73 / 7.16 us; the
  review of the loop for a room and a supply, L2). Cause: in the fast mode the restoration is
  off and the loop's corner (0.92-1.21 MHz) droops the data's runs, pulses up to 50 % of UI
  wrong from about 3.5 us after en to the switch at 9.13 us; then two pulses of 29 and 27 % (tt)
  as the restoration starts and the mode switch's charge settles. A variant with R_x, R_xa and
  R_xb fixed on the fda's side and only their far ends switched (small transmission gates at X
  and P, so the poly's charge is not dumped into the summing nodes; design runs of rx) gave
  9.336 us at tt (the two pulses within 15 %) and the same 9.554 us at ss, and ocl_loop at ff
  63.3 / 52.3 deg: not taken for 0.2 us at one corner. The wake row (20 us) is met; the
  datasheet states the window of distorted edges.
- **CI counted the project's rows file as a configuration** (CI on 208a6c4: "1 of 3
  configurations signed off or open"). Cause: .ci/run counted every signoff/*.toml but the
  limits files, so signoff/boltrx.rows.toml, which signoff/boltrx.toml includes and no
  `signoff run` judges, was taken for a third configuration with no verdict; CI would have
  failed with both sign-offs passing. Fix: the rows file is left out of the count as the limits
  files are.
