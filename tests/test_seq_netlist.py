"""The routed sequencer's SPICE generator (scripts/seq_netlist.py) on a small made-up flow result
(tests/cases/seq_netlist): port order from the RTL and from the kit's SPICE, supplies, lumped
wire capacitance, and refusal of bad input with exit code 2, one line and nothing written.
The last test reads the committed spice/seq.sp against the kit on this machine."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT

CASES = ROOT / "tests/cases/seq_netlist"


def generate(results, out, *more, rtl=CASES / "tiny.sv", kit=CASES / "kit"):
    return subprocess.run([sys.executable, "scripts/seq_netlist.py", str(results), "--rtl", str(rtl), "--kit", str(kit),
                           "-o", str(out), *more], cwd=ROOT, capture_output=True, text=True)


def lines(path):
    return Path(path).read_text().split("\n")


def element(text, name):
    """The nodes and the cell (or value) of the element NAME."""
    found = [line.split()[1:] for line in text if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} occurs {len(found)} times"
    return found[0]


@pytest.fixture()
def made(tmp_path):
    done = generate(CASES / "results", tmp_path / "tiny.sp")
    assert done.returncode == 0, done.stderr
    return lines(tmp_path / "tiny.sp")


@pytest.fixture()
def copy(tmp_path):
    """A copy of the flow result to spoil."""
    folder = tmp_path / "results"
    shutil.copytree(CASES / "results", folder)
    return folder


def test_ports_in_the_rtl_order_then_the_supplies(made):
    # The netlist's header says (a, clk, y); the RTL's says (clk, a, y).
    assert [line for line in made if line.startswith(".subckt")] == [".subckt tiny clk a y vpwr vgnd"]
    assert made[-2:] == [".ends tiny", ""]


def test_cell_ports_in_the_kit_order(made):
    # The made-up flop is D CLK VNB VGND VPWR VPB Q Q_N; Q_N is an unconnected output.
    assert element(made, "Xq_0___DFF_P_") == ["n_0_", "clk", "vgnd", "vgnd", "vpwr", "vpwr", "q_0_",
                                              "nc_q_0___DFF_P__Q_N", "tiny__dff_1"]
    assert element(made, "X_1_") == ["a", "vgnd", "vgnd", "vpwr", "vpwr", "n_0_", "tiny__inv_1"]
    assert element(made, "X_2_") == ["q_0_", "vgnd", "vgnd", "vpwr", "vpwr", "y", "tiny__inv_1"]


def test_cells_with_no_logic_come_from_the_def_on_the_supplies(made):
    assert element(made, "XTAP_0") == ["vgnd", "vpwr", "tiny__tap_1"]
    assert element(made, "XDECAP_0") == ["vgnd", "vgnd", "vpwr", "vpwr", "tiny__decap_3"]
    assert element(made, "XFILLER_0_0") == ["vgnd", "vgnd", "vpwr", "vpwr", "tiny__fill_1"]
    assert sum(line.startswith("X") for line in made) == 6


def test_each_net_total_lumped_to_vgnd(made):
    caps = {}
    for line in made:
        if line.startswith("C"):
            node, ground, value = line.split()[1:]
            assert ground == "vgnd", line
            caps[node] = float(value)
    assert caps.keys() == {"a", "clk", "n_0_", "q_0_", "y"}
    for node, farad in {"a": 1e-15, "clk": 2e-15, "n_0_": 1.5e-15, "q_0_": 2.5e-15, "y": 0.5e-15}.items():
        assert caps[node] == pytest.approx(farad, rel=1e-3), node


def test_capacitance_unit_is_read(copy, tmp_path):
    spef = copy / "6_final.spef"
    spef.write_text(spef.read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    done = generate(copy, tmp_path / "ff.sp")
    assert done.returncode == 0, done.stderr
    assert element(lines(tmp_path / "ff.sp"), "Cw4") == ["q_0_", "vgnd", "2.5e-18"]


def test_without_spef_no_capacitor_and_the_header_says_so(copy, tmp_path):
    (copy / "6_final.spef").unlink()
    done = generate(copy, tmp_path / "bare.sp")
    assert done.returncode == 0, done.stderr
    text = lines(tmp_path / "bare.sp")
    assert not any(line.startswith("C") for line in text)
    assert any("no 6_final.spef" in line for line in text if line.startswith("*"))


def test_header_says_generated_by_what_from_what(made):
    head = [line for line in made[:12] if line.startswith("*")]
    assert "GENERATED FILE: do not edit by hand" in " ".join(head)
    assert any(line.startswith("* Made by: python3 scripts/seq_netlist.py tests/cases/seq_netlist/results") for line in head)
    assert any("From the flow run in tests/cases/seq_netlist/results" in line for line in head)
    assert any(re.match(r"\* RTL: tests/cases/seq_netlist/tiny\.sv sha256 [0-9a-f]{64}$", line) for line in head)
    assert made.index(".subckt tiny clk a y vpwr vgnd") == len(head)


SPOILS = {
    "unknown cell": ("6_final.v", "tiny__inv_1 _2_", "tiny__nand9_1 _2_", "the kit has no cell tiny__nand9_1"),
    "malformed line": ("6_final.v", "    .Y(y));", "    .Y(y) %;", "unexpected character"),
    "missing ';'": ("6_final.v", "    .Y(y));", "    .Y(y))", "no ';'"),
    "unknown pin": ("6_final.v", ".D(n[0])", ".DATA(n[0])", "has no pin DATA"),
    "undeclared net": ("6_final.v", ".A(a)", ".A(b)", "net b is not declared"),
    "unconnected input": ("6_final.v", ".CLK(clk),", "", "unconnected input"),
    "cell differs from the DEF": ("6_final.def", "_2_ tiny__inv_1", "_2_ tiny__dff_1", "in 6_final.def"),
    "logic cell only in the DEF": ("6_final.def", "FILLER_0_0 tiny__fill_1", "FILLER_0_0 tiny__inv_1", "has pin A"),
    "component count": ("6_final.def", "COMPONENTS 6 ;", "COMPONENTS 7 ;", "holds 6"),
    "malformed D_NET": ("6_final.spef", "*D_NET *2 0.002", "*D_NET *2 two", "unreadable capacitance"),
    "SPEF net not in the netlist": ("6_final.spef", "*D_NET *2 0.002", "*D_NET other 0.002", "not in 6_final.v"),
    "garbage in the SPEF": ("6_final.spef", "*D_NET *3 0.0005", "stray words\n*D_NET *3 0.0005", "unparsable line"),
}


@pytest.mark.parametrize("case", SPOILS)
def test_bad_input_is_refused_and_writes_nothing(copy, tmp_path, case):
    name, old, new, says = SPOILS[case]
    path = copy / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    out = tmp_path / "out.sp"
    out.write_text("kept\n")
    done = generate(copy, out)
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1 and done.stderr.startswith("seq_netlist: "), done.stderr
    assert says in done.stderr
    assert out.read_text() == "kept\n"
    assert not list(tmp_path.glob("out.sp.part"))


@pytest.mark.parametrize("missing", ["6_final.v", "6_final.def"])
def test_missing_file_is_refused(copy, tmp_path, missing):
    (copy / missing).unlink()
    done = generate(copy, tmp_path / "out.sp")
    assert done.returncode == 2 and "missing routed" in done.stderr and missing in done.stderr
    assert not (tmp_path / "out.sp").exists()


def test_rtl_with_other_ports_is_refused(tmp_path):
    rtl = tmp_path / "tiny.sv"
    rtl.write_text((CASES / "tiny.sv").read_text().replace("input  logic a,", "input  logic b,"))
    done = generate(CASES / "results", tmp_path / "out.sp", rtl=rtl)
    assert done.returncode == 2 and "ports a clk y" in done.stderr


def test_missing_kit_is_refused(tmp_path):
    done = generate(CASES / "results", tmp_path / "out.sp", kit=tmp_path / "nokit")
    assert done.returncode == 2 and "missing kit folder" in done.stderr


def test_committed_netlist_fits_the_kit():
    """spice/seq.sp as committed: every instance names a cell of the kit on this machine, with as
    many nodes as the cell has ports, and the supplies where the kit's .subckt puts them."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set, so spice/seq.sp cannot be read against the kit")
    kit = {}
    for path in (Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice").glob("*.spice"):
        for line in path.read_text().replace("\n+", " ").split("\n"):
            if line.lower().startswith(".subckt"):
                kit[line.split()[1]] = line.split()[2:]
    assert kit, "no kit SPICE found"
    text = lines(ROOT / "spice/seq.sp")
    assert ".subckt seq clk en pwr fast vpwr vgnd" in text
    supplies = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    count = 0
    for line in text:
        if line.startswith("X"):
            *nodes, cell = line.split()[1:]
            assert cell in kit, line
            assert len(nodes) == len(kit[cell]), line
            for port, node in zip(kit[cell], nodes):
                assert (node == supplies[port]) if port in supplies else node not in ("vpwr", "vgnd"), line
            count += 1
    assert count > 40
