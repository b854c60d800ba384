# boltrx datasheet

Optical data receiver hard macro for a SKY130 microcontroller: the photocurrent of an
off-macro photodiode in, a biphase-mark stream at 9.21 Mbaud (4.605 Mbit/s, unit interval
108.6 ns) out on rxd, under 0 to 15 uA of ambient-light photocurrent, with power-down and a
defined wake-up.

**Status.** Figures come from ngspice with the kit's models. The core (the two TIAs, the dummy
array, the sink and its replica, their power-down switches) is drawn and extracted (capacitance
only); every receiver bench that holds the core simulates that extracted netlist, with the other
blocks as schematics carrying junction areas and estimated wire loads (source "core extracted,
rest schematic"); the Verilog-A model is compared with them at every corner. Each figure names
the run that made it. What is not met or not built is on `signoff/pending`, and listed at the
end.

## Pins

| pin | dir | domain | function |
|---|---|---|---|
| vdda, vssa | supply | analog | 1.62 to 1.98 V |
| vddd, vssd | supply | digital | sequencer and output driver, same range as vdda |
| pd_in | in | analog | photodiode anode: the photocurrent enters here (signal plus 0 to 15 uA background) |
| pd_ret | in | analog | photodiode return: its cathode, held at vdda off-macro; the dummy array's far plates |
| ibias | in | analog | 10 uA reference current, sourced into the macro from vdda |
| clk | in | vddd | 10 MHz |
| en | in | vddd | 1 receive, 0 power-down; asynchronous |
| trim[2:0] | in | vddd | dummy capacitance 0.46 pF + 30 fF x code |
| rxd | out | vddd | recovered biphase-mark stream; drives one standard-cell input and 100 fF |

## Operating conditions

Corners of the sign-off: tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high),
ff (1.98 V, 85 C, resistors and capacitors low). The photodiode is 0.57 pF; the benches feed
supplies through 1 ohm, ibias from a pfet mirror, clk and en through kit inverters.

## Electrical characteristics

<!-- results:start -->
From `signoff run signoff/core.toml` and `signoff run signoff/boltrx.toml` on commit d208387 (2026-12-21); worst value at each corner. Source: "extracted" is the drawn core's extracted netlist (capacitance only) alone; "core extracted, rest schematic" is that netlist with every other block as its SPICE schematic (junction areas and estimated wire loads); "schematic" has no drawn block in its bench; "configured" is the logic's bench and flow; "model, fitted from ..." is the Verilog-A model with its parameters fitted from block runs of that netlist at the same corner (model_bandwidth compares it with the same netlist's whole receiver). Rows on `signoff/pending` are open.

| row | figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|---|
| core_bandwidth | core_ac.bw_mhz (MHz) | >= 7 | 23.5 | 18.76 | 30.03 | extracted |
| function_typical | rx.errors (cells) | <= 0 | 0 | - | - | core extracted, rest schematic |
| function | rx.errors (cells) | <= 0 | 0 | 0 | 0 | core extracted, rest schematic |
| bandwidth | tia_ac.bw_mhz (MHz) | >= 7 | 23.5 | 18.76 | 30.03 | core extracted, rest schematic |
| noise | tia_noise.in_rms_na (nA rms) | >= 0 and <= 10 | 6.593 | 5.331 | 8.029 | core extracted, rest schematic |
| pwd | rx.pwd_pct (% of UI) | >= 0 and <= 15 | 3.838 | 3.686 | 4.188 | core extracted, rest schematic |
| offset | offset.offset_na (nA) | >= 0 and <= 30 | 5.416 (worst of 30) | - | - | core extracted, rest schematic |
| power | rx.power_mw (mW) | >= 0 and <= 4.5 | 1.209 | - | - | core extracted, rest schematic |
| wake | rx.wake_us (us) | >= 0 and <= 20 | 7.164 | 6.73 | 7.163 | core extracted, rest schematic |
| powerdown | pdown.idd_ua (uA) | >= 0 and <= 2 | - | - | 0.6746 | core extracted, rest schematic |
| trim_rejection | trim.rejection_db (dB) | >= 30 (stretch) | 39.92 | 37.87 | 42.08 | core extracted, rest schematic |
| tia_stability | tia_loop.pm_deg (deg) | >= 45 | 91.51 | 92.14 | 90.58 | core extracted, rest schematic |
| fda_cmfb_stability | fda_loop.pm_deg (deg) | >= 45 | 69.77 | 79.51 | 64.46 | schematic |
| ocl_stability_slow | ocl_loop.pm_slow_deg (deg) | >= 45 | 76.7 | 74.74 | 79.16 | core extracted, rest schematic |
| ocl_stability_fast | ocl_loop.pm_fast_deg (deg) | >= 45 | 71.77 | 69.83 | 74.55 | core extracted, rest schematic |
| model_bandwidth | model.bw_err_pct (%) | >= 0 and <= 15 | 0.41 | 2.08 | 0.31 | model, fitted from core extracted, rest schematic |
| model_decode | model.decode_errors (cells) | <= 0 (stretch) | - | - | 0 | model, fitted from core extracted, rest schematic |
| logic_bench | seq_bench.failures (failures) | <= 0 | 0 | - | - | configured |
| logic_routed | seq_flow.violations (violations) | <= 0 | 0 | - | - | configured |
| logic_setup_slow | seq_flow.setup_slack_slow_ns (ns) | >= 0 | 9.479 | - | - | configured |
| logic_hold_slow | seq_flow.hold_slack_slow_ns (ns) | >= 0 | 0.6354 | - | - | configured |
| logic_setup_fast | seq_flow.setup_slack_fast_ns (ns) | >= 0 | 9.834 | - | - | configured |
| logic_hold_fast | seq_flow.hold_slack_fast_ns (ns) | >= 0 | 0.1538 | - | - | configured |
| ocl_step_settle | ocl_step.settle_us (us) | >= 0 and <= 20 | 15 | 16.16 | 13.76 | core extracted, rest schematic |
| trim_procedure | trim_rxd.code_err (codes) | <= 0 | 0 | - | - | core extracted, rest schematic |
<!-- results:end -->

## How the figures are measured

- **Decoded cells, distortion, wake-up, power** (rx): the whole receiver on transistors, the
  sequencer through d_cosim behind the kit clock gate, wakes from power-down with en rising at
  1 us, under 10 uA of background plus 0.3 uA peak-to-peak biphase-mark data with preambles
  (benches/rx_pattern.sp, generated by `python3 -m boltrx.pattern`) and a seeded noise current
  whose density is the core's input noise at the run's own corner (tia_noise's .noise, run in
  the same session: 5.22 / 4.54 / 5.85 nA rms at tt / ss / ff) plus the background's shot
  noise (an estimate: ngspice's devices make no noise in a transient; the ota's own noise at vg
  is not in it, see the end). `python3 -m boltrx.measure rx`
  reads rxd: a cell (one UI) is decoded right when an rxd edge lies within half a UI of its
  boundary exactly where the pattern changes level (the chain's latency is found from the
  edges); a pulse's distortion is |width - n UI| / UI. The steady window starts 20 us after
  enable: errors counts its wrong cells, pwd_pct is its worst pulse, power_mw its mean supply
  power (vdda, vddd and the ibias current). wake_us runs from enable to the first cell boundary
  after which every cell is right and every pulse within 15 % of UI. early_edges counts rxd
  edges within 1.5 us of enable: 0 at every corner (the comparator holds rxd low for about
  0.7 us after pwr rises).
- **Offset** (offset): the analog chain with the kit's mismatch models, 30 fixed seeds at tt;
  after the loop settles on 10 uA, a 200 kHz triangle test current of +-250 nA is added at
  pd_in; the input-referred offset is the distance of the comparator's trip centre (mean of its
  up and down trips) from the triangle's centre (`python3 -m boltrx.measure offset`).
- **Bandwidth, transimpedance, noise, phase margins**: AC and .noise analyses on the extracted
  core with the photodiode model, the fda as its load and the loop's sink at 10 uA, its gate fed
  from a stand-in for the ota (tia_ac, which is also the core configuration's core_ac,
  tia_noise); the TIA's loop broken at its schematic's gate (tia_loop: the drawn core ties the
  gate to the input, so this row stays on the TIA's schematic); the fda's common-mode loops
  (fda_loop); the offset loop broken at vg by voltage injection (ocl_loop).
- **Power-down current** (pdown): I(vdda) + I(vddd) + I(ibias) averaged over the last
  microsecond of a transient with en low, clk toggling at 10 MHz into the kit clock gate, and no
  photocurrent.
- **Loop settling after background steps** (ocl_step): the background steps 10 -> 15 -> 0 ->
  10 uA; the time from each step until op - on stays within 30 mV (30 nA at the input) of its
  final value (its mean over the interval's last 2 us; a still-drifting error counts as not
  settled).
- **Trim rejection** (trim): AC at 1 MHz; the rejection of a code is the single-ended response
  (the transimpedance times the current that the disturbance drives through the photodiode
  model) over the differential output's response to the disturbance at that code.

## Power-down and wake-up

en low clears the sequencer at once (pwr = 0, fast = 1): the ibias input opens, every bias
branch turns off, vg parks at vdda (the sink holds pd_in near vssa whatever the background),
rxd goes low, and the kit clock gate stops the sequencer's clock while clk keeps running.
en high is synchronised by two flops: pwr rises on the second clock edge, the offset loop runs
in its fast mode for 90 clocks, then in its slow mode. The offset loop's integrator (ocl_ota)
waits a further 2.1 / 2.6 / 1.6 us (tt / ss / ff, ota_dc) on its own RC-delayed enable while
its reference input settles to the fda outputs' common mode; then its amplifier takes vg from
vdda to about 1 V in one step, its slew path takes vg down at 0.17 / 0.15 / 0.19 V/us (ota_dc)
until the loop's error re-enters its window, and the linear loop settles the rest. The
comparator holds rxd low for the first 0.7 us after pwr rises.

The loop's corner f_HP (small-signal, ocl_loop, the whole run named under the
characteristics): 35.7 / 31.8 / 40.0 kHz slow and 108.9 / 95.5 / 123.9 kHz fast at tt / ss /
ff; from vg's settling after a 120 nA step with data present: 48.4 / 45.2 / 50.7 kHz slow and
148.1 / 136.6 / 156.9 kHz fast. The slow corner with data lies above the plan's 25-40 kHz; the
distortion and wake rows hold there (3.7-4.0 % of UI, wake 7.7 us). A runt on en gives either
nothing or a clean power-down of at least one clock followed by a full wake: with a 1 ns and a
30 ns runt while receiving, the receiver restarted and data was valid again 5.1 and 6.4 us
after the runt (doc/recorded.md, `make recorded`).

## Trim procedure

The dummy array must match the photodiode's capacitance (0.57 pF for the bench model) plus the
signal input's own wiring, so the best code depends on the part and its photodiode. With the
receiver enabled under its working background and no data:
1. apply a 1 MHz sine to pd_ret (the photodiode's return, through the supply that holds it at
   vdda), starting small (a few mV);
2. for each code 0 to 7, raise the amplitude until rxd follows the sine: one rising and one
   falling edge in every period;
3. keep the code that needs the largest amplitude.
This reads rxd only. At tt on the extracted core, the AC search of the design (trim) picks
code 2 (51.8 dB) and the procedure on rxd picks the same code (trim_rxd, with seeded noise; the
row trim_procedure); the amplitudes at which rxd follows at tt: code 0 43.5 mV, code 1
105.2 mV, code 2 above 400 mV (the largest tried), code 3 202.8 mV, code 4 30.3 mV, code 5
35.1 mV, code 6 30.3 mV, code 7 30.3 mV (trim_rxd, tt, the whole run named above).

The AC search picks code 2 at tt (51.8 dB), code 0 at ss (29.7 dB, under the 30 dB stretch
row) and code 5 at ff (38.8 dB), the same run. At ss the best code is the bottom one and the
rejection still rises towards it: the drawn dummy input carries 21 fF of wiring to pd_ret that
the signal input does not (core_ac's cin_dum_ret_ff against cin_sig_ret_ff, 0.2 fF), and with
the MIM at its high corner the array's lowest code already exceeds the photodiode's share. A
matching 21 fF from pd_in to pd_ret, or a lower fixed plate, would centre the range again.

## The drawn core

layout/core.py draws the core (doc/core_layout.png, 14 401 um^2, `signoff run
signoff/core.toml`: KLayout and Magic DRC clean, LVS match of its 54 devices). The two input
devices are interdigitated ABBA, both R_F and both cascode-bias resistors interleaved strip by
strip, the two C_F side by side, the dummy array's units in common centroid around its fixed
plate, sink and replica side by side, and pd_in and the dummy input on tracks of equal length
with a vssa shield on each side. Extracted wiring capacitance (core_ac's post script, tt):
pd_in 43.9 fF (0.2 fF of it to pd_ret), the dummy input 79.6 fF (21.3 fF to pd_ret), 2.4 fF
between the two inputs; in parallel with each C_F 3.7 fF (signal) and 3.0 fF (dummy).
R_F is drawn as four strips; the kit's model adds a head resistance a strip, so the extracted
core's transimpedance is 103 kohm at tt against 100 kohm on the schematic (tia_ac).

## Plots

Generated by `make plots` (doc/plots.py) from the whole run named under the characteristics:
- doc/tia_ac.png: the extracted core's transimpedance at tt, ss and ff (tia_ac);
- doc/trim.png: rejection of a 1 MHz disturbance on pd_ret against the trim code (trim);
- doc/rx.png: the wake-up from power-down and rxd folded over two UI in the steady window (rx, tt).
doc/core_layout.png is drawn from the layout by layout/plot.py.

## Open

On `signoff/pending`, each with its reason: the routed sequencer as kit transistors in pdown;
the TIA's loop gain on the drawn core (tia_loop breaks the schematic TIA's loop); the ota's own
noise at vg, which neither the noise row's bench nor rx's seeded noise holds (ota_dc estimates
4.3 / 3.1 / 5.5 nA rms at pd_in, which with the core's 5.2 / 4.5 / 5.9 nA would give about 6.8 /
5.5 / 8.1 nA against the 10 nA row); at the crossings of the ranges (doc/crossings.md), the loop's
settling after the dark-to-10 uA step at slow-hot and at ff with res and cap high, and the fda's
second-stage common-mode loop at ss with res and cap low; the planted fault of a long R_F in the
TIA's schematic, which the receiver's benches no longer see (the core's LVS catches it); the
trim rejection at ss (29.7 dB, a stretch row).
