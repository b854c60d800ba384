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
            |                |   |
            +---- vg ---[ocl_ota: Gm + slew path] <- C_int (MIM)    fast <-+
                                                                          |
  clk --[kit clock gate, enabled by en]--> [seq (SystemVerilog)] ---------+--> pwr
  en  ------------------------------------> (async clear, synchronised release)
  ibias, pwr --> [bias: mirrors, power-down]
```

Pins: vdda/vssa, vddd/vssd, pd_in (photodiode anode, the photocurrent enters here), pd_ret
(photodiode cathode, held at vdda off-macro; the dummy array's far plates), ibias (10 uA
sourced in), clk (10 MHz), en (1 receive, 0 power-down), trim[2:0] (dummy capacitance
0.46 pF + 30 fF x code), rxd (out). One file a block under `spice/`; the sequencer in `rtl/`.

## Results

<!-- results:start -->
From `signoff run signoff/boltrx.toml` on commit 3d0780e (2026-12-20); worst value at each corner; source "schematic" means the leaf blocks' SPICE with junction areas and estimated wire loads (no layout yet). Rows on `signoff/pending` are open.

| row | figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|---|
| function_typical | rx.errors (cells) | <= 0 | 0 | - | - | schematic |
| function | rx.errors (cells) | <= 0 | 0 | 0 | 0 | schematic |
| bandwidth | tia_ac.bw_mhz (MHz) | >= 7 | 24.12 | 19.27 | 30.87 | schematic |
| noise | tia_noise.in_rms_na (nA rms) | >= 0 and <= 10 | 5.271 | 4.579 | 5.915 | schematic |
| pwd | rx.pwd_pct (% of UI) | >= 0 and <= 15 | 3.307 | 4.317 | 3.922 | schematic |
| offset | offset.offset_na (nA) | >= 0 and <= 30 | 90.86 (worst of 30) | - | - | schematic |
| power | rx.power_mw (mW) | >= 0 and <= 4.5 | 1.152 | - | - | schematic |
| wake | rx.wake_us (us) | >= 0 and <= 20 | 9.443 | 7.598 | 11.4 | schematic |
| powerdown | pdown.idd_ua (uA) | >= 0 and <= 2 | - | - | 0.5261 | schematic |
| trim_rejection | trim.rejection_db (dB) | >= 30 (stretch) | 36.06 | 30.65 | 34.2 | schematic |
| tia_stability | tia_loop.pm_deg (deg) | >= 45 | 90.33 | 90.36 | 90.29 | schematic |
| fda_cmfb_stability | fda_loop.pm_deg (deg) | >= 45 | 73.24 | 86.41 | 67.07 | schematic |
| ocl_stability_slow | ocl_loop.pm_slow_deg (deg) | >= 45 | 87.23 | 87.97 | 86.57 | schematic |
| ocl_stability_fast | ocl_loop.pm_fast_deg (deg) | >= 45 | 84.67 | 86.03 | 83.33 | schematic |
| model_bandwidth | model.bw_err_pct (%) | >= 0 and <= 15 | 0.47 | 1.44 | 0.34 | schematic |
| model_decode | model.decode_errors (cells) | <= 0 (stretch) | - | - | 0 | schematic |
| logic_bench | seq_bench.failures (failures) | <= 0 | 0 | - | - | configured |
| logic_routed | seq_flow.violations (violations) | <= 0 | 0 | - | - | configured |
| logic_setup_slow | seq_flow.setup_slack_slow_ns (ns) | >= 0 | 9.479 | - | - | configured |
| logic_hold_slow | seq_flow.hold_slack_slow_ns (ns) | >= 0 | 0.6354 | - | - | configured |
| logic_setup_fast | seq_flow.setup_slack_fast_ns (ns) | >= 0 | 9.834 | - | - | configured |
| logic_hold_fast | seq_flow.hold_slack_fast_ns (ns) | >= 0 | 0.1538 | - | - | configured |
| ocl_step_settle | ocl_step.settle_us (us) | >= 0 and <= 20 | 17.9 | 19.74 | 17.88 | schematic |
| trim_procedure | trim_rxd.code_err (codes) | <= 0 | 0 | - | - | schematic |
<!-- results:end -->

Open (each on `signoff/pending` with its reason): the offset row (worst 91 nA of 30 seeds
against 30 nA: the offset-cancellation ota's division mirrors), the drawn core and every
extracted figure, the layout's planted fault, the routed sequencer as kit transistors in
pdown, and recorded runs outside CI. Design failures met on the way and their fixes are in
doc/failures.md; the design review's findings and the run that covers each are in
doc/design_review.rst; the datasheet is doc/datasheet.md.

## Two commands

On a fresh machine of this kind (sky130A under `$PDK_ROOT`, ngspice, Verilator and `signoff`
on the path), from the repository's root:

- `make rx` — installs what the project needs, builds the sequencer library, and runs the whole
  receiver at the typical corner: it prints the figures and the cells it decoded.
- `make test` — installs, builds, runs the tests (pytest) and the whole sign-off
  (`signoff run signoff/boltrx.toml`). This is what CI runs (`.ci/run`).

Recorded runs outside CI, each writing its result file (generated, committed):
`make crossings` (doc/crossings.md: each block's shortest bench at ff/1.62 V and ss/1.98 V),
`make robustness` (doc/robustness.md: rx in the dark and at 15 uA), `make plots` (doc/*.png).

## Sign-off

The project needs the machine's `signoff` command: it is the project's sign-off, and the
project writes no check of its own for what it checks. `signoff run signoff/boltrx.toml` runs
every bench at the corners of the locked limits (`signoff/boltrx.limits.toml`, a copy of the
locked file) and judges each row. Its last line is the verdict: only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that fails is on the pending list,
`signoff/pending`, which CI prints; each row there says why it is open.

## Layout of the repository

```
spice/      one block a file: tia, dummy_cap, sink, core, fda, comparator, ocl_ota, bias, boltrx
rtl/        seq.sv (the sequencer) and its d_cosim wrapper
benches/    one ngspice deck per question; receiver_env.inc is the shared bench environment
boltrx/     Python: the pattern generator and the measurements (product code, tested)
signoff/    the configuration, the locked limits' copy, the pending list
doc/        datasheet.md, design_review.rst, failures.md, plots
tests/      pytest; tests/cases/ holds the inputs the project writes
scripts/    setup.sh (the Debian and Python packages)
```
