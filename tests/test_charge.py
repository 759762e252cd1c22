# ------------------------------------------------------------------------------
# test_charge.py  Charge analysis, bench code and run verdict tests
# ------------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from onastim.charge import (ChargeError, analyse, expected_charge, find_phases, integrate, read_code,
                             read_table)
from onastim.verdict import VerdictError, read_pending, read_rows, verdict

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RELATIVE = 1e-9

# Figures of the synthetic pulses, worked out by hand from the generator's
# constants (151.2 uA for 50 us and 37.8 uA times a segment factor for 200 us)
FORWARD = (1.02, 0.99, 1.005, 0.985)
Q_CATH = 151.2e-6 * 50e-6
Q_EDGE_LAG = 151.2e-6 * 100e-9
OVERHEAD_UA = 72 + 20 * 50 / 275
Q_TOTAL = 4 * Q_CATH
Q_CATH_CODE8 = 8 * 0.6e-6 * 4 * 50e-6

# Four segments' current in the cathodic phase against anodic factors that add
# up to 3.99, so every group of four pulses leaves 0.25% of its cathodic charge
UNBALANCED = (1.012, 0.994, 1.003, 0.981)
IMBALANCE_UNBALANCED = 0.25
I_SEGMENT = 37.8e-6
ANODIC_LAG = 150e-9


def load(name):
    return read_table(CASES / name)


def close(value, expected):
    return value == pytest.approx(expected, rel=RELATIVE, abs=0)


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_integrate_interpolates_window_ends():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    current = np.array([0.0, 2.0, 2.0, 0.0])
    assert close(integrate(time, current, 0.5, 3.5), 5.5)
    assert close(integrate(time, current, 0.0, 4.0), 6.0)
    assert integrate(time, current, 2.0, 2.0) == 0.0


def test_integrate_irregular_points():
    generator = np.random.default_rng(3)
    time = np.unique(np.concatenate(([0.0, 10.0, 2.0, 7.0], generator.uniform(0, 10, 50))))
    current = np.interp(time, [0.0, 2.0, 7.0, 10.0], [1.0, 1.0, 3.0, 3.0])
    assert close(integrate(time, current, 0.0, 10.0), 2 + 10 + 9)


@pytest.mark.parametrize("start, stop", [(3.5, 0.5), (-1.0, 2.0), (1.0, 4.5)])
def test_integrate_rejects_bad_window(start, stop):
    with pytest.raises(ChargeError):
        integrate([0.0, 1.0, 3.0, 4.0], [0.0, 2.0, 2.0, 0.0], start, stop)


@pytest.mark.parametrize("time, current", [
    ([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 1.0, 0.0]),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0, 3.0], [0.0, np.nan, 1.0, 0.0]),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_integrate_rejects_bad_waveform(time, current):
    with pytest.raises(ChargeError):
        integrate(time, current, 0.0, 0.5)


# ------------------------------------------------------------------------------
# Phases
# ------------------------------------------------------------------------------

def test_phases_cross_at_mid_swing():
    time = np.array([0.0, 1.0, 2.0, 5.0, 6.0, 8.0])
    logic = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    assert find_phases(time, logic) == [(1.5, 5.5)]
    assert find_phases(time, logic, threshold=0.45) == [(1.25, 5.75)]


def test_open_phase_is_truncated():
    with pytest.raises(ChargeError, match="truncated"):
        find_phases([0.0, 1.0, 2.0], [0.0, 0.0, 1.8])


def test_phase_high_at_start_fails():
    with pytest.raises(ChargeError):
        find_phases([0.0, 1.0, 2.0], [1.8, 0.0, 0.0])


# ------------------------------------------------------------------------------
# Synthetic pulse trains
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, factors, imbalance", [
    ("forward.dat", FORWARD, 0.0),
    ("reverse.dat", FORWARD[::-1], 0.0),
    ("unbalanced.dat", UNBALANCED, IMBALANCE_UNBALANCED),
    ("unbalanced_reverse.dat", UNBALANCED[::-1], IMBALANCE_UNBALANCED),
])
def test_exact_pulses(name, factors, imbalance):
    report = analyse(load(name), code=63)
    assert [pulse.segment for pulse in report.pulses] == [0, 1, 2, 3]
    for pulse, factor in zip(report.pulses, factors):
        assert close(pulse.q_cath, Q_CATH)
        assert close(pulse.q_anod, factor * Q_CATH)
        assert close(pulse.net, (1 - factor) * Q_CATH)
        assert pulse.imbalance_pct == pytest.approx(100 * (1 - factor), abs=1e-9)
        assert pulse.window_cath_ns == pytest.approx(0, abs=1e-6)
        assert pulse.window_anod_ns == pytest.approx(0, abs=1e-6)
        for charge in pulse.edges.values():
            assert charge == pytest.approx(0, abs=1e-20)
    assert report.imbalance_pct == pytest.approx(imbalance, abs=1e-9)
    assert report.pulses_ok == 4
    assert close(report.overhead_uA, OVERHEAD_UA)
    assert report.q_check_pct == pytest.approx(0, abs=1e-9)
    assert report.comp_flags == 1


def test_worst_pulse_either_order():
    forward = [pulse.imbalance_pct for pulse in analyse(load("forward.dat"), code=63).pulses]
    reverse = [pulse.imbalance_pct for pulse in analyse(load("reverse.dat"), code=63).pulses]
    assert forward == pytest.approx(reverse[::-1], abs=1e-9)
    assert min(forward) == pytest.approx(-2, abs=1e-9)
    assert int(np.argmin(forward)) == 0
    assert int(np.argmin(reverse)) == 3
    assert max(map(abs, forward)) == pytest.approx(max(map(abs, reverse)), abs=1e-9)


def test_factor_of_two_in_current():
    table = load("forward.dat")
    table["ie"] = 2 * table["ie"]
    report = analyse(table, code=63)
    assert close(report.pulses[0].q_cath, 2 * Q_CATH)
    assert report.pulses_ok == 0


def test_factor_of_two_in_time():
    table = load("forward.dat")
    table["time"] = 2 * table["time"]
    report = analyse(table, code=63)
    assert close(report.pulses[1].q_anod, 2 * FORWARD[1] * Q_CATH)
    assert report.pulses_ok == 0


def test_late_current_edge():
    report = analyse(load("lagging.dat"), code=63)
    first = report.pulses[0]
    assert close(first.edges["cath_rise"], -Q_EDGE_LAG)
    assert first.edges["cath_fall"] == pytest.approx(0, abs=1e-20)
    assert first.window_cath_ns == pytest.approx(-100, abs=1e-6)
    assert close(first.q_cath, Q_CATH - Q_EDGE_LAG)
    assert report.pulses[1].window_cath_ns == pytest.approx(0, abs=1e-6)
    assert report.imbalance_pct == pytest.approx(-100 * Q_EDGE_LAG / (Q_TOTAL - Q_EDGE_LAG), rel=1e-9)


def test_unbalanced_worst_pulse_either_order():
    forward = [pulse.imbalance_pct for pulse in analyse(load("unbalanced.dat"), code=63).pulses]
    reverse = [pulse.imbalance_pct for pulse in analyse(load("unbalanced_reverse.dat"), code=63).pulses]
    assert forward == pytest.approx([-1.2, 0.6, -0.3, 1.9], abs=1e-9)
    assert reverse == pytest.approx([1.9, -0.3, 0.6, -1.2], abs=1e-9)
    assert int(np.argmax(np.abs(forward))) == 3
    assert int(np.argmax(np.abs(reverse))) == 0


def test_late_anodic_edge():
    report = analyse(load("lagging_anodic.dat"), code=63)
    late = report.pulses[1]
    lost = UNBALANCED[1] * I_SEGMENT * ANODIC_LAG
    assert late.window_anod_ns == pytest.approx(-150, abs=1e-6)
    assert close(late.q_anod, UNBALANCED[1] * Q_CATH - lost)
    assert close(late.edges["anod_rise"], lost)
    assert late.edges["anod_fall"] == pytest.approx(0, abs=1e-20)
    assert late.edges["cath_rise"] == pytest.approx(0, abs=1e-20)
    for index in (0, 2, 3):
        assert report.pulses[index].window_anod_ns == pytest.approx(0, abs=1e-6)
    for pulse in report.pulses:
        assert pulse.window_cath_ns == pytest.approx(0, abs=1e-6)
    net = (4 - sum(UNBALANCED)) * Q_CATH + lost
    assert report.imbalance_pct == pytest.approx(100 * net / Q_TOTAL, rel=1e-9)
    assert late.imbalance_pct == pytest.approx(100 * ((1 - UNBALANCED[1]) * Q_CATH + lost) / Q_CATH, rel=1e-9)


def test_charge_after_wake_counts():
    table = load("forward.dat")
    time, current = table["time"], table["ie"].copy()
    asleep = np.flatnonzero((time > 290e-6) & (time < 300e-6))
    index = asleep[len(asleep) // 2]
    current[index] = -1e-6
    table["ie"] = current
    tail = 1e-6 * (time[index + 1] - time[index - 1]) / 2
    report = analyse(table, code=63)
    assert close(report.pulses[0].q_anod, FORWARD[0] * Q_CATH + tail)
    assert close(report.pulses[1].q_anod, FORWARD[1] * Q_CATH)


def test_swapped_phase_lines_fail():
    table = load("forward.dat")
    table["cath"], table["anod"] = table["anod"], table["cath"]
    with pytest.raises(ChargeError):
        analyse(table, code=63)


def test_swapped_current_sign_fails():
    table = load("forward.dat")
    table["ie"] = -table["ie"]
    with pytest.raises(ChargeError, match="sign"):
        analyse(table, code=63)


def test_capacitor_cross_check():
    table = load("forward.dat")
    table["vc"] = table["vc"].copy()
    table["vc"][-1] += 1e-3
    report = analyse(table, code=63)
    assert close(report.q_check_pct, -100 * 7e-9 * 1e-3 / Q_TOTAL)


# ------------------------------------------------------------------------------
# Rotation
# ------------------------------------------------------------------------------

def test_rotation_may_start_anywhere():
    table = load("forward.dat")
    lines = [table[f"seg{index}"] for index in range(4)]
    for index in range(4):
        table[f"seg{(index + 2) % 4}"] = lines[index]
    report = analyse(table, code=63)
    assert [pulse.segment for pulse in report.pulses] == [2, 3, 0, 1]
    assert report.pulses_ok == 4


def test_rotation_out_of_order():
    table = load("forward.dat")
    table["seg1"], table["seg2"] = table["seg2"], table["seg1"]
    report = analyse(table, code=63)
    assert [pulse.segment for pulse in report.pulses] == [0, 2, 1, 3]
    assert report.pulses_ok == 1


def test_two_anodic_segments_fail_their_pulse():
    table = load("forward.dat")
    table["seg3"] = np.maximum(table["seg3"], table["seg2"])
    report = analyse(table, code=63)
    assert report.pulses[2].segment is None
    assert report.pulses_ok == 2


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["truncated_phase.dat", "truncated_pulses.dat", "truncated_line.dat"])
def test_truncated_records_fail(name):
    with pytest.raises(ChargeError):
        analyse(load(name), code=63)


@pytest.mark.parametrize("name", ["garbled_text.dat", "garbled_nan.dat", "garbled_time.dat", "garbled_column.dat"])
def test_garbled_records_fail(name):
    with pytest.raises(ChargeError):
        load(name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ChargeError):
        read_table(tmp_path / "channel.dat")


def test_wrong_pulse_count_fails():
    with pytest.raises(ChargeError, match="pulses"):
        analyse(load("forward.dat"), code=63, pulses=5)


# ------------------------------------------------------------------------------
# Code
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, charge", [(63, 7.56e-9), (8, 0.96e-9), (1, 0.12e-9)])
def test_expected_charge_follows_code(code, charge):
    assert close(expected_charge(code), charge)


@pytest.mark.parametrize("code", [0, 64, -8, 8.0, "8", True, None])
def test_expected_charge_rejects_bad_code(code):
    with pytest.raises(ChargeError):
        expected_charge(code)


def test_pulses_at_code_8():
    report = analyse(load("code8.dat"), code=8)
    assert report.pulses_ok == 4
    assert close(report.expected_charge, Q_CATH_CODE8)
    for pulse, factor in zip(report.pulses, FORWARD):
        assert close(pulse.q_cath, Q_CATH_CODE8)
        assert close(pulse.q_anod, factor * Q_CATH_CODE8)
        assert pulse.imbalance_pct == pytest.approx(100 * (1 - factor), abs=1e-9)
    assert report.imbalance_pct == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("name, code", [("code8.dat", 63), ("forward.dat", 8), ("code8.dat", 16), ("forward.dat", 32)])
def test_wrong_code_fails_every_pulse(name, code):
    assert analyse(load(name), code=code).pulses_ok == 0


@pytest.mark.parametrize("text, code", [("code = 8\n", 8), ("code = 63", 63), ("  code=16  \n\n", 16),
                                        ("code = 3.2e1\n", 32)])
def test_read_code(tmp_path, text, code):
    (tmp_path / "channel.code").write_text(text)
    assert read_code(tmp_path / "channel.code") == code


@pytest.mark.parametrize("text", ["", "code = \n", "code = 8.5\n", "code = 64\n", "code = 0\n", "code = nan\n",
                                  "code = eight\n", "level = 8\n", "code = 8\ncode = 16\n", "8\n"])
def test_read_code_rejects_garbled_file(tmp_path, text):
    (tmp_path / "channel.code").write_text(text)
    with pytest.raises(ChargeError):
        read_code(tmp_path / "channel.code")


def test_read_code_missing_file_fails(tmp_path):
    with pytest.raises(ChargeError):
        read_code(tmp_path / "channel.code")


# ------------------------------------------------------------------------------
# Post script and cases
# ------------------------------------------------------------------------------

def run_post(*arguments, directory=None, code=None):
    environment = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_CODE")}
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    if code is not None:
        environment["SIGNOFF_CODE"] = code
    return subprocess.run([sys.executable, str(ROOT / "benches" / "channel_post.py"), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def run_folder(path, case, code):
    (path / "channel.dat").write_text((CASES / case).read_text())
    if code is not None:
        (path / "channel.code").write_text(f"code = {code}\n")
    return path


def figures_of(done):
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return figures


def test_post_prints_figures(tmp_path):
    done = run_post(directory=run_folder(tmp_path, "forward.dat", 63))
    assert done.returncode == 0, done.stderr
    figures = figures_of(done)
    assert figures["pulses_ok"] == [4]
    assert len(figures["imbalance1_pct"]) == 4
    assert len(figures["q_edge_pC"]) == 16
    assert len(figures["window_cath_ns"]) == 4 and len(figures["window_anod_ns"]) == 4
    for name in ("imbalance_pct", "overhead_uA", "q_check_pct", "comp_flags"):
        assert len(figures[name]) == 1


def test_post_prints_unbalanced_figures(tmp_path):
    done = run_post(directory=run_folder(tmp_path, "unbalanced.dat", 63))
    assert done.returncode == 0, done.stderr
    figures = figures_of(done)
    assert figures["imbalance_pct"] == pytest.approx([IMBALANCE_UNBALANCED], rel=1e-5)
    assert figures["imbalance1_pct"] == pytest.approx([-1.2, 0.6, -0.3, 1.9], rel=1e-5)
    assert figures["q_cath_nC"] == pytest.approx([Q_CATH * 1e9] * 4, rel=1e-5)
    assert figures["q_anod_nC"] == pytest.approx([factor * Q_CATH * 1e9 for factor in UNBALANCED], rel=1e-5)


def test_post_prints_window_and_edge_figures(tmp_path):
    done = run_post(directory=run_folder(tmp_path, "lagging_anodic.dat", 63))
    assert done.returncode == 0, done.stderr
    figures = figures_of(done)
    lost_pC = UNBALANCED[1] * I_SEGMENT * ANODIC_LAG * 1e12
    assert figures["window_anod_ns"] == pytest.approx([0, -150, 0, 0], abs=1e-3)
    assert figures["window_cath_ns"] == pytest.approx([0, 0, 0, 0], abs=1e-3)
    edges = [0.0] * 16
    edges[4 + 2] = lost_pC
    assert figures["q_edge_pC"] == pytest.approx(edges, abs=1e-5)

    done = run_post(directory=run_folder(tmp_path, "lagging.dat", 63))
    assert done.returncode == 0, done.stderr
    figures = figures_of(done)
    assert figures["window_cath_ns"] == pytest.approx([-100, 0, 0, 0], abs=1e-3)
    assert figures["q_edge_pC"][0] == pytest.approx(-Q_EDGE_LAG * 1e12, rel=1e-5)


@pytest.mark.parametrize("arguments", [[str(CASES / "truncated_phase.dat"), "--code", "63"],
                                       [str(CASES / "forward.dat"), "--code", "63", "--pulses", "3"],
                                       [str(CASES / "forward.dat"), "--code", "64"]])
def test_post_fails_on_bad_record(arguments):
    done = run_post(*arguments)
    assert done.returncode != 0
    assert "channel_post:" in done.stderr


def test_post_fails_without_table(tmp_path):
    assert run_post(directory=tmp_path).returncode != 0
    assert run_post().returncode != 0


@pytest.mark.parametrize("case, code, good", [("code8.dat", 8, 4), ("code8.dat", 63, 0),
                                              ("forward.dat", 63, 4), ("forward.dat", 8, 0)])
def test_post_takes_code_from_run_folder(tmp_path, case, code, good):
    done = run_post(directory=run_folder(tmp_path, case, code))
    assert done.returncode == 0, done.stderr
    assert figures_of(done)["pulses_ok"] == [good]


def test_post_code_option_overrides_folder(tmp_path):
    run_folder(tmp_path, "code8.dat", 63)
    done = run_post(str(tmp_path / "channel.dat"), "--code", "8")
    assert done.returncode == 0, done.stderr
    assert figures_of(done)["pulses_ok"] == [4]


def test_post_fails_without_code(tmp_path):
    done = run_post(directory=run_folder(tmp_path, "forward.dat", None))
    assert done.returncode != 0
    assert "channel.code" in done.stderr


@pytest.mark.parametrize("swept, status", [("8", 0), ("8.0", 0), ("16", 1), ("eight", 1)])
def test_post_checks_swept_code(tmp_path, swept, status):
    done = run_post(directory=run_folder(tmp_path, "code8.dat", 8), code=swept)
    assert (done.returncode != 0) == bool(status), done.stderr


def test_cases_match_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, content in module.cases().items():
        assert (CASES / name).read_text() == content, name


# ------------------------------------------------------------------------------
# Verdict of a run
# ------------------------------------------------------------------------------

SIM_LOG = """channel tt: pulses_ok=4, imbalance_pct=0.011
row imbalance, met on the schematic: 0.011 % (at least -0.1, at most 0.1) at tt
row window_cathodic, missed on the schematic: 5.8 ns (at least -3, at most 3) at tt
row charge_check, not measured: 1 of 1 runs gave no value
row imbalance_stretch, missed on the schematic (stretch): 0.03 % (at least -0.02, at most 0.02) at tt
"""


def test_verdict_sorts_rows(tmp_path):
    (tmp_path / "sim.log").write_text(SIM_LOG)
    rows = read_rows(tmp_path / "sim.log")
    pending = {"onastim:spec:window_*": "edge charge", "model": "not built"}
    met, stretch, waiting, missed = verdict(rows, pending)
    assert [row["name"] for row in met] == ["imbalance"]
    assert [row["name"] for row in stretch] == ["imbalance_stretch"]
    assert [row["name"] for row, _ in waiting] == ["window_cathodic"]
    assert [row["name"] for row in missed] == ["charge_check"]
    assert verdict(rows, {"other:spec:window_cathodic": "x"})[3][0]["name"] == "window_cathodic"


@pytest.mark.parametrize("text", ["", "channel tt: pulses_ok=4\nNot a sign-off.\n"])
def test_verdict_without_rows_fails(tmp_path, text):
    (tmp_path / "sim.log").write_text(text)
    with pytest.raises(VerdictError):
        read_rows(tmp_path / "sim.log")


def test_verdict_missing_inputs_fail(tmp_path):
    with pytest.raises(VerdictError):
        read_rows(tmp_path / "sim.log")
    with pytest.raises(VerdictError):
        read_pending(tmp_path / "pending")
