"""Trim search: the dummy-array code that best cancels a 1 MHz disturbance on pd_ret.

A command bench (signoff runs it once a corner, in $SIGNOFF_DIR, with the corner's model header
$SIGNOFF_HEADER and the blocks' netlist $SIGNOFF_NETLIST). It writes one ngspice deck around the
whole receiver (benches/trim_bench.inc), runs it once, and reads its AC raw files:
- the reference: 1 A of AC current into pd_in gives H = (op - on) / I at 1 MHz;
- for each code 0..7: 1 V of AC on pd_ret gives G(code) = (op - on) / V at 1 MHz, and the
  current I_pd(code) that it drives through the photodiode model (the ammeter Vpdc in series
  with its 0.57 pF).
A single-ended receiver would see the disturbance as that current into pd_in alone, giving
|H| * |I_pd| at its output: the rejection of a code is 20*log10(|H| * |I_pd(code)| / |G(code)|),
referred to that simulated single-ended response, not to a constant capacitance (the signal
input's own wiring and junctions go to vssa, not to pd_ret, so they carry none of it). It prints best_code and rejection_db
(at the best code), and writes trim_sweep.csv beside the deck. Any failed run or unreadable
file exits non-zero.

The operating point. Each AC analysis starts from an operating point of the whole receiver
with its loop closed, and that DC problem has a second solution: with C_int open at DC, the
slew path's current can flow into the integrator's summing node X through R_s alone, with
op - on at about -0.85 V, where no transient would stay. Left to itself, ngspice's search
(Newton, gmin and source stepping) landed there at some codes, and those codes gave rejections
of no meaning (54.8 dB at codes 0, 6 and 7 at tt, with rejections of 15-43 dB between them);
nodesets from a good operating point did not hold it either. So the deck finds every
operating point by ngspice's transient op alone (optran 0 0 0 100n 60u 0: no Newton from
scratch, no stepping; 60 us of the powered circuit, the loop's slow mode settling with it), and
before each AC analysis it prints the loop's state, vg and op - on. A code whose loop is not
settled (|op - on| over 5 mV, or vg outside 0.46-0.92 V, the ota's receiving range) fails the
bench.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import MeasureError, command, raw

F_TEST = 1e6
CODES = range(8)
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|can't find|unable to open")


OP_MAX_MV = 5.0              # |op - on| of a settled loop (the ota's offset: about 0.2 mV at tt)
VG_RANGE = (0.46, 0.92)      # vg while receiving, dark to 15 uA (spice/core.sp)
OPTRAN = "optran 0 0 0 100n 60u 0"   # operating points by a 60 us transient only (see above)
OP_LINE = re.compile(r"^trim_op (\S+): vg = (\S+) dop_mv = (\S+)$", re.M)


def _head(root, header, netlist):
    return [f'.include "{header}"', f'.include "{netlist}"',
            f'.include "{root}/spice/boltrx.sp"',
            f'.include "{root}/benches/trim_bench.inc"']


def op_print(name, inst="xrx"):
    """ngspice lines that find the operating point and print the loop's state in instance inst
    (the receiver, or a core fixture with the loop closed): vg and op - on, for check_ops."""
    return ["op", f"let trim_vg = v({inst}.vg)", f"let trim_dop = (v({inst}.op) - v({inst}.on)) * 1e3",
            f'echo "trim_op {name}: vg = $&trim_vg dop_mv = $&trim_dop"']


def deck_text(root, header, netlist):
    lines = [f"boltrx trim search at 1 MHz", *_head(root, header, netlist),
             ".control", "set num_threads=1", OPTRAN,
             "alter @iac[acmag] = 1", "alter @vret[acmag] = 0", *op_print("ref"),
             f"ac lin 1 {F_TEST:g} {F_TEST:g}", "write trim_ref.raw v(xrx.op) v(xrx.on)"]
    for code in CODES:
        # the code through the bench's parameters (its sources are PWL, whose time-0 value the
        # transient op takes, not an altered dc); reset rebuilds the circuit with them, and the
        # AC magnitudes are set again after it
        bits = [(code >> n) & 1 for n in (2, 1, 0)]
        lines += [f"alterparam tcode{2 - n} = {bit}" for n, bit in enumerate(bits)]
        lines += ["reset", "alter @iac[acmag] = 0", "alter @vret[acmag] = 1"]
        lines += [*op_print(f"c{code}"),
                  f"ac lin 1 {F_TEST:g} {F_TEST:g}", f"write trim_c{code}.raw v(xrx.op) v(xrx.on) i(vpdc)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _diff(path):
    data = raw.read_ac(path, ["v(xrx.op)", "v(xrx.on)"])
    return abs(complex(data["v(xrx.op)"][0] - data["v(xrx.on)"][0]))


def _pd_current(path):
    return abs(complex(raw.read_ac(path, ["i(vpdc)"])["i(vpdc)"][0]))


def rejections(folder):
    """{code: rejection dB} from the raw files in folder."""
    h = _diff(folder / "trim_ref.raw")
    if h == 0:
        raise MeasureError("the reference transimpedance is zero: the signal path is dead")
    out = {}
    for code in CODES:
        path = folder / f"trim_c{code}.raw"
        g = _diff(path)
        i_pd = _pd_current(path)
        if i_pd == 0:
            raise MeasureError(f"{path}: no current through the photodiode: the disturbance never reached it")
        out[code] = math.inf if g == 0 else 20 * math.log10(h * i_pd / g)
    return out


def best(table):
    """The code of the highest rejection; the lower code wins a tie."""
    if not table:
        raise MeasureError("no code was measured")
    return max(sorted(table), key=lambda code: table[code])


def environment():
    """(folder, header, netlist, vddd) from the variables that signoff gives a command bench."""
    env = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("dir", "header", "netlist")}
    if not all(env.values()):
        raise MeasureError("run by signoff: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vddd = float(os.environ.get("SIGNOFF_VDDD") or os.environ.get("SIGNOFF_VDD") or "nan")
    if not 0.5 < vddd < 5:
        raise MeasureError("no usable vddd: SIGNOFF_VDDD or SIGNOFF_VDD")
    return Path(env["dir"]), env["header"], env["netlist"], vddd


def run_ngspice(folder, deck):
    """Run one deck in folder; its log beside it. A failed run raises MeasureError."""
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = folder / (Path(deck).stem + ".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILED.search(done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed on {deck} (exit {done.returncode}); see {log}")


def check_ops(log_text, wanted=None):
    """Every operating point the run printed (op_print; by default the sweep's: ref and codes
    0..7) is the settled loop."""
    found = {name: (float(vg), float(dop)) for name, vg, dop in OP_LINE.findall(log_text)}
    wanted = wanted or ["ref"] + [f"c{code}" for code in CODES]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise MeasureError(f"the run printed no operating point for {', '.join(missing)}")
    for name in wanted:
        vg, dop = found[name]
        if abs(dop) > OP_MAX_MV or not VG_RANGE[0] <= vg <= VG_RANGE[1]:
            raise MeasureError(f"the operating point at {name} is no settled loop: vg {vg:.3f} V, "
                               f"op - on {dop:.2f} mV")
    return found


def ac_search(folder, header, netlist):
    """{code: rejection dB} of the AC sweep, run in folder."""
    (folder / "trim.sp").write_text(deck_text(Path.cwd(), header, netlist))
    run_ngspice(folder, "trim.sp")
    check_ops((folder / "trim.log").read_text())
    return rejections(folder)


def run():
    folder, header, netlist, _ = environment()
    table = ac_search(folder, header, netlist)
    with open(folder / "trim_sweep.csv", "w") as stream:
        stream.write("code,rejection_db\n" + "".join(f"{c},{r:.2f}\n" for c, r in table.items()))
    code = best(table)
    print("trim: " + ", ".join(f"code {c} {r:.1f} dB" for c, r in table.items()))
    print(f"best_code = {code}")
    print(f"rejection_db = {table[code]:.2f}")
    return 0


def main():
    return command("trim", run)


if __name__ == "__main__":
    sys.exit(main())
