"""boltrx: the pattern generator and the measurements of the boltrx optical receiver.

Product code: the benches in benches/ call it to turn raw ngspice output into the figures that
the sign-off configuration judges (errors, pulse-width distortion, wake-up, power, offset, trim).
"""

import sys

UI = 1.0 / 9.21e6          # unit interval of the 9.21 Mbaud biphase-mark stream, s (108.6 ns)


class MeasureError(Exception):
    """A measurement that cannot be made from its input: the figure must not be printed."""


def command(name, body):
    """Run a command's body and return its exit code; a MeasureError, OSError or ValueError
    ends it with exit code 2 and one line on stderr, and prints no figure after it."""
    try:
        return body()
    except (MeasureError, OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
