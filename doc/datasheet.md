# boltrx datasheet

Optical data receiver hard macro for a SKY130 microcontroller. It takes the photocurrent of an
off-macro photodiode and delivers on rxd a 1.8 V CMOS stream of biphase-mark data at 9.21 Mbaud
(4.605 Mbit/s, unit interval 108.6 ns), as in optical digital audio, under 0 to 15 uA of
ambient-light photocurrent, with power-down and a defined wake-up.

**Status and sources.** Every figure comes from ngspice with the sky130A kit's models and names
its run and its source:
- *extracted*: the drawn core (the two TIAs, the dummy array, the sink and its replica, their
  switches) as extracted from its layout, capacitance only, alone;
- *core extracted, rest schematic*: that netlist with every other block as its hand-written SPICE
  schematic (junction areas and estimated wire loads); the receiver's benches are of this kind;
- *schematic*: a bench with no drawn block in it;
- *model*: the receiver's Verilog-A model (model/boltrx_rx.va), its parameters fitted at each
  corner from block runs of the core extracted, rest schematic;
- *configured*: the sequencer's logic bench and the stock digital flow.
What is not met or not built stands on `signoff/pending` and is listed at the end.

## At a glance

| | typical (tt, 1.8 V, 27 C) | source |
|---|---|---|
| data rate | 9.21 Mbaud biphase-mark (108.6 ns UI) | specification |
| signal | 0.3 uA peak-to-peak over 0 to 15 uA of background | specification |
| transimpedance, bandwidth | 103 kohm, 23.5 MHz with the 0.57 pF photodiode | extracted (tia_ac) |
| input noise, 10 kHz-10 MHz, offset loop closed | 6.8 nA rms | core extracted, rest schematic (tia_noise) |
| pulse-width distortion | 4.1 % of UI | core extracted, rest schematic (rx) |
| offset after the loop, worst of 30 seeds | 6.1 nA | core extracted, rest schematic (offset) |
| wake-up to valid data | 9.6 us | core extracted, rest schematic (rx) |
| power receiving / power-down (ff, 85 C) | 1.21 mW / 0.72 uA | core extracted, rest schematic; the sequencer as routed gates in pdown (rx, pdown) |
| supply rejection, 100 kHz-10 MHz, at pd_in | 0.75 nA/mV (worst 1.09 at ss) | core extracted, rest schematic (psr) |
| lamp flicker on 10 uA: 10 % at 10 kHz, 5 % at 40 kHz, 2 % at 100 kHz | 0 wrong cells, pwd 6.5 % (worst 9.8 % at ff) | core extracted, rest schematic (flicker) |
| recovery after a 1 us step of the background (0-15 uA) | 2.2 us (worst 2.4 at ff) | core extracted, rest schematic (step_recovery) |
| area of the drawn core | 14 401 um^2 | layout |

Each figure is the bench named beside it at tt in the whole sign-off on 04a5885 named under
the electrical characteristics (the same figures as the single-bench runs on 5ce6832's tree,
whose circuits it holds).

## Block diagram

```
             pd_ret (photodiode cathode, held at vdda)
               |                         |
            [Cpd 0.57p]         [dummy_cap 0.46..0.67 pF, trim[2:0]]
               |                         |
  pd_in ----o--+--[tia]--tp--+   +--tn--[tia]--+--o      (dummy input)
            |                |   |             |
         [sink]          [fda: 2-stage, CMFB]  [replica sink, pedestal I0]
            ^                |   |
            |            op  +   +  on -----> [comparator + hysteresis] -> driver -> rxd
            |                |   |                        | decision (decn)
            +---- vg ---[ocl_ota: RC integrator of on-op less the decision, slew path] <- fast
                                                                          |
  clk --[kit clock gate, enabled by en]--> [seq (SystemVerilog)] ---------+--> pwr
  en  ------------------------------------> (async clear, synchronised release)
  ibias, pwr --> [bias: mirrors, power-down]
```

The dummy TIA is the signal TIA's twin and sees a trimmed capacitor equal to the photodiode's,
its far plate on the photodiode's return pin, so a disturbance on that pin reaches both paths
alike and cancels in tp - tn. The offset cancellation loop integrates the offset between the
two paths at the fda's output (on - op) onto vg, whose sink takes the background photocurrent
out of the signal input; a pedestal I0 in both inputs lets it correct offsets of either sign in
the dark. The loop is fast (its corner 0.68-0.87 MHz while receiving, ocl_loop) so that it
follows the flicker of lamps and steps of the light, and in its slow mode decision-directed: it
integrates on - op less the data that the comparator has decided, at a level of 0.8 to 1.3 of
the data's half swing over the corners (high-passed at 53 kHz, so a decision that stays put
injects nothing), so that its speed does not droop the data's longest runs. In the fast mode
(the wake's first 9 us) the restoration is off. Its output stage is referred to vssa, so
ripple on vdda does not reach the sink's gate.

## Pins

| pin | dir | domain | function | in power-down (en = 0) |
|---|---|---|---|---|
| vdda, vssa | supply | analog | 1.62 to 1.98 V | |
| vddd, vssd | supply | digital | sequencer and output driver, same range as vdda | |
| pd_in | in | analog | photodiode anode: the photocurrent enters here (signal plus 0 to 15 uA background); sits at about 0.69 V while receiving (tt) | held near vssa by the sink |
| pd_ret | in | analog | photodiode return: its cathode, held at vdda off-macro; the dummy array's far plates | no current but the photodiode's |
| ibias | in | analog | 10 uA reference current sourced into the macro from vdda; the pin sits at about 0.7-0.8 V | open (series switch) |
| clk | in | vddd | 10 MHz, may keep running in power-down | stopped inside by the clock gate |
| en | in | vddd | 1 receive, 0 power-down; asynchronous | 0 |
| trim[2:0] | in | vddd | dummy capacitance 0.46 pF + 30 fF x code; static | no effect |
| rxd | out | vddd | recovered biphase-mark stream, high for more light; drives one standard-cell input and 100 fF | low |

## Operating conditions

| condition | range | note |
|---|---|---|
| vdda, vddd | 1.62 to 1.98 V | the sign-off corners take both at the same value |
| temperature | -40 to 85 C | |
| photodiode | 0.57 pF, 100 Mohm (the bench model) | the trim range covers 0.46 to 0.67 pF less the input's own wiring |
| background photocurrent | 0 to 15 uA | 10 uA in the rows; 0 uA at tt, ss and ff and 15 uA at tt in doc/robustness.md (0 wrong cells) |
| data | 0.3 uA peak-to-peak, biphase-mark at 9.21 Mbaud | |
| ibias | 10 uA | sourced from vdda |
| clk | 10 MHz | sets the fast-mode time, 90 clocks |

Corners of the sign-off: tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high),
ff (1.98 V, 85 C, resistors and capacitors low). The crossings of these ranges (ff at 1.62 V,
ss at 1.98 V, ss at 85 C, ss with resistors and capacitors low, ff with them high) are recorded
in doc/crossings.md. The benches feed supplies through 1 ohm, ibias from a pfet mirror, clk and
en through kit inverters, and load rxd with a kit inverter and 100 fF.

## Electrical characteristics

<!-- results:start -->
From `signoff run signoff/core.toml` and `signoff run signoff/boltrx.toml` on commit 04a5885 (2026-12-21); worst value at each corner. Source: "extracted" is the drawn core's extracted netlist (capacitance only) alone; "core extracted, rest schematic" is that netlist with every other block as its SPICE schematic (junction areas and estimated wire loads); "schematic" has no drawn block in its bench; "configured" is the logic's bench and flow; "model, fitted from ..." is the Verilog-A model with its parameters fitted from block runs of that netlist at the same corner (model_bandwidth compares it with the same netlist's whole receiver). Rows on `signoff/pending` are open.

| row | figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|---|
| core_bandwidth | core_ac.bw_mhz (MHz) | >= 7 | 23.5 | 18.76 | 30.03 | extracted |
| function_typical | rx.errors (cells) | <= 0 | 0 | - | - | core extracted, rest schematic |
| function | rx.errors (cells) | <= 0 | 0 | 0 | 0 | core extracted, rest schematic |
| bandwidth | tia_ac.bw_mhz (MHz) | >= 7 | 23.5 | 18.76 | 30.03 | core extracted, rest schematic |
| noise | tia_noise.in_rms_na (nA rms) | >= 0 and <= 10 | 6.795 | 5.573 | 8.138 | core extracted, rest schematic |
| pwd | rx.pwd_pct (% of UI) | >= 0 and <= 15 | 4.12 | 5.247 | 6.908 | core extracted, rest schematic |
| offset | offset.offset_na (nA) | >= 0 and <= 30 | 6.091 (worst of 30) | - | - | core extracted, rest schematic |
| power | rx.power_mw (mW) | >= 0 and <= 4.5 | 1.214 | - | - | core extracted, rest schematic |
| wake | rx.wake_us (us) | >= 0 and <= 20 | 9.553 | 9.554 | 9.552 | core extracted, rest schematic |
| powerdown | pdown.idd_ua (uA) | >= 0 and <= 2 | - | - | 0.7176 | core extracted, rest schematic |
| trim_rejection | trim.rejection_db (dB) | >= 30 (stretch) | 39.41 | 37.69 | 40.98 | core extracted, rest schematic |
| tia_stability | tia_loop.pm_deg (deg) | >= 45 | 91.51 | 92.14 | 90.58 | core extracted, rest schematic |
| fda_cmfb_stability | fda_loop.pm_deg (deg) | >= 45 | 69.77 | 79.51 | 64.46 | schematic |
| ocl_stability_slow | ocl_loop.pm_slow_deg (deg) | >= 45 | 65.02 | 66.78 | 63.25 | core extracted, rest schematic |
| ocl_stability_fast | ocl_loop.pm_fast_deg (deg) | >= 45 | 54.47 | 56.83 | 52.02 | core extracted, rest schematic |
| model_bandwidth | model.bw_err_pct (%) | >= 0 and <= 15 | 9.61 | 3.97 | 10.17 | model, fitted from core extracted, rest schematic |
| model_decode | model.decode_errors (cells) | <= 0 (stretch) | - | - | 0 | model, fitted from core extracted, rest schematic |
| logic_bench | seq_bench.failures (failures) | <= 0 | 0 | - | - | configured |
| logic_routed | seq_flow.violations (violations) | <= 0 | 0 | - | - | configured |
| logic_setup_slow | seq_flow.setup_slack_slow_ns (ns) | >= 0 | 9.479 | - | - | configured |
| logic_hold_slow | seq_flow.hold_slack_slow_ns (ns) | >= 0 | 0.6354 | - | - | configured |
| logic_setup_fast | seq_flow.setup_slack_fast_ns (ns) | >= 0 | 9.834 | - | - | configured |
| logic_hold_fast | seq_flow.hold_slack_fast_ns (ns) | >= 0 | 0.1538 | - | - | configured |
| ocl_step_settle | ocl_step.settle_us (us) | >= 0 and <= 20 | 8.292 | 9.453 | 7.737 | core extracted, rest schematic |
| trim_procedure | trim_rxd.code_err (codes) | <= 0 | 0 | - | - | core extracted, rest schematic |
| flicker | flicker.pwd_pct (% of UI) | >= 0 and <= 15 | 6.479 (worst of 3 cases) | 8.172 (worst of 3 cases) | 9.843 (worst of 3 cases) | core extracted, rest schematic |
| flicker_cells | flicker.errors (cells) | <= 0 | 0 (worst of 3 cases) | 0 (worst of 3 cases) | 0 (worst of 3 cases) | core extracted, rest schematic |
| psr | psr.psr_na_per_mv (nA/mV) | >= 0 and <= 2 | 0.7536 | 1.091 | 0.8522 | core extracted, rest schematic |
| step_recovery | step_recovery.recover_us (us) | >= 0 and <= 5 | 2.211 | 2.201 | 2.428 | core extracted, rest schematic |
| false_state | false_state.valid_us (us) | >= 0 and <= 20 | 6.861 (worst of 2 cases) | 9.142 (worst of 2 cases) | 6.209 (worst of 2 cases) | core extracted, rest schematic |
<!-- results:end -->

Typical values not in a row (`signoff sim` of each bench at tt / ss / ff on 5ce6832's tree):
transimpedance 103.1 / 110.4 / 93.8 kohm (tia_ac, extracted core); the whole chain from
photocurrent to op - on, with the offset loop closed, -3 dB at 13.0 / 9.3 / 21.3 MHz against
its gain at 1 MHz, which sits just above the loop's corner (model's reference run on
transistors); supply power while receiving 1.21 / 1.06 / 1.36 mW (rx); the chain's latency to
rxd 21.0 / 21.7 / 20.4 ns (rx); the offset loop's corner 776 / 678 / 874 kHz in slow mode and
1060 / 918 / 1209 kHz in fast mode (ocl_loop, small-signal); the loop's settling after the
background steps 10 -> 15 -> 0 -> 10 uA with no data 8.3 / 9.5 / 7.7 us (ocl_step; the step into
the dark alone 6.3 / 5.9 / 6.3 us); the offset loop's false state (op - on forced to the fda's
negative limit, vg inside its range) left for valid data in 6.9 / 9.1 / 6.2 us, and from
ngspice's own operating point 2.5 / 2.5 / 2.3 us (false_state; 200 us runs with and without
data, and at slow-hot, in doc/false_state.md).

## How the figures are measured

- **Decoded cells, distortion, wake-up, power** (rx): the whole receiver on transistors, the
  sequencer through d_cosim behind the kit clock gate, wakes from power-down with en rising at
  1 us, under 10 uA of background plus 0.3 uA peak-to-peak biphase-mark data with preambles
  (benches/rx_pattern.sp, generated by `python3 -m boltrx.pattern`) and a seeded noise current
  whose density is the receiver's input noise at the run's own corner (tia_noise's .noise, the
  offset loop closed on transistors, run in the same session) plus the background's shot noise
  (an estimate: ngspice's devices make no noise in a transient). `python3 -m boltrx.measure rx`
  reads rxd: a cell (one UI) is decoded right when an rxd edge lies within half a UI of its
  boundary exactly where the pattern changes level (the chain's latency is found from the
  edges); a pulse's distortion is |width - n UI| / UI. The steady window starts 20 us after
  enable: errors counts its wrong cells, pwd_pct is its worst pulse, power_mw its mean supply
  power (vdda, vddd and the ibias current). wake_us runs from enable to the first cell boundary
  after which every cell is right and every pulse within 15 % of UI. early_edges counts rxd
  edges within 1.5 us of enable (0 at every corner). edges_before_valid counts the rxd edges
  from enable to the first valid cell (more than half a UI before its boundary), and the run's
  log lists their times: 35 / 33 / 35 at tt / ss / ff, from 3.48 / 3.86 / 3.30 us after enable
  up to just after the switch to the slow mode (`signoff sim` rx on 5ce6832's tree): in the fast
  mode the restoration is off and the loop's corner near 1 MHz droops the data's runs, so rxd
  carries the data there with pulses up to 50 % of UI wrong.
- **Offset** (offset): the analog chain with the kit's mismatch models, 30 fixed seeds at tt,
  receiving rx's data with 50 ns edges on 10 uA (no noise; a threshold can be read only while
  data is received: without data the restoration and the noise make op - on wander, and the
  loop's corner near 0.8 MHz servoes any slow test signal). on - op at the cells' middles is
  fitted to the data's half swing times the cell's sign plus the loop's residual; the trip
  level is half the sum of on - op's means at rxd's rising and at its falling edges (the
  comparator's delay and hysteresis cancel there); the offset is the trip level less the
  residual, referred to the input through the data's 0.15 uA half swing
  (`python3 -m boltrx.measure offset`, from 12 us to the run's end).
- **Bandwidth, transimpedance** (tia_ac; the core configuration's core_ac): AC on the
  extracted core with the 0.57 pF photodiode model at 10 uA, the fda as its load, the sink's
  gate from a quiet stand-in for the ota, trim code 3.
- **Noise** (tia_noise): .noise at the comparator's input (on - op, the fda's outputs) with the
  photocurrent source as input, 10 kHz to 10 MHz, on the extracted core with the offset loop
  closed on transistors (the fda and the ota in slow mode driving the sink's gate), so the ota's
  noise at vg is counted; the photocurrent's shot noise is not (the row excludes it). It is not
  read at tp - tn, because below the loop's corner the loop writes the fda's noise into the
  sink's current, which shows at tp - tn but never reaches the comparator. The deck checks that
  the loop's operating point is settled and that the kit's poly resistors make their thermal
  noise.
- **Phase margins**: the TIA's loop by Tian's probe placed inside a copy of the extracted core at
  its input devices' gates (tia_loop, boltrx/tia_loop.py); the fda's common-mode loops
  (fda_loop); the offset loop broken at vg by voltage injection (ocl_loop), each run's operating
  point checked to be the settled loop.
- **Power-down current** (pdown): I(vdda) + I(vddd) + I(ibias) averaged over the last
  microsecond of a transient with en low, clk toggling at 10 MHz into the kit clock gate, no
  photocurrent, and the sequencer as the stock flow routed it, in the kit's cells as
  transistors with its wires' capacitance (spice/seq.sp, `make seq-netlist`).
- **Loop settling after background steps** (ocl_step): the background steps 10 -> 15 -> 0 ->
  10 uA; the time from each step until op - on stays within 30 mV (30 nA at the input) of its
  final value.
- **Supply rejection** (psr): AC from vdda alone, and from vdda with pd_ret in phase (as pd_ret
  is held at vdda off-macro), to op - on, divided by the photocurrent's own response to op - on,
  100 kHz to 10 MHz, at the operating point of a 60 us transient of the powered receiver on
  10 uA (slow mode), trimmed first to the corner's best code as the trim procedure sets a die;
  the figure is the worst nA at pd_in per mV of ripple over the band.
- **Lamp flicker** (flicker): the whole receiver with rx's data and noise while the 10 uA
  background carries a sine, 10 % at 10 kHz, 5 % at 40 kHz or 2 % at 100 kHz (cases 1-3); wrong
  cells and the worst pulse from the wake limit to 4 UI past the second of two zero crossings of
  the sine (both slopes and an extreme), by rx's rules.
- **Light steps** (step_recovery): the whole receiver with data while the background ramps in
  1 us by up to 10 uA, up and down within 0-15 uA and into and out of the dark; the figure is the
  longest time from a ramp's end until every cell is right and every pulse within 15 % of UI up
  to the next step.
- **False state** (false_state): the whole receiver on 10 uA with data, slow mode, no sequencer,
  from ngspice's own operating point (start = 0) and from one forced to op - on at the fda's
  negative limit with vg at 0.554 V (start = 1); the figure is the time to valid data by rx's
  rules.
- **Trim procedure** (trim_rxd): the datasheet's procedure on rxd (below), with rx's seeded
  noise, one run a code, beside the AC search; code_err is the distance of their codes.
- **Trim rejection** (trim): AC at 1 MHz; the rejection of a code is the single-ended response
  (the transimpedance times the current that the disturbance drives through the photodiode
  model) over the differential output's response at that code. Every operating point comes
  from a 60 us transient of the powered receiver and is checked to be the settled loop (the
  loop's DC problem has a second solution that a plain operating-point search can land on).
- **Model** (model): the Verilog-A model's parameters are fitted at each corner from block runs
  (the core's extracted netlist with the photodiode; the fda, the ota and the comparator as
  schematics); model_bandwidth compares the model's photocurrent-to-(op - on) bandwidth with
  the whole receiver's on the same netlists at that corner, and model_decode decodes the model's
  rxd on the rx pattern with seeded noise at ff.

## Long records on the model

Records too long for CI run on the Verilog-A model with its parameters fitted at each corner
(`make records`, scripts/records.py; doc/records.md holds every figure with its run, the
command and the commit it was made on, and the failures as they came; the runs below are on
b06408e, whose circuits are those of 5ce6832's tree, with the model bench's fits of that tree):

| record | source | tt | ss | ff |
|---|---|---|---|---|
| long stream: wrong cells of 100,000 | model | 0 | 0 | 0 |
| its pulse-width distortion: median / 99.9th percentile / worst of 72,021 pulses (% of UI) | model | 0.63 / 3.35 / 4.67 | 0.85 / 4.08 / 6.38 | 1.09 / 5.80 / 7.87 |

The stream is biphase-mark with preambles over 10 uA of background, 0.3 uA peak-to-peak, with
the seeded noise current of each corner (its .noise with the offset loop closed plus the
background's shot noise; an estimate, as ngspice's devices are silent in a transient).
Ambient-light modulation, the background 10 uA x (1 + d sin(2 pi f t)) with the data on top,
on the model: the largest depth d with no wrong cell (bisection, 0.1 % resolution;
doc/modulation.png):

| f | 1 kHz | 3 kHz | 10 kHz | 30 kHz | 100 kHz | 200 kHz | 500 kHz | 1 MHz | 2 MHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | >= 100 % | >= 100 % | 82.3 % | 25.5 % | 7.2 % | 3.7 % | 1.5 % | 0.98 % | 0.78 % |
| ss | >= 100 % | >= 100 % | 75.6 % | 23.1 % | 6.4 % | 3.6 % | 1.6 % | 0.98 % | 0.88 % |
| ff | >= 100 % | >= 100 % | 46.9 % | 20.3 % | 4.4 % | 2.5 % | 0.98 % | 0.68 % | 0.39 % |

At 100 and 300 Hz (>= 100 % at every corner) each record is a 500 us window about the sine's
steepest slope, which holds neither extreme of the background. One point of each record was
run on transistors (rx at tt, core extracted, rest schematic) with the same stimulus and the
same noise draw: the stream's first 52 us gave 0 wrong cells on both (worst pulse 4.05 % on
transistors, 2.44 % on the model); 100 kHz at the model's depth of 7.23 % gave 0 wrong cells of
266 on both, with on - op's 100 kHz residual 120.5 mV on transistors and 117.3 mV on the model,
but the worst pulse 34.56 % on transistors against 20.25 % on the model: the model's comparator
has no delay dispersion (its delay at under 100 mV of overdrive 10.10 ns against 15.88 ns on
transistors), so near the edge of the tolerance the model is optimistic on pulse width (open,
below). The model is linear in its loop and its sink, so a background swinging to 0 or far
above 10 uA is not modelled either. The flicker rows' cases (10 % at 10 kHz, 5 % at 40 kHz, 2 %
at 100 kHz) are run on transistors at every corner (flicker).

## Power-down and wake-up

en low clears the sequencer at once (pwr = 0, fast = 1): the ibias input opens, every bias
branch turns off, vg parks at vdda (the sink holds pd_in near vssa whatever the background),
rxd goes low, and the kit clock gate stops the sequencer's clock while clk keeps running. The
power-down current at ff, 85 C, 1.98 V is 0.72 uA with clk toggling (pdown on 5ce6832's tree,
the routed sequencer as kit transistors, whose clock tree does not toggle: 0.43 uA from vdda,
0.28 uA from vddd).

The wake-up at tt (rx on 5ce6832's tree, doc/rx.png; times after en rises at 1 us, read by
doc/plots.py from the run):

| event | time after en | what happens |
|---|---|---|
| pwr rises | 0.13 us | the second clk edge after en: the two-flop synchroniser |
| rxd held low | until about 0.8 us | the comparator's start-up hold (0.7 us after pwr) |
| vg leaves vdda | 2.45 us | ocl_ota's own RC-delayed enable; its reference input has settled to the fda's common mode |
| vg within 10 mV of its final value | 4.23 us | the slew path, then the fast loop |
| fast falls | 9.13 us | 90 clocks after pwr: the loop's slow mode, and the restoration on |
| valid data | 9.55 us (9.55 / 9.55 at ss / ff) | every later cell right, every pulse within 15 % of UI (the wake row, 20 us) |

Between about 3.5 us and the switch to the slow mode rxd carries the data, but with pulses up
to 50 % of UI wrong (35 / 33 / 35 edges before valid data at tt / ss / ff, rx): in the fast mode
the restoration is off and the loop's corner near 1 MHz droops the data's runs; two pulses of
about 30 % follow the switch (at tt). A user must ignore rxd until the wake row's time, or
until its decoder locks.

No rxd edge comes within 1.5 us of en at any corner (early_edges, rx). A runt on en gives
either nothing or a clean power-down of at least one clock followed by a full wake-up
(doc/recorded.md, `make recorded`).

## Trim procedure

The dummy array must match the photodiode (0.57 pF for the bench model) as the dummy input
sees it, its own wiring included, so the best code depends on the part and its photodiode.
With the receiver enabled under its working background and no data, and clk stopped once pwr
has risen (three clock edges after en rises; the sequencer then holds fast, so the offset loop
stays in its fast mode, where the decision-directed restoration is off: in the slow mode,
with no data, the restoration acts as a hysteresis of about its level on rxd and the best codes
never follow the disturbance):
1. apply a 1 MHz sine to pd_ret (the photodiode's return, through the supply that holds it at
   vdda), starting small (a few mV);
2. for each code 0 to 7, raise the amplitude until rxd follows the sine: one rising and one
   falling edge in every period;
3. keep the code that needs the largest amplitude, then restart the clock (or toggle en) to
   enter the slow mode.
This reads rxd only. At tt the procedure picks code 3, as the AC search does (trim_rxd with
seeded noise, the row trim_procedure); the amplitudes at which rxd follows: code 0 48.9 mV,
code 1 48.9 mV, code 2 243.6 mV, code 3 above 400 mV (the largest tried), code 4 172.6 mV,
code 5 72.4 mV, code 6 71.9 mV, code 7 54.1 mV (trim_rxd at tt, the procedure with fast held,
on 5ce6832's tree). In the slow mode the procedure is
undecided: two codes never follow within the run (the design review, "Review of the loop for a
room and a supply", L1).
The AC search picks code 3 at tt (39.4 dB), code 1 at ss (37.7 dB) and code 6 at ff
(41.0 dB; trim on 5ce6832's tree), each corner's best between two codes inside the range (trim, doc/trim.png).

## Integration notes

- **Supplies.** vdda feeds the analog blocks, vddd the sequencer, the clock gate and the
  comparator's output driver; both 1.62 to 1.98 V. The benches feed each through 1 ohm; the
  macro draws about 1.2 mW while receiving at tt (rx) and settles its own supply current in
  power-down to the figure of the powerdown row (pdown).
- **Supply ripple.** Ripple on vdda reaches pd_in at 0.75 / 1.09 / 0.85 nA per mV at tt / ss /
  ff at worst over 100 kHz-10 MHz, alone or with pd_ret moving with it (psr). 20 mV pp on vdda
  at 1, 3 and 10 MHz gave 0 wrong cells and pwd 4.13 / 3.96 / 5.04 % at tt and 5.16 / 5.07 /
  6.61 % at ss, against 4.12 / 5.25 % with none (make ripple, doc/ripple.md, which also holds
  the runs with pd_ret moving with vdda at tt). So 20 mV pp from 1 to 10 MHz is tolerated; more
  was not run. The trim procedure's 1 MHz disturbance must go on pd_ret alone, through the
  supply that holds it, and not on vdda as well: at the best code the dummy array cancels
  pd_ret's path down to about the size of vdda's own path, which no code changes (psr at tt:
  0.75 nA/mV from vdda alone, 0.74 with pd_ret moving with it), so a disturbance on both would
  hide the code's minimum. The procedure was run with pd_ret alone (trim_rxd).
- **Ambient light.** The loop follows lamp flicker on the 10 uA background: 10 % at 10 kHz,
  5 % at 40 kHz and 2 % at 100 kHz each gave 0 wrong cells at tt, ss and ff, with the worst
  pulse 6.5 / 8.2 / 9.8 % of UI (flicker). After a 1 us step of the background by up to 10 uA,
  within 0-15 uA and into and out of the dark, every cell is right again within 2.2 / 2.2 /
  2.4 us (step_recovery; 3.18 us at ss, 85 C, 1.62 V, doc/crossings.md). The largest flicker
  depth with no wrong cell, against its frequency, is under "Long records on the model".
- **Signal amplitude.** The specified 0.3 uA peak-to-peak is decoded at every corner. The
  decision-directed restoration has a fixed level (about k vdda, 171 mV of op - on at tt), so
  a weaker signal is over-restored: at 0.2 uA pp over 10 uA rx at tt decoded every cell but
  with pulses up to 16.2 % of UI and valid data only 34.9 us after en; at 0.1 uA pp 170 of 266
  cells were wrong (make robustness, doc/robustness.md). Keep the optical signal at or above
  the specified 0.3 uA pp.
- **ibias.** Source 10 uA into the pin from vdda, from a pfet mirror of the chip's reference
  (the benches use a pfet_01v8_lvt mirror). The pin sits at the reference diode's V_GS plus a
  switch drop, about 0.7 to 0.8 V; the source needs that much headroom below vdda at 1.62 V.
  Every current in the macro is a copy of ibias: no block biases itself. In power-down a series
  switch opens the pin, so the source sees an open input and must tolerate it (a mirror output
  then rises to vdda); the powerdown row counts I(ibias) with the supplies.
- **clk.** 10 MHz at vddd level, free-running. It may keep running in power-down: the kit clock
  gate inside, enabled by en, stops the sequencer's clock there. While en is high it must run
  (but for the trim procedure, which stops it once pwr has risen to hold the fast mode):
  pwr rises on its second rising edge after en rises, and the fast mode lasts 90 of its periods
  (9.0 us at 10 MHz). A slower clock stretches the fast mode and delays pwr by two periods; the
  wake-up figure holds for 10 MHz.
- **en.** Asynchronous, vddd level. en low clears the sequencer at once whatever clk does and
  powers the receiver down; en high is synchronised by two flops. A runt on en gives either
  nothing or a clean power-down of at least one clock followed by a full wake-up (recorded with
  1 ns and 30 ns runts while receiving: data valid again 8.8 and 9.4 us after the runt,
  doc/recorded.md). Data are valid within the wake row's 20 us of en rising (9.55 us at each
  corner, rx); rxd stays low for the first 0.7 us after pwr rises (no edge within 1.5 us of en,
  early_edges), then carries distorted data until the slow mode starts (above).
- **The photodiode and its return.** Connect the photodiode's anode to pd_in and its cathode
  to pd_ret, and hold pd_ret at vdda off-macro: the photodiode is then reverse-biased by about
  vdda - 0.69 V. The photocurrent must enter pd_in; 0 to 15 uA of background is taken out by
  the loop's sink. Route pd_in and pd_ret as a pair, of equal length, with a ground shield: pd_in
  is the input of a 100 kohm transimpedance, and anything coupled into it that is not coupled
  equally into the dummy path is signal. A disturbance on pd_ret reaches pd_in through the
  photodiode's capacitance; the dummy array, whose far plates sit on pd_ret, cancels it when the
  trim code matches the photodiode (the trim procedure below). The bandwidth and the trim range
  hold for a photodiode near 0.57 pF (the array spans 0.46 to 0.67 pF, less the dummy input's
  own 21 fF of wiring to pd_ret, core_ac).
- **trim[2:0].** Static vddd-level pins, set once by the procedure below. A code change while
  receiving gave no wrong cell (3 -> 4 and 3 -> 2, doc/recorded.md).
- **rxd.** Drives one standard-cell input and 100 fF (the benches' load). Its polarity is high
  for more light; a biphase-mark decoder reads transitions only and is blind to it. With no
  data (the background alone) rxd is not quiet: the noise flips the comparator, each decision
  flip steps the restoration, and op - on wanders over about +-0.3 V, so rxd toggled 23 / 16 /
  30 times between 100 and 200 us at tt / ss / ff (14 at slow-hot; the false-state runs without
  data, doc/false_state.md, read from their rxd). A decoder must not take such edges for data. The chain's
  latency from the photocurrent to rxd is about 21 ns at tt (rx's chain latency).

## The drawn core

layout/core.py draws the core (doc/core_layout.png, 14 401 um^2; `signoff run
signoff/core.toml`: KLayout and Magic DRC clean, LVS match of its 54 devices). The two input
devices are interdigitated ABBA, both R_F and both cascode-bias resistors interleaved strip by
strip, the two C_F side by side, the dummy array's units in common centroid around its fixed
plate, sink and replica side by side, and pd_in and the dummy input on tracks of equal length
with a vssa shield on each side. Extracted wiring capacitance (core_ac's post script, tt, the
core run on d208387): pd_in 43.9 fF (0.2 fF of it to pd_ret), the dummy input 78.3 fF (20.0 fF
to pd_ret), 2.4 fF between the two inputs; in parallel with each C_F 3.6 fF (signal) and
3.0 fF (dummy). The fixed plate is drawn 14.5 um (429 fF at tt), not the 15 um of 0.46 pF
alone, for the dummy input's own wiring to pd_ret, which centres the trim range on the
corners. R_F is drawn as four strips; the kit's model adds a head resistance a strip, so the
extracted core's transimpedance is 103 kohm at tt against 100 kohm on the schematic.

## Curves

Drawn by doc/plots.py from the whole run named under the electrical characteristics (`signoff
run signoff/boltrx.toml`) and from the records (`make records`):

![transimpedance](tia_ac.png)

The extracted core's transimpedance |tp - tn| / I(pd_in) with the 0.57 pF photodiode at tt,
ss and ff (tia_ac).

![input noise](noise.png)

Input-referred noise density with the offset loop closed, and its integral over 10 kHz to
10 MHz (tia_noise).

![wake-up](rx.png)

The receiver waking from power-down at tt: en, pwr and fast; the sink's gate vg; op - on with
rxd (rx).

![offset](offset.png)

The input-referred offset of the 30 fixed-seed mismatch samples at tt (offset).

![trim](trim.png)

Rejection of a 1 MHz disturbance on pd_ret against the trim code at tt, ss and ff (trim).

![modulation](modulation.png)

The largest depth of an ambient-light sine on the 10 uA background at which no cell is wrong,
against its frequency: the model at tt, ss and ff, and the one point checked on transistors
(make records).

doc/core_layout.png is drawn from the layout by layout/plot.py.

## Open

On `signoff/pending`, each with its figure and reason:
- the planted fault of an R_F three times too long in the TIA's schematic (spice/tia.sp) no
  longer moves the receiver's bandwidth row, because the receiver's benches simulate the drawn
  core's extracted netlist; the core's LVS catches the same slip (signoff/core.toml). It stays a
  listed miss;
- the model's comparator has no delay dispersion, so under lamp flicker near the edge of the
  tolerance the model is optimistic on pulse width (100 kHz at 7.23 %: worst pulse 20.25 % on
  the model, 34.56 % on transistors, 0 wrong cells on both; doc/records.md);
- the restoration's level is fixed, so a signal weaker than the specified 0.3 uA pp is
  over-restored (0.2 uA pp: pwd 16.2 %, valid data at 34.9 us; 0.1 uA pp: 170 wrong cells of
  266; rx at tt, doc/robustness.md); a level that follows the data's amplitude is not built;
- the fda, the comparator, the bias and ocl_ota are schematics with estimated wire loads (only
  the core is drawn), and the macro (top cell, pins, rails, LEF) is not assembled.

Not a row, and stated above: valid data come at the switch to the slow mode, 9.55 us after en
at tt, ss and ff (10.21 us at ss, 85 C, 1.62 V), with distorted edges on rxd before.

Design failures met on the way and their fixes are in doc/failures.md; the design reviews'
findings and the run that covers each are in doc/design_review.rst.
