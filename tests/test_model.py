# ------------------------------------------------------------------------------
# test_model.py  Block-run measurements of the model bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402


def write_ramp(path, static, capacitance, idac=0.65, rate=model.RAMP_RATE):
    """An up-and-down SINK ramp of known static current and capacitance."""
    turn = (4.6 - 0.4) / rate
    time = np.linspace(0, 2 * turn, 841)
    sink = np.where(time <= turn, 0.4 + rate * time, 4.6 - rate * (time - turn))
    slope = np.where(time <= turn, rate, -rate)
    current = static(sink) + capacitance(sink) * slope
    table = np.column_stack([time, current, sink, np.full_like(time, idac)])
    np.savetxt(path, table, header="time isink vsink vidac", comments=" ")


def test_ramp_gives_gain_and_capacitance(tmp_path):
    path = tmp_path / "core_0"
    write_ramp(path, lambda v: 37.8e-6 * (1 + 1e-5 * (v - 2.5)), lambda v: 0.2e-12 + 0.1e-12 * (v < 2.2))
    gain, capacitance = model.ramp_table(path)
    input_current = model.CORE_INPUT - 0.65 / model.CORE_INPUT_R
    expected = 37.8e-6 * (1 + 1e-5 * (model.LEVELS - 2.5)) / input_current
    assert gain == pytest.approx(expected, rel=1e-9)
    assert capacitance[model.LEVELS > 2.3] == pytest.approx(0.2e-12, rel=1e-6)
    assert capacitance[model.LEVELS < 2.1] == pytest.approx(0.3e-12, rel=1e-6)


def test_ramp_sign_of_capacitance(tmp_path):
    # a current that is higher on the falling ramp is a negative capacitance
    path = tmp_path / "core_0"
    write_ramp(path, lambda v: 37.8e-6 + 0 * v, lambda v: -0.5e-12 + 0 * v)
    _, capacitance = model.ramp_table(path)
    assert capacitance == pytest.approx(-0.5e-12, rel=1e-6)


def test_ramp_that_misses_the_levels_fails(tmp_path):
    path = tmp_path / "core_0"
    write_ramp(path, lambda v: 37.8e-6 + 0 * v, lambda v: 0 * v)
    data = np.loadtxt(path, skiprows=1)
    data = data[data[:, 2] < 4.0]
    np.savetxt(path, data, header="time isink vsink vidac", comments=" ")
    with pytest.raises(model.BenchError):
        model.ramp_table(path)


def test_garbled_ramp_fails(tmp_path):
    path = tmp_path / "core_0"
    path.write_text(" time isink vsink vidac\n 0 1e-6 0.4 nan\n 1e-6 1e-6 4.6 0.6\n")
    with pytest.raises(model.BenchError):
        model.ramp_table(path)
    path.write_text(" time isink vsink\n 0 1e-6 0.4\n")
    with pytest.raises(model.BenchError):
        model.ramp_table(path)


def test_charge_of_a_known_capacitance():
    capacitance = 0.1e-12 + 0.05e-12 * model.LEVELS
    charge = model.charge(capacitance)
    expected = 0.1e-12 * (model.LEVELS - 0.5) + 0.025e-12 * (model.LEVELS ** 2 - 0.25)
    assert charge == pytest.approx(expected, rel=1e-9, abs=1e-20)


def test_parameters_read_back(tmp_path):
    path = tmp_path / "params.spice"
    values = {"ibit0": 1.02e-7, "q_cath": -1.5e-13, "a3_8": 5.9179}
    model.write_params(path, values)
    assert model.read_params(path) == pytest.approx(values, rel=1e-11)


# ------------------------------------------------------------------------------
# Channel table beside the model
# ------------------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases"
FORWARD = (1.02, 0.99, 1.005, 0.985)


def channel_folder(path, case, code):
    (path / "channel.dat").write_text((CASES / case).read_text())
    if code is not None:
        (path / "channel.code").write_text(f"code = {code}\n")
    return path


@pytest.mark.parametrize("case, factors", [("forward.dat", FORWARD), ("reverse.dat", FORWARD[::-1])])
def test_channel_table_gives_each_pulse(tmp_path, monkeypatch, case, factors):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    report = model.channel_report(channel_folder(tmp_path, case, 63))
    singles = [100 * (1 - factor) for factor in factors]
    assert report.pulses_ok == 4
    assert [pulse.imbalance_pct for pulse in report.pulses] == pytest.approx(singles, abs=1e-9)
    lines = model.figure_lines(report)
    assert lines[0] == "pulses_ok = 4"
    assert [float(line.split(" = ")[1]) for line in lines if line.startswith("imbalance1_pct")] == \
        pytest.approx(singles, abs=1e-5)


@pytest.mark.parametrize("case, code, swept", [("garbled_text.dat", 63, None), ("garbled_nan.dat", 63, None),
                                               ("truncated_line.dat", 63, None), ("forward.dat", None, None),
                                               ("code8.dat", 8, None), ("forward.dat", 63, "8")])
def test_channel_table_that_cannot_serve_fails(tmp_path, monkeypatch, case, code, swept):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    if swept is not None:
        monkeypatch.setenv("SIGNOFF_CODE", swept)
    with pytest.raises(model.BenchError):
        model.channel_report(channel_folder(tmp_path, case, code))
