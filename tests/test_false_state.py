"""The false-state measurement: states named from known points (and the positive limit is not
the false one), the slew window's times from known ramps, valid data from t = 0 at a known
boundary and never, the forced netlist from a known deck, and missing and garbled input."""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from boltrx import UI, MeasureError, false_state, pattern, rx
from conftest import ROOT
from helpers import case_deck, figures

DT = 1e-9
LAT = 40e-9
VDD = 1.8
END = 30e-6


# --- states ---

@pytest.mark.parametrize("dop, vg, want", [
    (-0.3, 0.756, false_state.SETTLED),
    (0.4, 0.756, false_state.SETTLED),
    (76.0, 0.756, false_state.NEITHER),        # beyond the settled loop's 5 mV, inside the window
    (-856.6, 0.554, false_state.FALSE),
    (856.6, 0.554, false_state.NEITHER),       # the positive limit is not the false state
    (-856.6, 0.40, false_state.NEITHER),       # vg below the receiving range
    (-856.6, 1.8, false_state.NEITHER),        # vg parked
    (-200.0, 0.7, false_state.NEITHER),        # off the rest, but inside the slew window
    (-301.0, 0.7, false_state.FALSE),
])
def test_states_are_named_from_op_minus_on_and_vg(dop, vg, want):
    assert false_state.state(dop, vg) == want


def test_a_state_that_is_not_a_number_is_refused():
    with pytest.raises(MeasureError, match="not a number"):
        false_state.state(math.nan, 0.7)


# --- the slew window ---

def ramp(t_cross, start=-0.85, at=0.0, n=2001, length=20e-6):
    """op - on rising linearly from `start` through -0.3 V at t_cross (s), to 0 and held."""
    time = np.linspace(at, length, n)
    slope = (start + false_state.WINDOW) / -(t_cross - at)
    return time, np.minimum(start + slope * (time - at), 0.0)


@pytest.mark.parametrize("t_cross", [3.2e-6, 7.9e-6])
def test_the_window_is_entered_where_the_ramp_crosses_it(t_cross):
    time, dop = ramp(t_cross)
    got, inside = false_state.window_time(time, dop)
    assert inside and got == pytest.approx(t_cross, abs=1e-12)
    stay, at_end = false_state.inside_time(time, dop)
    assert at_end and stay == pytest.approx(t_cross, abs=1e-12)


def test_a_run_that_starts_inside_the_window_enters_it_at_zero():
    time = np.linspace(0, 10e-6, 101)
    got, inside = false_state.window_time(time, np.full_like(time, -0.077))
    assert inside and got == 0.0


def test_a_run_that_never_enters_the_window_gives_its_length_as_a_bound():
    time = np.linspace(0, 10e-6, 101)
    got, inside = false_state.window_time(time, np.full_like(time, -0.8566))
    assert not inside and got == pytest.approx(10e-6)
    stay, at_end = false_state.inside_time(time, np.full_like(time, -0.8566))
    assert not at_end and stay == pytest.approx(10e-6)


def test_an_overshoot_through_the_window_counts_first_entry_and_final_stay_apart():
    # -0.85 V, through the window at 1 us to +0.85 V at 2 us, back inside at 6 us, 0 at 7 us
    time = np.linspace(0, 10e-6, 10001)
    dop = np.interp(time, [0, 0.3e-6, 2e-6, 5.5e-6, 7e-6], [-0.85, -0.85, 0.85, 0.85, 0.0])
    first, _ = false_state.window_time(time, dop)
    stay, at_end = false_state.inside_time(time, dop)
    assert first == pytest.approx(0.3e-6 + 1.7e-6 * 0.55 / 1.7, abs=2e-9)
    assert at_end and stay == pytest.approx(5.5e-6 + 1.5e-6 * 0.55 / 0.85, abs=2e-9)


# --- valid data from t = 0 ---

def data(end=END):
    points = pattern.pwl_points(pattern.levels_for(end, 1), 0.0, 0.3e-6, 2e-9, end)
    return rx.pattern_transitions(points)


def record(valid_from, end=END):
    """rxd toggling at the boundary (k UI + LAT) of every transition cell from valid_from on,
    low before; op - on and vg as the forced state leaves it (a ramp into the window)."""
    transitions, stop = data(end)
    time = np.arange(0, end + DT / 2, DT)
    edges = [k * UI + LAT for k in range(1, math.floor(end / UI)) if k in transitions and k * UI + LAT >= valid_from]
    rxd = VDD * (np.searchsorted(np.asarray(edges), time, side="right") % 2)
    _, dop = ramp(6e-6, n=len(time), length=end)
    vg = 0.554 + 0.2 * np.minimum(1.0, time / 10e-6)
    return time, rxd, 1.0 + dop / 2, 1.0 - dop / 2, vg, transitions, stop


def expected_valid(valid_from, transitions):
    last_bad = max(k for k in transitions if k * UI + LAT < valid_from)
    return (last_bad + 1) * UI + LAT


@pytest.mark.parametrize("valid_from", [4.3e-6, 15.7e-6])
def test_valid_data_from_t0_at_the_first_boundary_after_the_last_wrong_cell(valid_from):
    time, rxd, op, on, vg, transitions, stop = record(valid_from)
    got = false_state.figures(time, rxd, op, on, vg, True, transitions, stop, VDD / 2)
    assert got.is_valid and got.errors == 0
    assert got.latency_ns == pytest.approx(LAT * 1e9, abs=1.0)
    assert got.valid == pytest.approx(expected_valid(valid_from, transitions), abs=2e-9)
    assert got.start_dop_mv == pytest.approx(-850.0) and got.start_vg == pytest.approx(0.554)
    assert got.end_dop_mv == pytest.approx(0.0, abs=1e-6) and got.end_vg == pytest.approx(0.754, abs=1e-6)
    assert got.window == pytest.approx(6e-6, abs=DT)


def test_data_that_never_becomes_valid_gives_the_runs_length_as_a_bound():
    time, _, op, on, vg, transitions, stop = record(0.0)
    got = false_state.figures(time, np.zeros_like(time), op, on, vg, True, transitions, stop, VDD / 2)
    assert not got.is_valid
    assert got.valid == pytest.approx(END, abs=DT)


def test_no_data_measures_no_valid_time():
    time, rxd, op, on, vg, _, _ = record(0.0)
    got = false_state.figures(time, rxd, op, on, vg, False, set(), 0.0, VDD / 2)
    assert math.isnan(got.valid) and not got.is_valid and got.window == pytest.approx(6e-6, abs=DT)


def test_a_run_not_from_t0_is_refused():
    time, rxd, op, on, vg, transitions, stop = record(4.3e-6)
    with pytest.raises(MeasureError, match="not at t = 0"):
        false_state.figures(time + 1e-6, rxd, op, on, vg, True, transitions, stop, VDD / 2)


def test_a_run_too_short_for_rxs_window_is_refused():
    time, rxd, op, on, vg, transitions, stop = record(4.3e-6, end=15e-6)
    with pytest.raises(MeasureError, match="too soon"):
        false_state.figures(time, rxd, op, on, vg, True, transitions, stop, VDD / 2)


# --- the deck's constants ---

def test_flags_and_constants_are_read_and_bad_ones_refused():
    assert false_state.flag(np.ones(5), "fs_case") == 1 and false_state.flag(np.zeros(5), "fs_case") == 0
    with pytest.raises(MeasureError, match="one 0 or 1"):
        false_state.flag(np.array([0.0, 1.0]), "fs_case")
    with pytest.raises(MeasureError, match="one 0 or 1"):
        false_state.flag(np.full(3, 2.0), "fs_case")
    assert false_state.constant(np.full(4, -77.1475), "op_dop_mv") == -77.1475
    with pytest.raises(MeasureError, match="changes"):
        false_state.constant(np.array([0.554, 0.6]), "op_vg")


def test_a_forced_run_whose_vg_is_not_at_its_initial_condition_is_refused():
    false_state.check_forced(0.5541, 0.554)
    with pytest.raises(MeasureError, match="did not hold"):
        false_state.check_forced(0.756, 0.554)


# --- the forced netlist ---

DECK = """* run at tt
.include cells.spice
Xrx a b boltrx
.param start=0
.control
op
tran 1n 1u
.endc
.param start=1.0
.end
"""


def test_the_forced_netlist_drops_the_control_block_and_includes_the_file(tmp_path):
    include = tmp_path / "forced.inc"
    include.write_text(".ic v(xrx.vg)=0.554\n")
    got = false_state.forced_deck(DECK, include).splitlines()
    assert got == ["* run at tt", ".include cells.spice", "Xrx a b boltrx", ".param start=0", ".param start=1.0",
                   f'.include "{include}"', ".end"]


def test_a_deck_without_a_control_block_or_end_is_refused(tmp_path):
    include = tmp_path / "forced.inc"
    include.write_text("\n")
    with pytest.raises(MeasureError, match="no .control"):
        false_state.forced_deck("* t\nR1 a 0 1\n.end\n", include)
    with pytest.raises(MeasureError, match="no .end"):
        false_state.forced_deck("* t\n.control\nop\n.endc\n", include)
    with pytest.raises(MeasureError, match="no such file"):
        false_state.forced_deck(DECK, tmp_path / "missing.inc")


def test_the_forced_command_writes_the_netlist_and_fails_on_a_missing_deck(tmp_path):
    include = ROOT / "benches/false_state_forced.inc"
    (tmp_path / "run.sp").write_text(DECK)
    done = subprocess.run([sys.executable, "-m", "boltrx.false_state", "forced", "run.sp", str(include), "fs.sp"],
                          cwd=tmp_path, capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "fs.sp").read_text().splitlines()[-2:] == [f'.include "{include}"', ".end"]
    done = subprocess.run([sys.executable, "-m", "boltrx.false_state", "forced", "none.sp", str(include), "x.sp"],
                          cwd=tmp_path, capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode == 2 and "none.sp" in done.stderr and not (tmp_path / "x.sp").exists()


# --- end to end, through the measure command ---

def measure(*args):
    return subprocess.run([sys.executable, "-m", "boltrx.measure", "false_state", *args], cwd=ROOT,
                          capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": ""})


def ideal_run(folder, valid_from, case=1, data_on=1):
    case_deck(folder, "false_state_ideal.cir", ROOT, "end-to-end false-state", outfile="false_state.raw",
              valid_from=str(valid_from), case=str(case), data=str(data_on))
    return measure("--dir", str(folder), "--vddd", "1.8")


def test_an_ideal_receiver_gives_known_figures(tmp_path):
    done = ideal_run(tmp_path, "12.1u")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert sorted(got) == ["end_dop_mv", "end_vg", "inside_us", "valid_us", "window_us"]
    transitions, _ = rx.pattern_transitions(rx.read_pwl(ROOT / "benches/false_state_pattern.sp"))
    last_bad = max(k for k in transitions if k * UI < 12.1e-6)
    lat = float(re.search(r"chain latency (\S+) ns", done.stdout).group(1)) * 1e-9
    assert lat == pytest.approx(1e-9, abs=0.5e-9)
    assert got["valid_us"] == pytest.approx(((last_bad + 1) * UI + lat) * 1e6, abs=0.002)
    assert got["window_us"] == pytest.approx(10 * (1 - 0.3 / 0.85), abs=0.002)
    assert got["inside_us"] == pytest.approx(got["window_us"], abs=0.002)
    assert got["end_dop_mv"] == pytest.approx(0.0, abs=0.01) and got["end_vg"] == pytest.approx(0.757, abs=1e-4)
    assert "the transient started from: op - on -850.00 mV, vg 0.5540 V: the false state" in done.stdout
    assert "the nodesets held it" in done.stdout    # the deck's op vectors say -850 mV, 0.554 V


def test_an_ideal_receiver_never_valid_prints_a_bound(tmp_path):
    done = ideal_run(tmp_path, "1")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["valid_us"] == pytest.approx(30.0, abs=0.002)
    assert "valid_us is only a lower bound" in done.stdout


def test_an_ideal_run_without_data_prints_no_valid_time(tmp_path):
    done = ideal_run(tmp_path, "12.1u", case=0, data_on=0)
    assert done.returncode == 0, done.stderr
    assert "valid_us" not in figures(done.stdout) and "no data in this run" in done.stdout
    assert "op by ngspice's own search: op - on -850.00 mV, vg 0.5540 V: the false state" in done.stdout


def test_a_missing_raw_file_gives_no_figure(tmp_path):
    done = measure("--dir", str(tmp_path), "--vddd", "1.8")
    assert done.returncode == 2 and "no such raw file" in done.stderr
    assert figures(done.stdout) == {}


def test_a_garbled_raw_file_gives_no_figure(tmp_path):
    (tmp_path / "false_state.raw").write_bytes(b"Title: boltrx\nNo. Variables: 9\n\x00\x17garbage")
    done = measure("--dir", str(tmp_path), "--vddd", "1.8")
    assert done.returncode == 2 and "false_state.raw" in done.stderr
    assert figures(done.stdout) == {}
