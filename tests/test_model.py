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


# ------------------------------------------------------------------------------
# Model parameters and figures from the block runs
# ------------------------------------------------------------------------------

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from onastim import model_params  # noqa: E402
from onastim.charge import analyse, read_table  # noqa: E402

ZERO_CODE = 4e-9
BIT_CURRENTS = (102.3e-9, 201.1e-9, 399.8e-9, 805.0e-9, 1608.6e-9, 3202.2e-9)


def dac_log(currents):
    """ngspice output of the DAC run with its 'code N idac_nA = X' lines."""
    lines = ["Circuit: model_dac", "Note: Starting dynamic gmin stepping"]
    lines += [f"code {code} idac_nA = {current * 1e9:.9g}" for code, current in currents.items()]
    return "\n".join(lines + ["Total analysis time (seconds) = 5.6"]) + "\n"


def dac_run():
    currents = {0: ZERO_CODE}
    currents |= {1 << bit: ZERO_CODE + current for bit, current in enumerate(BIT_CURRENTS)}
    return currents


def test_bit_currents_stand_above_the_zero_code_current():
    zero, bits = model_params.bit_currents(model_params.dac_currents(dac_log(dac_run())))
    assert zero == pytest.approx(ZERO_CODE, rel=1e-6)
    assert bits == pytest.approx(BIT_CURRENTS, rel=1e-6)


@pytest.mark.parametrize("change", ["missing", "garbled", "nan", "twice"])
def test_dac_output_that_cannot_serve_fails(change):
    currents = dac_run()
    text = dac_log(currents)
    if change == "missing":
        text = text.replace("code 8 idac_nA", "code 9 idac_nA")
    elif change == "garbled":
        text = text.replace("code 16 idac_nA = 1612.6", "code 16 idac_nA = 16l2.6")
    elif change == "nan":
        text = text.replace("code 32 idac_nA = 3206.2", "code 32 idac_nA = nan")
    else:
        text += "code 32 idac_nA = 3206.2\n"
    assert text != dac_log(currents)
    with pytest.raises(model_params.ParameterError):
        model_params.bit_currents(model_params.dac_currents(text))


def test_bit_current_below_zero_code_fails():
    currents = dac_run()
    currents[4] = ZERO_CODE - 1e-9
    with pytest.raises(model_params.ParameterError):
        model_params.bit_currents(currents)


@pytest.mark.parametrize("four", [(24.12, 23.95, 24.0), (23.95, 24.12, 24.0)])
def test_four_on_ratio_in_both_orders(four):
    gains = [(6.01, 5.99, 6.0), (6.02, 5.98, 6.0), (5.98, 6.0, 6.0), (6.0, 5.97, 5.9)]
    ratio = model_params.four_on_ratio(four, gains)
    sums = np.sum(gains, axis=0)
    assert ratio == pytest.approx(np.array(four) / sums, rel=1e-12)
    assert (ratio[0] > 1) == (four[0] > sums[0])


@pytest.mark.parametrize("gains", [[(6.0, 6.0)] * 4, [(6.0, np.nan, 6.0)] * 4, [(0.0, 0.0, 0.0)] * 4])
def test_four_on_ratio_that_cannot_serve_fails(gains):
    with pytest.raises(model_params.ParameterError):
        model_params.four_on_ratio((24.0, 24.0, 24.0), gains)


def pulse_table(path, cathodic, anodic):
    """One pulse as the pulse runs write it, cathodic and anodic plateau currents in amperes."""
    edge = 10e-9
    wake, cath, anod, end = (10e-6, 285e-6), (20e-6, 70e-6), (80e-6, 280e-6), 300e-6
    corners = sorted({0.0, end} | {moment + offset for window in (wake, cath, anod)
                                   for moment in window for offset in (0.0, edge)})
    time = np.array(sorted(set(corners) | set(np.linspace(0, end, 301))))

    def level(window):
        return np.clip((time - window[0]) / edge, 0, 1) - np.clip((time - window[1]) / edge, 0, 1)

    current = cathodic * level(cath) - anodic * level(anod)
    steps = np.diff(time) * (current[1:] + current[:-1]) / 2
    columns = {"time": time, "ie": current, "vc": 0.3 + np.concatenate(([0.0], np.cumsum(steps))) / 7e-9,
               "wake": 1.8 * level(wake), "cath": 1.8 * level(cath), "anod": 1.8 * level(anod),
               "seg0": 1.8 * level(wake), "ivdd": np.full_like(time, 60e-6), "ivstim": np.abs(current),
               "comp": np.zeros_like(time)}
    for segment in (1, 2, 3):
        columns[f"seg{segment}"] = 1.8 * level((wake[0], 75e-6))
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")
    return analyse(read_table(path), code=63, pulses=1).pulses[0]


@pytest.mark.parametrize("bridge, ideal", [((151.3e-6, 37.79e-6), (151.2e-6, 37.82e-6)),
                                           ((151.2e-6, 37.82e-6), (151.3e-6, 37.79e-6))])
def test_bridge_charges_in_both_orders(tmp_path, bridge, ideal):
    through_bridge = pulse_table(tmp_path / "bridge.dat", *bridge)
    through_switches = pulse_table(tmp_path / "ideal.dat", *ideal)
    q_cath, q_anod = model_params.bridge_charges(through_bridge, through_switches)
    assert q_cath == pytest.approx((bridge[0] - ideal[0]) * 50e-6, rel=1e-6)
    assert q_anod == pytest.approx((bridge[1] - ideal[1]) * 200e-6, rel=1e-6)


def test_bridge_charge_of_no_pulse_fails(tmp_path):
    through_bridge = pulse_table(tmp_path / "bridge.dat", 151.3e-6, 37.79e-6)
    through_bridge.q_anod = float("nan")
    with pytest.raises(model_params.ParameterError):
        model_params.bridge_charges(through_bridge, pulse_table(tmp_path / "ideal.dat", 151.2e-6, 37.8e-6))
    with pytest.raises(model_params.ParameterError):
        model_params.bridge_charges(pulse_table(tmp_path / "ideal.dat", 151.2e-6, 37.8e-6), through_bridge)


@pytest.mark.parametrize("model_uA, transistors_uA, error", [(151.2, 150.0, 0.8), (148.5, 150.0, 1.0)])
def test_full_scale_error_in_both_orders(model_uA, transistors_uA, error):
    output = f"Circuit: cathodic\ni_cath_uA = {transistors_uA}\ndroop_pct = 0.0015\n"
    transistors = model_params.cathodic_current(output)
    assert transistors == pytest.approx(transistors_uA * 1e-6, rel=1e-12)
    assert model_params.full_scale_error_pct(model_uA * 1e-6, transistors) == pytest.approx(error, rel=1e-9)


@pytest.mark.parametrize("output", ["no cathodic current\n", "i_cath_uA = 15o.4\n", "i_cath_uA = nan\n",
                                    "i_cath_uA = -150.4\n", "i_cath_uA = 150.4\ni_cath_uA = 150.5\n"])
def test_cathodic_output_that_cannot_serve_fails(output):
    with pytest.raises(model_params.ParameterError):
        model_params.cathodic_current(output)


def test_full_scale_error_of_no_current_fails():
    with pytest.raises(model_params.ParameterError):
        model_params.full_scale_error_pct(150e-6, 0.0)
    with pytest.raises(model_params.ParameterError):
        model_params.full_scale_error_pct(float("nan"), 150e-6)
