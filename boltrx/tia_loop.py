"""Phase margin of the signal TIA's shunt-feedback loop on the drawn core (Tian's probe at the
input devices' gates).

A command bench (signoff runs it once a corner, in $SIGNOFF_DIR, with the corner's model header
$SIGNOFF_HEADER and the blocks' netlist $SIGNOFF_NETLIST, whose core is the extracted one).
The drawn core ties the signal TIA's gate to its input, pd_in, so no port breaks the loop. This
bench breaks it inside a copy of the core's netlist, where the schematic bench breaks it at the
TIA's gate port: every transistor whose gate is pd_in (the input device's fingers; nothing else
in the core has its gate there) takes its gate from a new node gin, and the probe joins the two
inside the copy:
    VT gin pd_in dc 0 ac 1     (voltage injection, forward side gin)
    IT 0 pd_in dc 0 ac 0       (current injection into the input, return side)
Everything else on pd_in stays there: the photodiode, the sink, R_F and C_F's input ends, the
power-down switch and the extracted wiring. The devices' own gate capacitance moves with their
gates, as at the schematic's port.
The circuit around the core is tia_ac's (benches/core_fixture.inc, core_fixture: the 0.57 pF
photodiode with 10 uA of background, its AC source set to 0 here, the sink's gate from its
stand-in, the fda as the load of both outputs), at its trim code 3.
Run 1 injects voltage, run 2 current; with Tv = -v(pd_in)/v(gin) from run 1 and
Ti = i_r/i_f from run 2 (i_f through VT to the gates, i_r the rest),
T = (Ti*Tv - 1)/(Ti + Tv + 2); pm_deg = 180 + phase(T) where |T| falls through 1.
Prints the loop's unity-gain frequency and low-frequency gain as information, then pm_deg once.
A netlist with no core, or a core with no device gated by pd_in, a failed run or a loop gain
that never falls through 1 exits non-zero with no figure.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, command, raw
from .trim import environment, run_ngspice

PROBE = ["VT gin pd_in dc 0 ac 1", "IT 0 pd_in dc 0 ac 0"]
FET = re.compile(r"sky130_fd_pr__[np]fet_", re.I)


def break_core(netlist_text, net="pd_in", node="gin"):
    """The netlist with the core's transistors gated by `net` gated by `node` instead, and the
    probe between the two inside the core. Returns (text, number of transistors moved)."""
    lines = netlist_text.splitlines()
    out, inside, moved, found = [], False, 0, False
    for line in lines:
        words = line.split()
        low = [w.lower() for w in words]
        if len(low) > 1 and low[0] == ".subckt" and words[1] == "core":
            if found:
                raise MeasureError("the netlist defines the core twice")
            inside, found = True, True
            if net not in words[2:]:
                raise MeasureError(f"the core has no port {net}")
            out.append(line)
            continue
        if inside and low and low[0] == ".ends":
            out += [f"* Tian probe between {net} and the gates it fed (boltrx.tia_loop)"] + PROBE
            inside = False
            out.append(line)
            continue
        if inside and words and words[0][0] in "xX" and len(words) > 5 and FET.search(line):
            if node in words[1:5]:
                raise MeasureError(f"the core already has a net {node}")
            if words[2] == net:
                words[2] = node
                moved += 1
                out.append(" ".join(words))
                continue
        out.append(line)
    if not found:
        raise MeasureError("the netlist holds no subcircuit core: the bench's cell list must name it")
    if inside:
        raise MeasureError("the core's subcircuit has no .ends")
    if moved == 0:
        raise MeasureError(f"no transistor of the core has its gate on {net}")
    return "\n".join(out) + "\n", moved


def deck_text(root, header, netlist):
    return "\n".join([
        "boltrx tia_loop: Tian's probe at the signal TIA's input gates, extracted core",
        f'.include "{header}"', f'.include "{netlist}"',
        f'.include "{root}/benches/core_fixture.inc"',
        "XF tp tn core_fixture",
        ".control", "set num_threads=1", "alter @i.xf.iph[acmag] = 0",
        "ac dec 100 10k 10g", "write tia_loop_v.raw v(xf.pd_in) v(xf.xs.xdut.gin)",
        "alter @v.xf.xs.xdut.vt[acmag] = 0", "alter @i.xf.xs.xdut.it[acmag] = 1",
        "ac dec 100 10k 10g", "write tia_loop_i.raw i(v.xf.xs.xdut.vt)",
        ".endc", ".end"]) + "\n"


def loop_gain(v_in, v_gin, i_vt):
    """T(f) from the two runs (Tian): Tv = -v_in/v_gin, i_f = -i(VT) (out of the probe into
    the gates, the injected 1 A splitting into i_f and i_r = 1 - i_f), Ti = i_r/i_f."""
    tv = -np.asarray(v_in) / np.asarray(v_gin)
    i_f = -np.asarray(i_vt)
    ti = (1 - i_f) / i_f
    return (ti * tv - 1) / (ti + tv + 2)


def phase_margin(f, t):
    """(pm_deg, f_unity, |T| at the lowest frequency): 180 + phase(T) where |T| first falls
    through 1, interpolated in log f."""
    f, t = np.asarray(f, float), np.asarray(t, complex)
    mag = np.abs(t)
    if not mag[0] > 1:
        raise MeasureError(f"the loop gain is {mag[0]:.3g} at {f[0]:g} Hz: no loop to measure")
    below = np.nonzero(mag < 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls through 1")
    j = below[0]
    x = (0 - math.log(mag[j - 1])) / (math.log(mag[j]) - math.log(mag[j - 1]))
    fc = math.exp(math.log(f[j - 1]) + x * (math.log(f[j]) - math.log(f[j - 1])))
    ph = np.unwrap(np.angle(t))
    phc = ph[j - 1] + x * (ph[j] - ph[j - 1])
    return 180 + math.degrees(phc), fc, float(mag[0])


def run():
    folder, header, netlist, _ = environment()
    text, moved = break_core(Path(netlist).read_text())
    (folder / "cells_broken.spice").write_text(text)
    (folder / "tia_loop.sp").write_text(deck_text(Path.cwd(), header, (folder / "cells_broken.spice").resolve()))
    run_ngspice(folder, "tia_loop.sp")
    v = raw.read_ac(folder / "tia_loop_v.raw", ["v(xf.pd_in)", "v(xf.xs.xdut.gin)"])
    i = raw.read_ac(folder / "tia_loop_i.raw", ["i(v.xf.xs.xdut.vt)"])
    if len(v["frequency"]) != len(i["frequency"]) or not np.allclose(v["frequency"], i["frequency"]):
        raise MeasureError("the two runs' frequencies differ")
    f = np.real(v["frequency"])
    t = loop_gain(v["v(xf.pd_in)"], v["v(xf.xs.xdut.gin)"], i["i(v.xf.xs.xdut.vt)"])
    pm, fc, t0 = phase_margin(f, t)
    print(f"tia_loop: {moved} input-device fingers gated through the probe; loop gain {20 * math.log10(t0):.1f} dB "
          f"at {f[0] / 1e3:g} kHz, unity at {fc / 1e6:.1f} MHz")
    print(f"pm_deg = {pm:.3f}")
    return 0


def main():
    return command("tia_loop", run)


if __name__ == "__main__":
    sys.exit(main())
