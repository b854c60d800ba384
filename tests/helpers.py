"""What several tests share: reading the figures a measurement prints, and running a test deck."""

import os
import re
import shutil
import subprocess

import pytest


def figures(text):
    """The 'name = value' lines of a measurement's output, as floats."""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def ngspice(folder, deck):
    """ngspice in batch mode on folder/deck, with no user's init file; a failed run raises."""
    subprocess.run(["ngspice", "-b", deck], cwd=folder, check=True, capture_output=True,
                   env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})


def case_deck(folder, case, root, what, /, **values):
    """Writes tests/cases/CASE into folder as deck.cir, with $root and every $NAME of values put
    in, and runs it; fails the test (with what it is for) when ngspice is not installed."""
    if not shutil.which("ngspice"):
        pytest.fail(f"ngspice is not installed, so the {what} test cannot run")
    deck = (root / "tests/cases" / case).read_text().replace("$root", str(root))
    for name, value in values.items():
        deck = deck.replace(f"${name}", value)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.cir").write_text(deck)
    ngspice(folder, "deck.cir")
    return folder
