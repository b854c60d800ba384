# boltrx — optical data receiver hard macro for SKY130

boltrx takes the photocurrent of an off-macro photodiode (0.57 pF) and delivers a clean 1.8 V
CMOS stream of biphase-mark data at 4.605 Mbit/s (9.21 Mbaud, unit interval 108.6 ns), as in
optical digital audio, under 0 to 15 uA of ambient-light photocurrent. It has a power-down
and a defined wake-up, and runs from 1.62 to 1.98 V over -40 to 85 C on the sky130A kit.

It is pseudo-differential: a dummy transimpedance amplifier, identical to the signal one,
sees a trimmed capacitor equal to the photodiode's, with its far plate on the photodiode's
return pin, so that a disturbance on that pin reaches both paths alike; an offset
cancellation loop senses the offset between the two paths at the amplifier's output and sinks
the background photocurrent at the signal input. Background: the dissertation "ICs for
Optical Wireless Communication" (TU Wien, 2016), chapter "Publications", section "Circuit
design — High-speed receiver", on the pseudo-differential structure with a dummy TIA; and the
diploma thesis "Large-diameter-APD receiver for optical wireless communication" (TU Wien,
2020), sections 2.4.1 (the dummy capacitance) and 2.5 (the offset cancellation loop).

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

Pins: vdda/vssa, vddd/vssd, pd_in (photodiode anode, the photocurrent enters here), pd_ret
(photodiode cathode, held at vdda off-macro; the dummy array's far plates), ibias (10 uA
sourced in), clk (10 MHz), en (1 receive, 0 power-down), trim[2:0] (dummy capacitance
0.46 pF + 30 fF x code), rxd (out). One file a block under `spice/`; the sequencer in `rtl/`.
The core (the two TIAs, the dummy array, the sink and its replica, their bias taps and
power-down switches: everything left of the fda above) is drawn by `layout/core.py` with
klayout.db and signed off on its own (`signoff/core.toml`); every receiver bench that holds it
simulates its extracted netlist (capacitance only).

![the drawn core](doc/core_layout.png)

## Results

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

Open (each on `signoff/pending` with its reason): the planted fault of a long R_F in the TIA's
schematic, which the receiver's benches no longer see (the core's LVS catches it); the model's
comparator, which has no delay dispersion and so is optimistic on pulse width under lamp flicker
(doc/records.md); the restoration's fixed level, which over-restores signals weaker than the
specified 0.3 uA pp (0.1 uA pp: 170 wrong cells at tt, doc/robustness.md); the four other blocks
(fda, comparator, bias, ocl_ota), not drawn yet, and the macro, not assembled. Every row of the
specification, and the project's own rows (signoff/boltrx.rows.toml: the loop's settling, the
trim procedure on rxd, lamp flicker, supply rejection, recovery after light steps, the false
state), are met at tt, ss and ff (above) and at the crossings of the ranges (doc/crossings.md).
Valid data come 9.55 us after en, at the switch to the loop's slow mode (the datasheet, "Power-
down and wake-up"). Design failures met on the way and their fixes are in doc/failures.md; the
design reviews' findings and the run that covers each are in doc/design_review.rst; the
datasheet is doc/datasheet.md.

## Two commands

On a fresh machine of this kind (sky130A under `$PDK_ROOT`, ngspice, Verilator and `signoff`
on the path), from the repository's root:

- `make rx` — installs what the project needs, builds the sequencer library, and runs the whole
  receiver at the typical corner: it prints the figures and the cells it decoded.
- `make test` — installs, builds (the sequencer library, the model, the core's layout), runs the
  tests (pytest) and the whole sign-off of the drawn core (`signoff run signoff/core.toml`) and
  of the receiver (`signoff run signoff/boltrx.toml`). This is what CI runs (`.ci/run`).

Recorded runs outside CI, each writing its result file (generated, committed):
`make crossings` (doc/crossings.md: each block's shortest bench at ff/1.62 V, ss/1.98 V, ss at
85 C, ss with res and cap low, ff with res and cap high, and rx and step_recovery at ss/85 C), `make robustness`
(doc/robustness.md: rx in the dark at tt, ss and ff, at 15 uA, and with 0.2 and 0.1 uA pp of data), `make ripple`
(doc/ripple.md: rx with 20 mV pp on vdda at 1, 3 and 10 MHz at tt and ss, and with pd_ret moving
with vdda at tt), `make false-state` (doc/false_state.md: the loop's false state, 200 us runs
from ngspice's operating point and from the forced state, with and without data, at tt, ss, ff
and slow-hot), `make recorded` (doc/recorded.md: rx at tt at
the worst offset seed of each sign, with a 1 ns and a 30 ns runt on en, and with the trim code
stepped 3 -> 4 and 3 -> 2 while receiving), `make records` (doc/records.md: the model on
100,000 cells at each corner and under ambient-light modulation, checked on transistors at one
point of each), `make seq-netlist` (spice/seq.sp: the sequencer from the stock flow as the kit's
cells, which pdown simulates), `make plots` (doc/*.png, by doc/plots.py from the whole run and
the records).

## Sign-off

The project needs the machine's `signoff` command: it is the project's sign-off, and the
project writes no check of its own for what it checks. `signoff run signoff/core.toml` checks
the drawn core (KLayout and Magic DRC, LVS, capacitance extraction, and its bandwidth row on
the extracted netlist, against `signoff/core.limits.toml`); `signoff run signoff/boltrx.toml`
runs every bench of the receiver at the corners of its locked limits
(`signoff/boltrx.limits.toml`) and judges each row. Both limits files are copies of the locked
ones. Each run's last line is its verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that fails is on the pending list, `signoff/pending`, which CI prints;
each row there says why it is open.

## Layout of the repository

```
spice/      one block a file: tia, dummy_cap, sink, core, fda, comparator, ocl_ota, bias, boltrx;
            seq.sp, the routed sequencer (generated by scripts/seq_netlist.py)
rtl/        seq.sv (the sequencer) and its d_cosim wrapper
layout/     core.py (the core drawn with klayout.db), netcaps.py (its bench's capacitances), plot.py
benches/    one ngspice deck per question; receiver_env.inc and core_fixture.inc are shared
boltrx/     Python: the pattern generator and the measurements (product code, tested)
model/      the receiver's Verilog-A model
signoff/    the two configurations, the locked limits' copies, the pending list
doc/        datasheet.md, design_review.rst, failures.md, recorded results, plots
tests/      pytest; tests/cases/ holds the inputs the project writes (and the planted faults)
scripts/    setup.sh, the logic's bench and flow, the sequencer's netlist, the recorded runs and
            the long records on the model
```
