"""Writes the deck that sizes the rx bench's seeded noise current at the run's own corner.

    python3 -m boltrx.corner_noise RUN_DECK ROOT OUT

The rx deck calls this from its control block (through ngspice's shell) and then sources OUT
in the same ngspice session, as a second circuit: the core fixture that tia_noise places
(core_fixture_loop of ROOT/benches/core_fixture.inc: the core with the offset loop closed on
transistors, so the ota's noise at vg is counted) under the run deck's own header (the kit's
models at the corner, its temperature and supplies, and the cells, as signoff wrote them at the
top of RUN_DECK, up to its `.include cells.spice`). OUT's control block checks, as tia_noise
does, that the operating point (found by ngspice's transient op alone, as the trim search finds
its own, so that no Newton search from scratch decides the loop's state) is the settled loop (op - on within 5 mV, vg within 0.46-0.92 V),
runs tia_noise's .noise and leaves the input-referred noise over 10 kHz-10 MHz, in A rms, in
the ngspice variable in_nz; the rx deck then returns to its own circuit and sets its noise from
it. An unsettled loop leaves in_nz unset, and the rx deck then stops before its transient
(exit 1, no raw file, so no figure; alterparam alone would keep the deck's default without an
error). So the transient does not carry a copy of the fixture, and the noise is this corner's,
not a constant.
A run deck without that header, or a missing fixture, exits 2 with a line on stderr.
"""

import sys
from pathlib import Path

from . import MeasureError, command
from .trim import OP_MAX_MV, OPTRAN, VG_RANGE

CELLS = ".include cells.spice"
# what tia_noise places: the core with the offset loop closed on transistors
FIXTURE = "core_fixture_loop"


def header(deck):
    """The lines of a signoff run deck before its own content: models, options, parameters and
    the cells' include (title line dropped)."""
    try:
        lines = Path(deck).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{deck}: {error.strerror}") from None
    for n, line in enumerate(lines):
        if line.strip().lower() == CELLS:
            return lines[1:n + 1]
    raise MeasureError(f"{deck}: no '{CELLS}' line: not a deck that signoff wrote")


def deck_text(head, root):
    fixture = Path(root) / "benches/core_fixture.inc"
    if not fixture.is_file():
        raise MeasureError(f"{fixture}: no such fixture")
    return "\n".join(["boltrx rx: the core fixture's noise at this corner", *head,
                      f'.include "{fixture}"', f"XNZ nzp nzn {FIXTURE}",
                      ".control", "set num_threads=1",
                      OPTRAN,
                      "op",
                      "let vg_v = v(xnz.vg)",
                      "let dop_mv = (v(xnz.op) - v(xnz.on)) * 1e3",
                      'set vg_op = "$&vg_v"',
                      'set dop_op = "$&dop_mv"',
                      'echo "rx: the loop of the noise fixture at its operating point: vg $vg_op V, op - on $dop_op mV"',
                      "noise v(xnz.on,xnz.op) i.xnz.iph dec 20 10k 10meg 1", "setplot previous",
                      "let ni = integ(inoise_spectrum^2)",
                      "let in_v = sqrt(ni[length(ni) - 1])",
                      "let vg_chk = $vg_op",
                      "let dop_chk = abs($dop_op)",
                      f"if dop_chk > {OP_MAX_MV:g} or vg_chk < {VG_RANGE[0]:g} or vg_chk > {VG_RANGE[1]:g}",
                      '  echo "error: the offset loop of the noise fixture has not settled (op - on beyond '
                      f'{OP_MAX_MV:g} mV or vg outside {VG_RANGE[0]:g}-{VG_RANGE[1]:g} V), in_nz is not set"',
                      "else",
                      '  set in_nz = "$&in_v"',
                      "  echo rx: seeded noise from the .noise of the core fixture at this corner: $in_nz A rms",
                      "end",
                      ".endc", ".end"]) + "\n"


def run(argv):
    if len(argv) != 3:
        raise MeasureError("usage: python3 -m boltrx.corner_noise RUN_DECK ROOT OUT")
    deck, root, out = argv
    Path(out).write_text(deck_text(header(deck), root))
    return 0


def main():
    return command("corner_noise", lambda: run(sys.argv[1:]))


if __name__ == "__main__":
    sys.exit(main())
