"""Post-processing of the receiver benches: reads the raw file that a deck wrote in its run
folder and prints the figures as `name = number`, each once.

    python3 -m boltrx.measure rx      [--dir D] [--pattern benches/rx_pattern.sp]
    python3 -m boltrx.measure flicker [--dir D] [--pattern benches/flicker_pattern.sp]
    python3 -m boltrx.measure offset  [--dir D] [--from 12e-6] [--to T] [--pattern benches/offset_pattern.sp]
    python3 -m boltrx.measure step    [--dir D] [--threshold 0.03]
    python3 -m boltrx.measure loop    [--dir D] [--switch 25e-6]
    python3 -m boltrx.measure psr     [--dir D]
    python3 -m boltrx.measure recovery [--dir D] [--pattern benches/step_recovery_pattern.sp]
    python3 -m boltrx.measure false_state [--dir D] [--pattern benches/false_state_pattern.sp]

D defaults to $SIGNOFF_DIR (the run folder that signoff gives a post script). The logic
threshold is half of vddd, from --vddd or $SIGNOFF_VDDD. Any input that can't be read, or a
figure that can't be measured, ends the run with exit code 2 and a line on stderr, and prints
no figure for it.
"""

import argparse
import math
import os
import sys
from pathlib import Path

from . import MeasureError, command, false_state, flicker, loopfit, offset, psr, raw, recovery, rx, step


EDGES_SHOWN = 40   # rxd edges before valid data listed on rx's log line; the figure counts them all
DARK = 1e-6    # A: a step that ends below this is into the dark, where the sink's gm is lowest


def supply(args):
    """vddd (V) from --vddd or $SIGNOFF_VDDD (else $SIGNOFF_VDD); refused unless a supply voltage."""
    text = args.vddd or os.environ.get("SIGNOFF_VDDD") or os.environ.get("SIGNOFF_VDD")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"no usable vddd ({text!r}): give --vddd or set SIGNOFF_VDDD") from None
    if not 0.5 < value < 5:
        raise MeasureError(f"vddd = {value} V is not a supply voltage")
    return value


def _folder(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    return Path(folder)


def run_rx(args):
    vth = supply(args) / 2
    data = raw.read(_folder(args) / "rx.raw", ["v(rxd)", "v(en)", "p_tot"])
    transitions, end = rx.pattern_transitions(rx.read_pwl(args.pattern))
    got = rx.figures(data["time"], data["v(rxd)"], data["v(en)"], data["p_tot"], transitions, end, vth)
    print(f"rx: {got.cells} cells and {got.pulses} pulses in the steady window, chain latency {got.latency_ns:.1f} ns")
    if got.decoded:
        print(f"rx: decoded cells from {rx.WAKE_LIMIT * 1e6:g} us after enable (1 = an edge at the cell's start): {got.decoded[:96]}...")
    print(f"errors = {got.errors}")
    if not math.isnan(got.pwd_pct):
        print(f"pwd_pct = {got.pwd_pct:.3f}")
    else:
        print("rx: no pulse decoded in the steady window, so pwd_pct is not printed")
    if not got.valid:
        print("rx: data was not valid by the end of the run; wake_us is only a lower bound")
    print(f"wake_us = {got.wake_us:.3f}")
    print(f"power_mw = {abs(got.power_mw):.4f}")
    print(f"early_edges = {got.early_edges}")
    before = got.edges_before_valid
    if before:
        shown = ", ".join(f"{t * 1e6:.3f}" for t in before[:EDGES_SHOWN])
        more = f", ... ({len(before)} in all)" if len(before) > EDGES_SHOWN else ""
        print(f"rx: rxd edges between en and valid data, in us after en: {shown}{more}")
    else:
        print("rx: no rxd edge between en and valid data")
    if not got.valid:
        print("rx: data was not valid by the end of the run, so edges_before_valid counts every edge after enable")
    print(f"edges_before_valid = {len(before)}")
    return 0


def run_flicker(args):
    vth = supply(args) / 2
    data = raw.read(_folder(args) / "flicker.raw", ["v(rxd)", "v(en)", "v(md)"])
    transitions, end = rx.pattern_transitions(rx.read_pwl(args.pattern))
    got = flicker.figures(data["time"], data["v(rxd)"], data["v(en)"], data["v(md)"], transitions, end, vth)
    order = "rising, then falling" if got.rising_first else "falling, then rising"
    print(f"flicker: window {got.start * 1e6:.3f} to {got.stop * 1e6:.3f} us; the modulation's zero crossings at "
          f"{got.z1 * 1e6:.3f} and {got.z2 * 1e6:.3f} us ({order}; peak {got.peak_pct:.2f} % between them)")
    print(f"flicker: {got.cells} cells and {got.pulses} pulses in the window, chain latency {got.latency_ns:.1f} ns")
    print(f"errors = {got.errors}")
    if not math.isnan(got.pwd_pct):
        print(f"pwd_pct = {got.pwd_pct:.3f}")
    else:
        print("flicker: no pulse decoded in the window, so pwd_pct is not printed")
    return 0


def run_offset(args):
    vth = supply(args) / 2
    data = raw.read(_folder(args) / "offset.raw", ["v(rxd)", "v(xrx.op)", "v(xrx.on)"])
    got = offset.figures(data["time"], data["v(rxd)"], data["v(xrx.on)"] - data["v(xrx.op)"], rx.read_pwl(args.pattern),
                         vth, args.start, args.stop)
    print(f"offset: window {got.start * 1e6:.3f} to {got.stop * 1e6:.3f} us, chain latency {got.latency * 1e9:.1f} ns; "
          f"{got.cells} cells ({got.high_cells} high), {got.rising} rising and {got.falling} falling rxd edges")
    print(f"offset: x = v(on) - v(op): data half swing A {got.amplitude * 1e3:.2f} mV, loop residual b {got.residual * 1e3:.3f} mV "
          f"(fit rms {got.fit_rms * 1e3:.2f} mV); trip level V_t {got.v_t * 1e3:.3f} mV (x at rising edges "
          f"{got.up * 1e3:.2f} mV, at falling {got.down * 1e3:.2f} mV); signed offset {got.offset * 1e9:+.3f} nA "
          f"((V_t - b) x {got.half_swing * 1e6:g} uA / A; positive: rxd trips at more photocurrent than the data's centre)")
    print(f"offset_na = {abs(got.offset) * 1e9:.3f}")
    return 0


def run_step(args):
    data = raw.read(_folder(args) / "step.raw", ["v(xrx.op)", "v(xrx.on)", "i(vbg)"])
    steps = step.figures(data["time"], data["v(xrx.op)"] - data["v(xrx.on)"], data["i(vbg)"], args.threshold)
    for one in steps:
        state = "settles" if one.settled else "has not settled (a lower bound)"
        print(f"step: {one.before * 1e6:.1f} -> {one.after * 1e6:.1f} uA at {one.at * 1e6:.2f} us {state} in {one.settle * 1e6:.2f} us")
    if not all(one.settled for one in steps):
        # The deck's intervals (25 us) are longer than the row's limit, so a step that has not
        # settled within its interval prints that interval, a lower bound that fails the row.
        print("step: a step had not settled when the next came (or the run ended); its time is a lower bound")
    lit = [one.settle for one in steps if one.after >= DARK]
    dark = [one.settle for one in steps if one.after < DARK]
    if not lit:
        raise MeasureError("no step ends in light, so settle_us has nothing to judge")
    print(f"settle_us = {max(lit) * 1e6:.3f}")
    if dark:
        print(f"settle_dark_us = {max(dark) * 1e6:.3f}")
    return 0


def run_loop(args):
    data = raw.read(_folder(args) / "ocl_data.raw", ["v(vgo)", "i(vstp)"])
    found = loopfit.figures(data["time"], data["v(vgo)"], data["i(vstp)"], args.switch)
    print(f"fhp_data_fast_khz = {found['fast'] / 1e3:.2f}")
    print(f"fhp_data_slow_khz = {found['slow'] / 1e3:.2f}")
    return 0


def run_psr(args):
    got = psr.figures(_folder(args))
    print(f"psr: the operating point: vg {got.vg:.4f} V, op - on {got.dop_mv:.3f} mV (the settled loop)")
    for key, _, words in psr.CASES:
        one = got.cases[key]
        print(f"psr: {words}: worst {one.value * psr.NA_PER_MV:.3f} nA/mV at {one.freq / 1e6:.4g} MHz "
              f"({one.at_1mhz * psr.NA_PER_MV:.3f} nA/mV at 1 MHz)")
    for key, _, _ in psr.CASES:
        print(f"psr_{key}_na_per_mv = {got.cases[key].value * psr.NA_PER_MV:.4f}")
    print(f"psr_na_per_mv = {got.worst[1].value * psr.NA_PER_MV:.4f}")


def run_recovery(args):
    vth = supply(args) / 2
    data = raw.read(_folder(args) / "step_recovery.raw", ["v(rxd)", "v(en)", "i(vbg)"])
    transitions, end = rx.pattern_transitions(rx.read_pwl(args.pattern))
    got = recovery.figures(data["time"], data["v(rxd)"], data["v(en)"], data["i(vbg)"], transitions, end, vth)
    print(f"recovery: chain latency {got.latency * 1e9:.1f} ns; before the first step, {got.before_wrong} wrong cells "
          f"of {got.before_cells} from the wake-up limit")
    for one in got.steps:
        ramp = one.ramp
        state = (f"recovers in {one.recovery * 1e6:.3f} us" if one.recovered
                 else f"has not recovered in its {one.recovery * 1e6:.3f} us (a lower bound)")
        print(f"recovery: {ramp.before * 1e6:.2f} -> {ramp.after * 1e6:.2f} uA, ramp {ramp.start * 1e6:.2f}-{ramp.end * 1e6:.2f} us, "
              f"{state}; {one.wrong} wrong cells and {one.distorted} pulses beyond {rx.PWD_LIMIT_PCT:g} % of UI "
              f"among its {one.cells} cells")
    if not all(one.recovered for one in got.steps):
        print("recovery: a step had not recovered before the next one (or the run's end); "
              "its interval is printed as a lower bound, longer than the row's limit")
    print(f"recover_us = {max(one.recovery for one in got.steps) * 1e6:.3f}")
    return 0


FALSE_STATE_TRACES = ["v(rxd)", "v(xrx.op)", "v(xrx.on)", "v(xrx.vg)", "op_dop_mv", "op_vg", "fs_case", "fs_data_on",
                      "fs_vg_ic"]


def run_false_state(args):
    vth = supply(args) / 2
    data = raw.read(_folder(args) / "false_state.raw", FALSE_STATE_TRACES)
    case = false_state.flag(data["fs_case"], "fs_case")
    data_on = false_state.flag(data["fs_data_on"], "fs_data_on")
    op_dop = false_state.constant(data["op_dop_mv"], "op_dop_mv")
    op_vg = false_state.constant(data["op_vg"], "op_vg")
    transitions, end = rx.pattern_transitions(rx.read_pwl(args.pattern)) if data_on else (set(), 0.0)
    got = false_state.figures(data["time"], data["v(rxd)"], data["v(xrx.op)"], data["v(xrx.on)"], data["v(xrx.vg)"],
                              data_on, transitions, end, vth)
    if case:
        false_state.check_forced(got.start_vg, false_state.constant(data["fs_vg_ic"], "fs_vg_ic"))
    named = false_state.state(op_dop, op_vg)
    words = "the false state, forced" if case else "the plain operating point"
    print(f"false_state: case start = {case} ({words}), data {'on' if data_on else 'off'}, "
          f"a run of {got.length * 1e6:.3f} us")
    if case:
        held = ("the nodesets held it: the false state is a DC solution here" if named == false_state.FALSE
                else "the nodesets did not hold it")
        print(f"false_state: op from the nodesets at the false state: op - on {op_dop:.2f} mV, vg {op_vg:.4f} V: "
              f"{named}; {held}")
    else:
        print(f"false_state: op by ngspice's own search: op - on {op_dop:.2f} mV, vg {op_vg:.4f} V: {named}")
    print(f"false_state: the transient started from: op - on {got.start_dop_mv:.2f} mV, vg {got.start_vg:.4f} V: "
          f"{false_state.state(got.start_dop_mv, got.start_vg)}")
    print(f"false_state: at the end (means over the last {false_state.END_SPAN * 1e6:g} us): op - on "
          f"{got.end_dop_mv:.2f} mV, vg {got.end_vg:.4f} V: {false_state.state(got.end_dop_mv, got.end_vg)}")
    if got.in_window:
        print(f"false_state: op - on first within the slew window (|op - on| < {false_state.WINDOW:g} V) at "
              f"{got.window * 1e6:.3f} us")
    else:
        print(f"false_state: op - on never came within the slew window (|op - on| < {false_state.WINDOW:g} V) "
              "in the run; window_us is only a lower bound")
    if got.inside_at_end:
        print(f"false_state: op - on inside the slew window from {got.inside * 1e6:.3f} us to the run's end")
    else:
        print("false_state: op - on is outside the slew window at the run's end; inside_us is only a lower bound")
    print(f"end_dop_mv = {got.end_dop_mv:.3f}")
    print(f"end_vg = {got.end_vg:.4f}")
    print(f"window_us = {got.window * 1e6:.3f}")
    print(f"inside_us = {got.inside * 1e6:.3f}")
    if not data_on:
        print("false_state: no data in this run (data = 0), so valid_us is not measured")
        return 0
    print(f"false_state: chain latency {got.latency_ns:.1f} ns; {got.errors} wrong cells from rx's wake-up limit "
          f"({rx.WAKE_LIMIT * 1e6:g} us) to the run's end")
    if not got.is_valid:
        print("false_state: data was not valid by the end of the run; valid_us is only a lower bound")
    print(f"valid_us = {got.valid * 1e6:.3f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m boltrx.measure", description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="bench", required=True)
    one = sub.add_parser("rx")
    one.add_argument("--pattern", default="benches/rx_pattern.sp")
    two = sub.add_parser("offset")
    two.add_argument("--pattern", default="benches/offset_pattern.sp")
    two.add_argument("--from", dest="start", type=float, default=12e-6)
    two.add_argument("--to", dest="stop", type=float)
    three = sub.add_parser("step")
    three.add_argument("--threshold", type=float, default=0.03)
    four = sub.add_parser("loop")
    four.add_argument("--switch", type=float, default=25e-6)
    five = sub.add_parser("flicker")
    five.add_argument("--pattern", default="benches/flicker_pattern.sp")
    six = sub.add_parser("psr")
    seven = sub.add_parser("recovery")
    seven.add_argument("--pattern", default="benches/step_recovery_pattern.sp")
    eight = sub.add_parser("false_state")
    eight.add_argument("--pattern", default="benches/false_state_pattern.sp")
    for each in (one, two, three, four, five, six, seven, eight):
        each.add_argument("--dir")
        each.add_argument("--vddd")
    args = parser.parse_args(argv)
    runs = {"rx": run_rx, "flicker": run_flicker, "offset": run_offset, "step": run_step, "loop": run_loop,
            "psr": run_psr, "recovery": run_recovery, "false_state": run_false_state}
    return command(f"measure {args.bench}", lambda: runs[args.bench](args))


if __name__ == "__main__":
    sys.exit(main())
