"""Writes the deck that sizes the rx bench's seeded noise current at the run's own corner.

    python3 -m boltrx.corner_noise RUN_DECK ROOT OUT

The rx deck calls this from its control block (through ngspice's shell) and then sources OUT
in the same ngspice session, as a second circuit: the core fixture of tia_noise
(ROOT/benches/core_fixture.inc) under the run deck's own header (the kit's models at the
corner, its temperature and supplies, and the cells, as signoff wrote them at the top of
RUN_DECK, up to its `.include cells.spice`). OUT's control block runs tia_noise's .noise and
leaves the input-referred noise over 10 kHz-10 MHz, in A rms, in the ngspice variable in_nz;
the rx deck then returns to its own circuit and sets its noise from it. So the transient does
not carry a copy of the fixture, and the noise is this corner's, not a constant.
A run deck without that header, or a missing fixture, exits 2 with a line on stderr.
"""

import sys
from pathlib import Path

from . import MeasureError, command

CELLS = ".include cells.spice"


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
                      f'.include "{fixture}"', "XNZ nzp nzn core_fixture",
                      ".control", "set num_threads=1",
                      "noise v(nzp,nzn) i.xnz.iph dec 20 10k 10meg 1", "setplot previous",
                      "let ni = integ(inoise_spectrum^2)",
                      "let in_v = sqrt(ni[length(ni) - 1])",
                      'set in_nz = "$&in_v"',
                      "echo rx: seeded noise from the .noise of the core fixture at this corner: $in_nz A rms",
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
