#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_cases.py  Synthetic channel tables for the charge tests
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
COLUMNS = ("time", "ie", "vc", "wake", "cath", "anod",
           "seg0", "seg1", "seg2", "seg3", "ivdd", "ivstim", "comp")

# ------------------------------------------------------------------------------
# Pulse train
# ------------------------------------------------------------------------------

VDD         = 1.8
FULL_CODE   = 63
UNIT        = 0.1e-6 * 6
FORWARD     = (1.02, 0.99, 1.005, 0.985)
UNBALANCED  = (1.012, 0.994, 1.003, 0.981)
CAPACITANCE = 7e-9
VC_START    = 0.3
FIRST_WAKE  = 6e-6
PERIOD      = 300e-6
RECORD      = 1220e-6
RAMP        = 10e-9

# Offsets from the wake edge, after the cycle table of the sequencer
CATH_START  = 10e-6
CATH_END    = 60e-6
SPLIT       = 65e-6
ANOD_START  = 70e-6
ANOD_END    = 270e-6
SLEEP       = 275e-6

OVERHEAD    = 72e-6
CATH_EXTRA  = 20e-6
SLEEP_DRAW  = 1.6e-6
VSTIM_DRAW  = 0.5e-6
BIAS_LEAD   = 1e-6

COMP_PULSE  = 1
COMP_DELAY  = 20e-6


def wake_times(pulses=4):
    return [FIRST_WAKE + number * PERIOD for number in range(pulses)]


def step(knots, moment, level_before, level_after, delay=0.0):
    """A linear edge centred on moment, so its mid-level crossing is exactly there."""
    knots += [(moment + delay - RAMP / 2, level_before), (moment + delay + RAMP / 2, level_after)]


def pulse_line(windows, high=VDD):
    knots = [(0.0, 0.0)]
    for rise, fall in windows:
        step(knots, rise, 0.0, high)
        step(knots, fall, high, 0.0)
    return knots


def wave(knots, time):
    moments, levels = zip(*sorted(knots))
    return np.interp(time, moments, levels)


def record(factors=FORWARD, pulses=4, lag=0.0, seed=1, code=FULL_CODE, units=None, anodic_lag=0.0):
    """Channel table as arrays.

    lag delays the current at the first cathodic rise and anodic_lag the
    current at the second anodic rise. The cathodic current is the sum of the
    anodic factors, or units segment currents where units is given.
    """
    wakes = wake_times(pulses)
    segment_current = UNIT * code
    cathodic_current = segment_current * (sum(factors) if units is None else units)

    lines = {}
    lines["wake"] = pulse_line([(start, start + SLEEP) for start in wakes])
    lines["cath"] = pulse_line([(start + CATH_START, start + CATH_END) for start in wakes])
    lines["anod"] = pulse_line([(start + ANOD_START, start + ANOD_END) for start in wakes])
    for segment in range(4):
        windows = []
        for number, start in enumerate(wakes):
            end = SLEEP if number % 4 == segment else SPLIT
            windows.append((start, start + end))
        lines[f"seg{segment}"] = pulse_line(windows)

    current = [(0.0, 0.0)]
    cathodic = [(0.0, 0.0)]
    anodic = [(0.0, 0.0)]
    overhead = [(0.0, SLEEP_DRAW)]
    for number, start in enumerate(wakes):
        anodic_current = segment_current * factors[number % 4]
        delay = lag if number == 0 else 0.0
        anodic_delay = anodic_lag if number == 1 else 0.0
        step(current, start + CATH_START, 0.0, cathodic_current, delay)
        step(current, start + CATH_END, cathodic_current, 0.0)
        step(current, start + ANOD_START, 0.0, -anodic_current, anodic_delay)
        step(current, start + ANOD_END, -anodic_current, 0.0)
        step(cathodic, start + CATH_START, 0.0, cathodic_current, delay)
        step(cathodic, start + CATH_END, cathodic_current, 0.0)
        step(anodic, start + ANOD_START, 0.0, anodic_current, anodic_delay)
        step(anodic, start + ANOD_END, anodic_current, 0.0)
        step(overhead, start - BIAS_LEAD, SLEEP_DRAW, OVERHEAD)
        step(overhead, start + CATH_START, OVERHEAD, OVERHEAD + CATH_EXTRA)
        step(overhead, start + CATH_END, OVERHEAD + CATH_EXTRA, OVERHEAD)
        step(overhead, start + SLEEP + BIAS_LEAD, OVERHEAD, SLEEP_DRAW)

    comp = [(0.0, 0.0)]
    flagged = wakes[COMP_PULSE] + CATH_START + COMP_DELAY
    asleep = wakes[0] + SLEEP + 10e-6
    step(comp, asleep, 0.0, VDD)
    step(comp, asleep + 2e-6, VDD, 0.0)
    step(comp, flagged, 0.0, VDD)
    step(comp, flagged + 5e-6, VDD, 0.0)

    # Irregular time points, with every corner of every line among them
    corners = {moment for knots in (*lines.values(), current, overhead, comp) for moment, _ in knots}
    generator = np.random.default_rng(seed)
    spacing = generator.uniform(0.3e-6, 6e-6, size=int(RECORD / 0.3e-6))
    extra = np.cumsum(spacing)
    extra = extra[extra < RECORD]
    time = np.unique(np.concatenate(([0.0, RECORD], extra, sorted(corners))))
    time = time[(time >= 0) & (time <= RECORD)]

    table = {"time": time}
    table["ie"] = wave(current, time)
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (table["ie"][1:] + table["ie"][:-1]) / 2)))
    table["vc"] = VC_START + charge / CAPACITANCE
    for name, knots in lines.items():
        table[name] = wave(knots, time)
    table["ivdd"] = wave(overhead, time) - VSTIM_DRAW + wave(anodic, time)
    table["ivstim"] = VSTIM_DRAW + wave(cathodic, time)
    table["comp"] = wave(comp, time)
    return table


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def text(table, note, rows=None):
    count = len(table["time"]) if rows is None else rows
    lines = [f"# Generated by tests/cases/make_cases.py: {note}", " ".join(COLUMNS)]
    lines += [" ".join(repr(float(table[name][index])) for name in COLUMNS) for index in range(count)]
    return "\n".join(lines) + "\n"


def rows_before(table, moment):
    return int(np.searchsorted(table["time"], moment))


def cases():
    forward = record(FORWARD)
    reverse = record(tuple(reversed(FORWARD)))
    lagging = record(FORWARD, lag=100e-9)
    wakes = wake_times()
    made = {
        "forward.dat": text(forward, "four pulses, segment factors 1.02 0.99 1.005 0.985"),
        "reverse.dat": text(reverse, "four pulses, segment factors in reverse order"),
        "lagging.dat": text(lagging, "first cathodic current rise 100 ns after CATH"),
        "code8.dat": text(record(FORWARD, code=8), "four pulses at code 8, segment factors 1.02 0.99 1.005 0.985"),
        "unbalanced.dat": text(record(UNBALANCED, units=4),
                               "cathodic current of four segments, anodic factors 1.012 0.994 1.003 0.981"),
        "unbalanced_reverse.dat": text(record(tuple(reversed(UNBALANCED)), units=4),
                                       "cathodic current of four segments, anodic factors in reverse order"),
        "lagging_anodic.dat": text(record(UNBALANCED, units=4, anodic_lag=150e-9),
                                   "as unbalanced.dat, second anodic current rise 150 ns after ANOD"),
    }

    # Truncated records
    cut = rows_before(forward, wakes[3] + ANOD_START + 50e-6)
    made["truncated_phase.dat"] = text(forward, "cut inside the last anodic phase", cut)
    cut = rows_before(forward, wakes[3] - 5e-6)
    made["truncated_pulses.dat"] = text(forward, "cut before the last pulse", cut)
    whole = text(forward, "last line cut short").rstrip("\n")
    made["truncated_line.dat"] = whole[: whole.rfind(" ")] + "\n"

    # Garbled records
    short = text(forward, "a field that is not a number", 400).splitlines()
    short[200] = short[200].replace("e-", "e-x", 1)
    made["garbled_text.dat"] = "\n".join(short) + "\n"
    short = text(forward, "a NaN current", 400).splitlines()
    fields = short[201].split()
    fields[1] = "nan"
    short[201] = " ".join(fields)
    made["garbled_nan.dat"] = "\n".join(short) + "\n"
    short = text(forward, "a time point written twice", 400).splitlines()
    short.insert(150, short[150])
    made["garbled_time.dat"] = "\n".join(short) + "\n"
    short = text(forward, "no comp column", 400).splitlines()
    short[1] = short[1].replace(" comp", "")
    short[2:] = [" ".join(line.split()[:-1]) for line in short[2:]]
    made["garbled_column.dat"] = "\n".join(short) + "\n"
    return made


def main():
    for name, content in cases().items():
        (HERE / name).write_text(content)
        print(f"wrote {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
