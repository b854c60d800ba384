#!/usr/bin/env python3
"""Post script of the core_ac bench: sums the wiring capacitance that Magic extracted on the
core's input nodes and on C_F's nets, from the run's netlist ($SIGNOFF_DIR/cells.spice, the
.subckt core that signoff wrote there), and prints each sum in fF as `name = number`.

A capacitor between two nets counts on both. Device capacitances (the MIMs' own, gates,
junctions) are in the device models and not in the netlist's C elements, so they are not
counted. A netlist with no extracted C element in the core (a --schematic run) prints a
line that says so and no figure; a netlist without the core fails.
"""

import os
import re
import sys
from collections import Counter
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)F?", text, re.I)
    if not match:
        raise SystemExit(f"netcaps: cannot read the capacitance {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def core_caps(text):
    body = re.search(r"(?ims)^\.subckt\s+core\s.*?^\.ends", text)
    if not body:
        raise SystemExit("netcaps: the run's netlist has no .subckt core")
    lines = body[0].replace("\n+", " ").splitlines()
    pairs = Counter()
    for line in lines:
        words = line.split()
        if words and words[0][0] in "cC":
            a, b = sorted(words[1:3])
            pairs[a, b] += value(words[3])
    return pairs


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "cells.spice"
    pairs = core_caps(path.read_text())
    if not pairs:
        print("netcaps: the core in this run has no extracted capacitance (schematic)")
        return
    total = Counter()
    for (a, b), c in pairs.items():
        total[a] += c
        total[b] += c
    ff = lambda c: f"{c * 1e15:.4g}"
    pair = lambda a, b: pairs[tuple(sorted((a, b)))]
    print(f"cin_sig_ff = {ff(total['pd_in'])}")
    print(f"cin_dum_ff = {ff(total['din'])}")
    print(f"cin_sig_ret_ff = {ff(pair('pd_in', 'pd_ret'))}")
    print(f"cin_dum_ret_ff = {ff(pair('din', 'pd_ret'))}")
    print(f"cin_mutual_ff = {ff(pair('pd_in', 'din'))}")
    print(f"cf_sig_par_ff = {ff(pair('pd_in', 'tp'))}")
    print(f"cf_dum_par_ff = {ff(pair('din', 'tn'))}")
    print(f"c_tp_ff = {ff(total['tp'])}")
    print(f"c_tn_ff = {ff(total['tn'])}")
    if not total["pd_in"] or not total["din"]:
        sys.exit("netcaps: no capacitance on pd_in or on the dummy input (din): the net names changed")


if __name__ == "__main__":
    main()
