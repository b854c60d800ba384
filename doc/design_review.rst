boltrx design review
====================

The plan (the architecture with its budgets) was reviewed before any circuit by reviewers who
had only the specification and the plan, working concrete cases by hand. Each finding below
was recomputed; its fix is in the architecture. Later cases, found by reading the plan and the
specification, stand at the end (S1, S2). The last column names the run that covers each one;
"pending" there means the run is on the pending list (``signoff/pending``) and has not been
made yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - Wake at 10 uA: a linear Gm of about 110 nS on 10 pF moves vg at about 3 mV/us, so vg
       needs about 0.3 ms to reach the 10 uA level, not 20 us.
     - blocks wake, function, pwd
     - slew path in ``ocl_ota`` (extra current into C_int outside a window wider than the
       data swing, both modes); vg parks at vdda in power-down; the wake timeline counts
       bias, slew and linear settling.
     - ``rx`` from power-down (wake_us, every corner); ``ota_dc`` prints the slew currents
       (islew_up_ua, islew_dn_ua) and vg's slew rate (dvg_dt_v_per_us) at every corner
   * - R2
     - A weak-inversion OTA is linear to about 67 mV, but op-on carries 150 mV of data: the
       OTA integrates the sign of the error and the loop runs about 7 times slower.
     - blocks wake
     - Gm set by a kit resistor (degenerated nfet_01v8_lvt pair) and a mirror division,
       linear over at least 0.3 V.
     - ``ota_dc`` (lin_range_v); ``ocl_loop`` with data present: the corner from vg's settling
       after a 120 nA background step under the rx pattern (fhp_data_slow_khz,
       fhp_data_fast_khz), against the small-signal fhp_slow_khz and fhp_fast_khz
   * - R3
     - A fixed-current weak-inversion Gm goes as 1/T and gm_sink as the root of mobility: the
       loop gain spreads 2:1 over temperature against a 25-30 kHz window.
     - degrades wake at ff, pwd at ss
     - resistor-defined Gm; f_HP given as ranges over corners (slow 25-40 kHz, fast
       80-120 kHz), settling checked at the low end and wander at the high end.
     - ``ocl_loop`` fhp_slow_khz and fhp_fast_khz (small-signal) and the same with data present,
       at every corner; ``rx`` at every corner
   * - R4
     - Fast-to-slow switch: the fast-mode ripple of a 3-UI run (37-61 nA) decays at 25 kHz only
       to 10-18 nA by 20 us.
     - blocks wake at tt
     - f_HP,fast 80-120 kHz with the slew path, N_FAST from the settling (90 clocks); fallback
       a tapered Gm change, still two modes.
     - ``rx`` wake_us at every corner
   * - R5
     - Distortion at ss with a 6 MHz chain: 8.4 nA rms over a 5.7 nA/ns edge gives 2.1 ns of
       pulse-width jitter, 5.4 % UI at 2.8 sigma; the sum reaches 16.4-16.7 %.
     - blocks pwd
     - chain of at least 9 MHz at every corner, comparator skew of at most 1 ns, noise
       budgeted at 2.8 sigma.
     - ``rx`` pwd_pct with seeded noise sized from ``tia_noise``, every corner
   * - R6
     - A die at the worst offset seed (about 12 nA) adds 4.2 ns (3.9 % UI) to every pulse;
       the pwd row runs without mismatch.
     - degrades margin
     - a random-offset line in the distortion budget.
     - pending: ``rx`` at the worst offset seed (recorded make target, not built yet)
   * - R7
     - Power-down at ff: pulling the 10 uA ibias diode node to vssa passes 10 uA, five times
       the 2 uA row.
     - blocks powerdown
     - pwr = 0 opens the ibias input with a series switch; the figure counts I(vdda) + I(vddd)
       + I(ibias).
     - ``pdown`` (idd_ua counts the ibias ammeter)
   * - R8
     - Power-down with clk running: about 14 flops and their clock net switch about 3 uA at ff;
       a d_cosim sequencer draws nothing, so the bench would pass while the macro fails.
     - blocks powerdown, hidden
     - the kit clock gate on clk, enabled by en; ``pdown`` runs with clk toggling and the gate
       as kit transistors; the synthesised sequencer as kit transistors once the flow exists.
     - ``pdown`` with clk toggling: the kit clock gate and the routed sequencer as kit
       transistors (``spice/seq.sp``, from the stock flow by ``make seq-netlist``); the design
       bench ``seq_gates`` checks the gates' sequence (pwr after 2 clocks, fast for 90)
   * - R9
     - Dark wake (0 uA): the sink's gm drops 3.7 times, the loop settles in 50-80 us, and a
       count-based ready flag would rise on an unsettled loop.
     - degrades margin
     - pedestal I0 of about 2 uA; no count-based ready pin.
     - ``make robustness`` (recorded, doc/robustness.md): ``rx`` at tt in the dark and at 15 uA,
       no wrong cell, wake 6.9 and 6.7 us (on 850d185); ``ocl_step`` steps into and out of the dark at every corner (into
       the dark 13.4 / 16.6 / 10.9 us at tt / ss / ff; at the crossing ss/85 C/1.62 V with res
       and cap high it does not settle in 25 us, on the pending list)
   * - R10
     - A 1 ns runt on en: analog blocks on raw en power down while the sequencer may not reset,
       leaving slow mode with a large loop error.
     - degrades margin
     - en clears every sequencer flop asynchronously, release synchronised by two flops; the
       analog power-down follows pwr, the synchroniser's output.
     - ``seq_bench`` (runts low and high on en against a reference model, in Icarus behind the
       kit clock gate's model); ``rx`` with an en runt is pending
   * - R11
     - Trim at ff (cap low): the top code gives about 0.582 pF; the pd_in route loads the
       signal side only; a 10 fF unit would leave the top code at 0.548 pF.
     - degrades the stretch row
     - a fixed plate plus 30 fF units; equal routes on pd_in and the dummy input.
     - ``trim`` at every corner (best_code, rejection_db)
   * - S1
     - The slew path crosses its own window faster than the loop responds: at 0.5-1 V/us and
       gm_sink of 100 uS the sink current moves 50-100 nA/ns, so a window of +-0.5 uA is
       crossed in 10-20 ns, less than the chain's delay, and the loop hunts. The small-signal
       phase margins do not show it.
     - blocks wake
     - the slew current is tapered (it grows smoothly from zero at the window's edge) and
       limited, so that within the loop's delay the sink current moves well under the
       window's width.
     - held for the first cut: ``rx`` hunted at 640 kHz with 4 uA both ways (doc/failures.md);
       fixed by a weak up path (0.75 uA) beside the strong down path. Covered by ``rx`` at
       every corner and by the project's own row ``ocl_step_settle`` (``ocl_step``: background
       steps 10 -> 15 -> 0 -> 10 uA, settling within 20 us, no hunting)
   * - S2
     - The trim procedure reads op-on, which is no pin; a user sees only rxd, after a
       comparator whose input noise (about 6 mV rms) can toggle it with no disturbance, so a
       "quiet rxd" search can give no code or a wrong one.
     - degrades the stretch row; the datasheet's procedure
     - the user's procedure is stated on rxd: for each code, find the disturbance amplitude at
       which rxd starts to follow it, and keep the code that needs the largest.
     - ``trim`` (AC search at every corner) and the project's own row ``trim_procedure``
       (``trim_rxd``: the rxd procedure, transient with seeded noise, one run a code, must pick
       the AC search's code; at tt it does, code 4)

Review of the first circuit
---------------------------

One reviewer read the first circuit's netlists, benches and measurements against the
specification and confirmed what it could by single-bench runs.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - D1
     - Offset: the ota's V_os = eps * I_t * R_eff / 2 with eps about 9.5 % (2-unit outputs on
       44-unit diodes in weak inversion) gives 26 nA sigma at pd_in; rx at the worst of the 30
       offset seeds (-91 nA) gave pwd_pct 28.8 % and no valid data within 50 us.
     - blocks offset, and pwd and wake on a real die
     - a new ``ocl_ota``: a balanced active-RC integrator whose offset is its amplifier's,
       referenced to the fda outputs' common mode, reviewed before it was built (O1-O7 below).
     - ``offset`` (30 seeds, tt); ``make recorded``: ``rx`` at the worst seed of each sign
       (doc/recorded.md)
   * - D2
     - Trim at the corners: the MIM moves -12 % / +13 % while the photodiode stays at 0.57 pF;
       once drawn, a pd_in route that loads the signal input alone costs about 5 dB; the trim
       figure was referred to a constant 0.57 pF.
     - degrades the stretch row after extraction
     - the drawn core with matched routes and wells on both inputs, their capacitance read
       from the extraction; the rejection referred to the simulated current through the
       photodiode model (``boltrx.trim``).
     - ``trim`` at every corner on the extracted core; ``core_ac`` prints both inputs'
       extracted capacitance
   * - D3
     - ``ocl_step`` judged settling in a band around zero, not around the settled value: a
       die's offset made the band one-sided.
     - degrades margin; a figure that measured the wrong thing
     - settling judged against each interval's final mean, with a guard against a decay
       still running at the interval's end.
     - ``ocl_step`` at every corner; tests/test_step.py (offsets of both signs, a slow decay)
   * - D4
     - The noise deck and the failure log said ngspice's integrated totals read 1e8 too high;
       the same deck gives in_rms_na 5.2706 and inoise_total 5.2759 nA.
     - cosmetic; a false claim
     - comment and failure entry corrected; the deck prints ngspice's total beside its own.
     - ``tia_noise`` (its check line)
   * - D5
     - The model's dummy array was fixed at 0.58 pF at every corner; rx and the model sized
       their seeded noise from the tt noise at every corner.
     - cosmetic now; wrong once a row uses them
     - the model takes c_dum and the input noise from its own core runs at the corner;
       ``rx`` sizes its noise from a .noise run of its own at the corner.
     - ``model`` (prints c_dum and the noise it used); ``rx``
   * - D6
     - rxd gave a full-swing pulse of about 6 ns 0.24 us after en rose, before any data.
     - degrades the product
     - the comparator holds its output low for about 0.7 us after pwr rises (an RC hold into
       its first inverter, which becomes a NOR).
     - ``rx`` prints early_edges (rxd edges within 1.5 us of enable); ``cmp_tran`` keeps its
       delays and skew

Review of the new offset-cancellation integrator
------------------------------------------------

Before it was built, the proposal for the new ``ocl_ota`` (an active-RC integrator referenced
to the fda outputs' midpoint) was given, with the specification and the plan only, to a
reviewer who had no part in it, to break it on offset, linear range with data present, the
corner spread of f_HP, slew at wake and hunting. The reviewer worked by hand and with a few
single-device ngspice runs of the kit; it ran no whole-block transient. Its findings, and what
became of each:

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - O1
     - With R_x parked on the midpoint in slow mode, the amplifier's offset reaches op - on
       multiplied by 2 (1 + R_s/R_x) = 5.1, not 1.
     - blocks offset as budgeted
     - R_x parked on X itself (no current); then the + input made the balanced twin of X
       (R_sp onto C_P), so the offset reaches op - on once.
     - ``offset`` (30 seeds, tt); ``ota_dc`` (vos_mv, amp_vos_mv)
   * - O2
     - An nfet second stage leaves the first stage's mirror at unequal drain voltages:
       -32 mV of systematic offset at ff/85 C (about -160 nA at pd_in).
     - blocks offset and pwd
     - a pfet_01v8_lvt second stage at the mirror diode's L and current density.
     - ``ota_dc`` (vos_mv at tt, ss, ff: 0.14 / 0.02 / 1.0 mV)
   * - O3
     - A pfet_01v8_lvt slew source on X leaks 4.6 nA at ff/85 C: 57 nA at pd_in.
     - blocks offset and pwd
     - regular-Vt pfet_01v8 and nfet_01v8 on X; the down path's idle diode held at vdda.
     - ``ota_dc`` at ff (vos_mv)
   * - O4
     - At wake the + input starts at vdda, above the amplifier's input range: it drives vg to
       vssa, and the weak up path needs about 15 us to return.
     - blocks wake
     - the block's own enable is pwr delayed by an RC (2 us); until then vg stays parked and
       the + input is precharged to the fda outputs' common mode.
     - ``rx`` wake_us at every corner; ``ota_dc`` (ten_us)
   * - O5
     - With a fast/slow ratio of 2.5 the f_HP targets (25-40 and 80-120 kHz) cannot both hold
       over gm_sink's and the MIM's spread.
     - degrades margin
     - ratio 3.27 (R_s / R_x = 22 / 10 units).
     - ``ocl_loop`` fhp_slow_khz, fhp_fast_khz at every corner
   * - O6
     - The amplifier's noise at vg, through gm_sink: 4.4-7 nA rms at pd_in with the proposal's
       gm1, not 2.3.
     - degrades margin (the row is 10 nA)
     - a 60/2 lvt pair in weak inversion (gm1 118 uS); still 23 nV/rtHz at 1 MHz (the kit's
       channel noise): 4.3 / 3.1 / 5.5 nA at pd_in as an estimate; the noise row's bench holds
       the core alone with a stand-in for vg, and does not count it.
     - ``ota_dc`` (in_ota_na, an estimate); on the pending list as noise_with_ota
   * - O7
     - The stated gain-bandwidth was inconsistent with the stated second pole.
     - cosmetic
     - C_c and R_z sized by a loop-gain run of the amplifier inside the integrator.
     - a Tian run of a copy of the block (design run, 72-100 deg at tt, ss, ff)

Found in building it: with the + input on the outputs' midpoint, the fda outputs' common mode
reached vg at unity, and its 10 mV excursion while op - on sat at the fda's limit during a slew
kept ``ocl_step`` from settling at ss; the balanced + input (above, O1) took it out
(doc/failures.md).

Review of the brief built
-------------------------

One reviewer read the landed netlists, benches, layout script and datasheet of the receiver that
met every row at tt, ss and ff with the core drawn and extracted, and confirmed two findings by
runs of its own (an AC run of the core fixture with the loop closed, a ten-line deck, the
receiver with ripple on vdda). What became of each:

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - E1
     - Supply ripple reached pd_in through the sink's gate: ``ocl_ota``'s pfet second stage
       with its Miller capacitor made vg follow vdda above the amplifier's pole, 8.4 nA/mV at
       pd_in at 1 MHz and 46 at 19 MHz (tt); 20 mV pp of 1 MHz ripple took pwd to 20.5 %.
     - blocks pwd under ordinary ripple
     - a one-stage current-mirror amplifier whose output node vg is held by C_L to vssa, its
       pull-up a copy of a diode at vdda, its pull-down an nfet mirror on vssa (a low-pass to
       the sink's gate would have capped the loop's corner near 60 kHz, too low for lamp
       flicker); the datasheet states the ripple tolerated and that the trim procedure's
       disturbance goes on pd_ret alone.
     - the project's row ``psr`` (benches/psr.sp: vdda alone and vdda with pd_ret, referred
       to pd_in, 100 kHz-10 MHz, at the trimmed code, every corner); ``make ripple``
       (doc/ripple.md: rx with 20 mV pp at 1, 3 and 10 MHz at tt and ss, and on vdda with
       pd_ret at tt)
   * - E2
     - The loop had a second DC solution, op - on at the fda's negative limit (-853 mV) with
       vg at 0.554 V, inside the range the benches checked; whether it holds was not shown,
       and the dark step did not settle in 25 us at slow-hot.
     - potentially blocks function
     - shown for the new loop at tt, ss, ff and slow-hot from ngspice's plain operating point
       and from the forced state, with and without data (see the run).
     - the project's row ``false_state`` (benches/false_state.sp); ``make false-state``
       (doc/false_state.md, 200 us runs); ``make robustness`` (rx in the dark at tt, ss, ff:
       0 wrong cells); ``ocl_step`` at ss_hot (``make crossings``):
       the dark step settles in 7.6 us
   * - E3
     - rx's seeded noise could fall back silently to a constant when the noise fixture had not
       settled (alterparam with an unset variable).
     - a figure that can be wrong unflagged
     - the deck stops before its transient (no raw file, so no figure) when the noise was not
       sized, and its noise parameter has no fallback value.
     - tests/test_rx_noise.py (an unsettled fixture, no fixture, a settled one, by ngspice)
   * - E4
     - The datasheet said the wake-up was 7.7 us at each corner against rows of 7.16 / 6.73 /
       7.16 us, and that no edge came before the loop had settled, while rx at tt gave rxd
       edges from 5.19 us.
     - misleading datasheet
     - rxd is not held (a hold until the loop has settled would need a settled-error flag, a
       later mode); the datasheet states the window of edges before valid data at each corner
       from the runs, and its wake-up text is rewritten from the rows.
     - ``rx`` prints ``edges_before_valid`` and their times on its log

Review of the loop for a room and a supply
------------------------------------------

One reviewer with no part in the loop's design read ``ocl_ota`` with the decision-directed
restoration, its benches, the planted faults and the datasheet (on 208a6c4), and ran single
benches of its own (rx at tt and ss, rx with a weaker signal, the trim procedure on rxd at tt).
The figures in the second column are the reviewer's runs; those in the last two are the
project's, named there. What became of each:

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - L1
     - With no data the restoration acts on rxd as a hysteresis of about its own level, so in
       the slow mode the trim procedure on rxd is undecided: near the best code rxd never
       follows the 1 MHz disturbance within the run (the row ``trim_procedure`` fails). (With
       no data and no disturbance the noise flips the decision and op - on wanders over about
       +-0.3 V: rxd toggles 14-30 times in 100 us; ``make false-state``'s runs without data.)
     - blocks the trim procedure
     - the procedure runs with the loop held in its fast mode, where the restoration is off:
       clk stopped once pwr has risen, so the sequencer holds fast (the datasheet's trim
       procedure; benches/trim_rxd_bench.inc).
     - ``trim_rxd`` at tt: code 3, as the AC search (5ce6832's tree)
   * - L2
     - Valid data come only at the switch to the slow mode (9.2 us after en); pulses up to
       about 40 % of UI there at ss, read as the charge of R_x's and R_xa's, R_xb's poly dumped
       into X and P by the mode switch.
     - degrades the wake-up figure (the row, 20 us, is met)
     - not fixed: what sets the wake is mostly the fast mode itself, where the restoration is
       off and the loop's corner (0.92-1.21 MHz) droops the data's runs (rx at tt: pulses up to
       49 % of UI from 3.5 to 9.1 us after en; the switch at 9.13 us; then two pulses of 29 and
       27 %). A variant with R_x's far end switched at X and the poly left on the fda's side (no
       charge dumped) took the two pulses after the switch to 15 % and the wake at tt to
       9.336 us, and left it at 9.554 us at ss (design runs, rx): not taken for 0.2 us at one
       corner. The datasheet gives the wake-up at each corner and the edges before valid data.
     - ``rx`` wake_us and edges_before_valid at tt, ss, ff (9.55 us at each)
   * - L3
     - A signal weaker than the specification's 0.3 uA pp is held by the restoration: at
       0.1 uA pp over 10 uA, 171 wrong cells of 266 (the linear loop before it decoded that
       signal with none, pwd 24.9 %).
     - degrades margin below the specified signal
     - not fixed: the specified signal is decoded at every corner; a restoration in
       proportion to op - on (a limiter in place of the decision) kept 0.1 uA pp but lost
       either the slow phase margin (29.9 deg at ss) or the flicker row at ss (16.6 %;
       doc/failures.md). The datasheet states the weakest signal decoded.
     - ``make robustness`` (doc/robustness.md: rx at 0.2 and 0.1 uA pp, tt)
   * - L4
     - The planted fault ``ota_strong_up_slew`` no longer applied (its context had changed),
       and ``top_wire_load_slip`` applied only with fuzz; so neither guarded its row.
     - a gate that catches nothing
     - both patches made again from the current files, the same slips.
     - the faults' runs of ``signoff run`` (CI); ocl_step in a patched copy at tt
   * - L5
     - ``ocl_ota``'s text said the restoration's level tracks the data's swing over the
       passives' corners; it does not (V_dd / A 0.64 / 0.52 / 0.81 at tt / ss / ff by the
       reviewer's measure).
     - misleading text
     - the text corrected: the level is k vdda, a MIM ratio of the supply; 0.97 / 0.80 / 1.31
       of the data's half swing at tt / ss / ff (ota_dc's dd_mv against the median of each
       level of on - op in rx's steady window); its cost is read in the pwd at each corner.
     - ``rx`` pwd, ``flicker`` at tt, ss, ff; ``ota_dc`` dd_mv

Review of the plan after the brief
----------------------------------

One reviewer read the specification, the plan and the work items before they were handed out,
by hand calculation. Its findings were folded into the plan; the runs that cover them:

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - P1
     - A flicker residual of 0.1 uA alone costs 16-20 % of UI, and every linear high-pass
       droops a 3-UI run by 1 - exp(-2 pi f_HP 326 ns): no linear corner meets the flicker
       cases; the best tolerates about 4 / 1 / 0.5 % at 10 / 40 / 100 kHz.
     - blocks the flicker row
     - decision-directed restoration: the loop's corner raised to 0.68-0.87 MHz (slow mode),
       and the integrator takes the error less the decided data, at 0.8-1.3 of its half swing
       over the corners, high-passed at 53 kHz (so a held decision injects nothing); a signal
       much weaker than the specified one is held (L3 below).
     - the project's rows ``flicker`` and ``flicker_cells`` (benches/flicker.sp: 10 % at
       10 kHz, 5 % at 40 kHz, 2 % at 100 kHz, every corner); ``make records`` (the tolerance
       curve on the model, with its transistor checks)
   * - P2
     - The binding light step is the dark at slow-hot, where the sink's gm halves; a 2.5-3 uA
       up slew is what the planted fault ``ota_strong_up_slew`` plants.
     - blocks the step row
     - the loop's linear path, now 0.68-0.87 MHz (about half that in the dark), carries the recovery;
       the up slew path stays weak, and the fault stays a valid catch.
     - the project's row ``step_recovery`` (benches/step_recovery.sp, every corner; 3.18 us
       at ss_hot, ``make crossings``); the fault ``ota_strong_up_slew`` (ocl_step_settle)
   * - P3
     - The supply fix, a higher corner and a stronger slew pull the loop apart: a low-pass
       for 2 nA/mV at 1 MHz costs 24 deg at a 109 kHz crossover and 55 deg at 350 kHz.
     - blocks psr or the phase margins
     - the corner first (flicker), then a supply fix that costs the loop no pole (the output
       referred to vssa), then the slew (left weak); psr and both margins checked at every
       corner.
     - ``psr``; ``ocl_loop`` (pm_slow_deg, pm_fast_deg) at every corner
   * - P4
     - The comparator's driver and the sequencer's taps on vssd, the analog blocks on vssa,
       one substrate: extraction merges them.
     - blocks the drawn blocks' LVS
     - not yet built: the substrate policy comes before the comparator is drawn.
     - on the pending list (the blocks not drawn yet)
   * - P5
     - The inter-block wire loads would go with the drawn top; the 10 MHz clock lies in the
       receiver's band.
     - blocks the macro's figures
     - not yet built: the macro's extraction replaces the loads.
     - on the pending list (the macro not assembled yet)
