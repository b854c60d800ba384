"""The trim procedure as a user can carry it out on rxd, checked against the AC search.

The user cannot see op - on, only rxd. The datasheet's procedure: apply a 1 MHz disturbance
to pd_ret and, for each trim code, raise its amplitude until rxd follows it (one rising and
one falling edge in every period of the disturbance from then on); keep the code that needs
the largest amplitude. This command bench runs that procedure on the transistors, with the
seeded noise current of rx, one transient a code (the disturbance grows exponentially through
each run, benches/trim_rxd_bench.inc), and the AC search of boltrx.trim beside it. It prints
best_code_rxd, best_code_ac and code_err = |best_code_rxd - best_code_ac|. A code whose rxd
never follows within the run needs more than the largest amplitude; two such codes leave the
procedure undecided, which is an error, not a pass.
"""

import concurrent.futures
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, command, raw, trim
from .edges import crossings

F_DIST = 1e6
VA, TD, THETA = 5e-3, 15e-6, -1.4607e5   # as in benches/trim_rxd_bench.inc
STOP = 45e-6
MIN_FOLLOW = 3                            # periods that must follow at the end of the run


def amplitude(t):
    return VA * math.exp(-THETA * (t - TD))


def onset(time, rxd, vth, td=TD, f=F_DIST, stop=STOP):
    """The time from which rxd follows the disturbance to the end of the run, or None.

    rxd follows while its rising edges come one period apart (within 10 %) with exactly one
    falling edge between each two, and the last rising edge lies within a period of the end.
    The onset is the first rising edge of that final regular run, which must span MIN_FOLLOW
    periods at least. Edges before td (the loop's wake-up) are not read."""
    end = min(stop, float(time[-1]))
    if (end - td) * f < MIN_FOLLOW + 1:
        raise MeasureError("the run holds too few periods of the disturbance")
    edges, dirs = crossings(time, rxd, vth)
    keep = edges >= td
    edges, dirs = edges[keep], dirs[keep]
    rising, falling = edges[dirs > 0], edges[dirs < 0]
    period = 1.0 / f
    if len(rising) < MIN_FOLLOW + 1 or end - rising[-1] > 1.1 * period:
        return None
    j0 = len(rising) - 1
    while j0 > 0:
        gap = rising[j0] - rising[j0 - 1]
        between = np.count_nonzero((falling > rising[j0 - 1]) & (falling < rising[j0]))
        if not (0.9 * period <= gap <= 1.1 * period and between == 1):
            break
        j0 -= 1
    if len(rising) - 1 - j0 < MIN_FOLLOW:
        return None
    return float(rising[j0])


def best_code(thresholds):
    """The code that needs the largest amplitude (math.inf: never followed)."""
    if not thresholds:
        raise MeasureError("no code was run")
    top = max(thresholds.values())
    winners = [code for code, value in thresholds.items() if value == top]
    if len(winners) > 1:
        raise MeasureError(f"codes {winners} all need {'more than the largest amplitude' if math.isinf(top) else f'{top * 1e3:.1f} mV'}: the procedure is undecided")
    return winners[0]


def deck_text(root, header, netlist, code):
    bits = [(code >> n) & 1 for n in (2, 1, 0)]
    return "\n".join([
        f"boltrx trim procedure on rxd, code {code}",
        f'.include "{header}"', f'.include "{netlist}"',
        f'.include "{root}/spice/boltrx.sp"',
        f'.include "{root}/benches/trim_rxd_bench.inc"',
        f".param tcode2={bits[0]} tcode1={bits[1]} tcode0={bits[2]}",
        f".tran 1n {STOP * 1e6:g}u 0 10n",
        ".control", "set num_threads=1", "run", f"write rxd_c{code}.raw v(rxd) v(pd_ret)", ".endc", ".end"]) + "\n"


def run_code(folder, header, netlist, code, vth):
    name = f"rxd_c{code}.sp"
    (folder / name).write_text(deck_text(Path.cwd(), header, netlist, code))
    trim.run_ngspice(folder, name)
    data = raw.read(folder / f"rxd_c{code}.raw", ["v(rxd)", "v(pd_ret)"])
    start = onset(data["time"], data["v(rxd)"], vth)
    return math.inf if start is None else amplitude(start)


def run():
    folder, header, netlist, vddd = trim.environment()
    table = trim.ac_search(folder, header, netlist)
    workers = max(1, min(8, os.cpu_count() or 1))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        jobs = {code: pool.submit(run_code, folder, header, netlist, code, vddd / 2) for code in trim.CODES}
        thresholds = {code: job.result() for code, job in jobs.items()}
    rxd_best, ac_best = best_code(thresholds), trim.best(table)
    print("trim_rxd: amplitude at which rxd follows: " + ", ".join(
        f"code {c} {'> %.0f mV' % (amplitude(STOP) * 1e3) if math.isinf(a) else '%.1f mV' % (a * 1e3)}" for c, a in thresholds.items()))
    print(f"best_code_rxd = {rxd_best}")
    print(f"best_code_ac = {ac_best}")
    print(f"code_err = {abs(rxd_best - ac_best)}")
    return 0


def main():
    return command("trim_rxd", run)


if __name__ == "__main__":
    sys.exit(main())
