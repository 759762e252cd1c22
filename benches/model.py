#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  Model bench, and the channel beside the model
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# OpenBLAS starts a spinning thread for each core when numpy is imported, which
# costs 0.6 CPU s a run, and the bench's arrays are too small to need one.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onastim.charge import ChargeError, analyse, integrate, read_table  # noqa: E402
from onastim.model_params import (bit_currents, bridge_charges, cathodic_current, dac_currents,  # noqa: E402
                                  four_on_ratio, full_scale_error_pct)
from channel_post import figure_lines, table_code  # noqa: E402

DECKS = ROOT / "benches" / "model"
CODE = 63
CORE_INPUT = 6.3e-6
CORE_INPUT_R = 1e9
RAMP_RATE = (4.6 - 0.4) / 100e-6
LEVELS = 0.5 + 0.5 * np.arange(9)
SEGMENTS = 4
MINUTES = 30


class BenchError(RuntimeError):
    """A block run or model run that gives no trustworthy figure."""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def corner_lines():
    """Supply parameters and temperature of the corner, for decks without the models."""
    return (f".param vdd={os.environ['SIGNOFF_VDD']}\n"
            f".param vstim={os.environ['SIGNOFF_VSTIM']}\n"
            f".temp {os.environ['SIGNOFF_TEMP']}\n")


def deck_text(path, transistors):
    body = Path(path).read_text().replace("$ROOT", str(ROOT))
    if transistors:
        head = Path(os.environ["SIGNOFF_HEADER"]).read_text() + \
            f".include {os.environ['SIGNOFF_NETLIST']}\n"
    else:
        head = corner_lines()
    title, rest = body.split("\n", 1)
    return f"{title}\n{head}{rest}"


def ngspice(work, stem, text):
    """Run one deck in the work folder; any error line or a bad exit fails the bench."""
    deck = work / f"{stem}.sp"
    log = work / f"{stem}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=out,
                              stderr=subprocess.STDOUT, timeout=MINUTES * 60)
    output = log.read_text()
    bad = [line for line in output.splitlines()
           if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|"
                        r"Unable to open|no such (command|vector)", line, re.I)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{stem}: ngspice failed ({(bad or ['exit ' + str(done.returncode)])[0].strip()}); "
                         f"see {log}")
    return output


# ------------------------------------------------------------------------------
# DAC: bit currents into the core
# ------------------------------------------------------------------------------

def dac_bits(work):
    output = ngspice(work, "dac", deck_text(DECKS / "dac.sp", True))
    return bit_currents(dac_currents(output))


# ------------------------------------------------------------------------------
# Core: gains and SINK capacitance over SINK, four on and one on
# ------------------------------------------------------------------------------

def ramp_table(path):
    """Static current and capacitance at LEVELS from one up-and-down ramp."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"core: {path.name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise BenchError(f"core: {path.name} is not a table of time, current, SINK and IDAC")
    time, current, sink, idac = data.T
    turn = np.argmax(sink)
    up, down = slice(0, turn + 1), slice(turn, None)
    if sink[up][0] > LEVELS[0] or sink[turn] < LEVELS[-1] or sink[down][-1] > LEVELS[0]:
        raise BenchError(f"core: {path.name} does not span {LEVELS[0]} V to {LEVELS[-1]} V")
    rising = np.interp(LEVELS, sink[up], current[up])
    falling = np.interp(LEVELS, sink[down][::-1], current[down][::-1])
    input_current = CORE_INPUT - np.mean(idac) / CORE_INPUT_R
    return (rising + falling) / 2 / input_current, (rising - falling) / 2 / RAMP_RATE


def core_tables(work):
    ngspice(work, "core", deck_text(DECKS / "core.sp", True))
    four_gain, four_cap = ramp_table(work / "core_4")
    alone = [ramp_table(work / f"core_{segment}") for segment in range(SEGMENTS)]
    gains = [gain for gain, _ in alone]
    ratio = four_on_ratio(four_gain, gains)
    one_cap = np.mean([cap for _, cap in alone], axis=0)
    return gains, ratio, one_cap, four_cap


# ------------------------------------------------------------------------------
# Parameters, written into the run folder and read back
# ------------------------------------------------------------------------------

def write_params(path, values):
    lines = [".model ona_sink_model ona_model"]
    lines += [f"+ {name} = {value:.12e}" for name, value in values.items()]
    path.write_text("* parameters of the Verilog-A model, written by the model bench\n" + "\n".join(lines) + "\n")


def read_params(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\+ (\w+) = (\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def charge(capacitance):
    """SINK charge at LEVELS from the first level, trapezoidal over the capacitance."""
    steps = np.diff(LEVELS) * (capacitance[1:] + capacitance[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def model_values(vdd, izero, bits, gains, ratio, one_cap, four_cap, q_cath=0.0, q_anod=0.0):
    # A logic step 0.1 V wide leaves a level within 1e-7 of 0 or 1 at the rails,
    # so an idle segment adds at most 2 fC to a phase. At 0.05 V the segments
    # switched in a third of a nanosecond, and at ff_hot that step stopped the
    # pulse runs on too small a step at a level shifter.
    values = {"vth": vdd / 2, "vw": 0.1, "izero": izero}
    values |= {f"ibit{bit}": current for bit, current in enumerate(bits)}
    values |= {"v0": LEVELS[0], "dv": LEVELS[1] - LEVELS[0]}
    for segment, gain in enumerate(gains):
        values |= {f"a{segment}_{index}": value for index, value in enumerate(gain)}
    values |= {f"r_{index}": value for index, value in enumerate(ratio)}
    values |= {f"q1_{index}": value for index, value in enumerate(charge(one_cap))}
    values |= {f"q4_{index}": value for index, value in enumerate(charge(four_cap))}
    values |= {"q_cath": q_cath, "q_anod": q_anod}
    return values


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def pulse_report(work, stem, deck, pulses, transistors=False):
    text = deck_text(DECKS / deck, transistors)
    text = re.sub(r"^\.param pulses\s*=\s*\d+", f".param pulses = {pulses}", text, flags=re.M)
    text = re.sub(r"^wrdata \w+\.dat", f"wrdata {stem}.dat", text, flags=re.M)
    ngspice(work, stem, text)
    try:
        table = read_table(work / f"{stem}.dat")
        return analyse(table, code=CODE, pulses=pulses), table
    except ChargeError as error:
        raise BenchError(f"{stem}: {error}") from None


def cathodic_mean(report, table):
    """Mean electrode current over the first cathodic phase of a model run."""
    rise, fall = report.pulses[0].cathodic
    return integrate(table["time"], table["ie"], rise, fall) / (fall - rise)


# ------------------------------------------------------------------------------
# Transistor runs at the nominal sample
# ------------------------------------------------------------------------------

def transistor_cathodic(work):
    """Full-scale cathodic current of the whole channel on transistors."""
    output = ngspice(work, "cathodic", deck_text(ROOT / "benches" / "cathodic.sp", True))
    return cathodic_current(output)


def transistor_channel(work):
    """Four pulses of the whole channel on transistors."""
    ngspice(work, "channel", deck_text(ROOT / "benches" / "channel.sp", True))
    return channel_report(work)


def channel_report(work):
    """The channel's table at the code its deck wrote, which must be the model's."""
    path = work / "channel.dat"
    try:
        code = table_code(path)
        if code != CODE:
            raise ChargeError(f"the deck ran at code {code} and the model at {CODE}")
        return analyse(read_table(path), code=code, pulses=4)
    except ChargeError as error:
        raise BenchError(f"channel: {error}") from None


def parameters(work, vdd):
    """Block runs into the model's parameters, written into the run folder and read back.

    The pulse runs carry the transistor bridge, whose edge charges are then in
    the simulation itself, so the model's own edge charges stay at zero there.
    """
    params = work / "params.spice"
    with ThreadPoolExecutor(2) as pool:
        dac = pool.submit(dac_bits, work)
        core = pool.submit(core_tables, work)
        izero, bits = dac.result()
        gains, ratio, one_cap, four_cap = core.result()
    write_params(params, model_values(vdd, izero, bits, gains, ratio, one_cap, four_cap))
    return read_params(params)


def model_pulses(work, pulses):
    """Rotated pulses of the model inside the transistor bridge."""
    return pulse_report(work, "four", "pulses.sp", pulses, transistors=True)


def ideal_pulse(work):
    """The first of those pulses behind ideal switches, for the bridge charges."""
    report, _ = pulse_report(work, "ideal", "ideal.sp", 1)
    return report.pulses[0]


def print_parameters(values):
    for bit in range(6):
        print(f"ibit{bit}_nA = {values[f'ibit{bit}'] * 1e9:.5f}")
    middle = len(LEVELS) // 2
    for segment in range(SEGMENTS):
        print(f"gain{segment}_at_{LEVELS[middle]:.1f}V = {values[f'a{segment}_{middle}']:.7f}")


def main(argv):
    against_channel = argv[1:] == ["--channel"]
    if argv[1:] and not against_channel:
        print("usage: model.py [--channel]", file=sys.stderr)
        return 2
    if not os.environ.get("SIGNOFF_DIR"):
        print("model: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    work = Path(os.environ["SIGNOFF_DIR"])
    nominal = not os.environ.get("SIGNOFF_SEED")

    # The transistor runs need no parameters, so they go beside the block runs.
    try:
        with ThreadPoolExecutor(3) as pool:
            if against_channel:
                channel_run = pool.submit(transistor_channel, work)
            elif nominal:
                cathodic_run = pool.submit(transistor_cathodic, work)
            values = parameters(work, float(os.environ["SIGNOFF_VDD"]))
            four_run = pool.submit(model_pulses, work, 4)
            if not against_channel:
                ideal_run = pool.submit(ideal_pulse, work)
            four, four_table = four_run.result()
            if against_channel:
                channel = channel_run.result()
            else:
                q_cath, q_anod = bridge_charges(four.pulses[0], ideal_run.result())
                full_scale = cathodic_run.result() if nominal else None
    except (BenchError, subprocess.TimeoutExpired, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # The channel's figures carry the names that its rows read, so the model's
    # own four-pulse imbalance takes another name beside them.
    print_parameters(values)
    if against_channel:
        for line in figure_lines(channel):
            print(line)
        print(f"imbalance_model_pct = {four.imbalance_pct:.6f}")
        print(f"imbalance_transistors_pct = {channel.imbalance_pct:.6f}")
        print(f"imbalance_gap_pp = {four.imbalance_pct - channel.imbalance_pct:.6f}")
        return 0

    print(f"q_cath_pC = {q_cath * 1e12:.5f}")
    print(f"q_anod_pC = {q_anod * 1e12:.5f}")
    print(f"imbalance_pct = {four.imbalance_pct:.6f}")
    for pulse in four.pulses:
        print(f"imbalance1_pct = {pulse.imbalance_pct:.6f}")
    if full_scale is not None:
        model_full = cathodic_mean(four, four_table)
        print(f"i_cath_model_uA = {model_full * 1e6:.4f}")
        print(f"i_cath_transistors_uA = {full_scale * 1e6:.4f}")
        print(f"fs_err_pct = {full_scale_error_pct(model_full, full_scale):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
