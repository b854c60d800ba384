"""The raw reader: a real ngspice raw file reads back; missing, empty, truncated and garbled
files, and missing traces, are refused."""

import os
import shutil
import subprocess

import numpy as np
import pytest

from boltrx import MeasureError, raw
from conftest import ROOT

NAMES = ["v(rxd)", "v(en)", "p_tot"]


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed, so the raw-file tests cannot run")
    folder = tmp_path_factory.mktemp("raw")
    deck = (ROOT / "tests/cases/raw_writer.cir").read_text().replace("$outfile", str(folder / "good.raw"))
    (folder / "deck.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, check=True, capture_output=True,
                   env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    return folder / "good.raw"


def test_real_file_reads_back(good):
    data = raw.read(good, NAMES)
    t = data["time"]
    assert t[-1] == pytest.approx(3e-6, rel=1e-6)
    assert np.max(data["v(rxd)"]) == pytest.approx(1.8)
    assert np.mean(data["p_tot"]) == pytest.approx(2e-3)
    assert data["v(en)"][0] == 0 and data["v(en)"][-1] == pytest.approx(1.8)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        raw.read(tmp_path / "none.raw", NAMES)


def test_empty_file(tmp_path):
    (tmp_path / "e.raw").write_bytes(b"")
    with pytest.raises(MeasureError, match="empty"):
        raw.read(tmp_path / "e.raw", NAMES)


def test_truncated_file(good, tmp_path):
    data = good.read_bytes()
    (tmp_path / "t.raw").write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(MeasureError):
        raw.read(tmp_path / "t.raw", NAMES)


def test_garbled_header(good, tmp_path):
    data = good.read_bytes().replace(b"No. Points:", b"No. Pints:")
    (tmp_path / "g.raw").write_bytes(data)
    with pytest.raises(MeasureError):
        raw.read(tmp_path / "g.raw", NAMES)


def test_text_that_is_no_raw_file(tmp_path):
    (tmp_path / "x.raw").write_text("this is not a raw file\n")
    with pytest.raises(MeasureError):
        raw.read(tmp_path / "x.raw", NAMES)


def test_missing_trace(good):
    with pytest.raises(MeasureError, match="no trace"):
        raw.read(good, NAMES + ["v(absent)"])
