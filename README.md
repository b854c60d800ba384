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
