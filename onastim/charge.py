# ------------------------------------------------------------------------------
# charge.py  Electrode charge integration and pulse analysis
# ------------------------------------------------------------------------------

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

COLUMNS = ("time", "ie", "vc", "wake", "cath", "anod",
           "seg0", "seg1", "seg2", "seg3", "ivdd", "ivstim", "comp")
SEGMENTS = ("seg0", "seg1", "seg2", "seg3")

CAPACITANCE = 7e-9
FULL_CODE = 63
UNIT_CURRENT = 0.1e-6
SINK_GAIN = 24
CATHODIC_PHASE = 50e-6
CHARGE_TOLERANCE = 0.05
EDGE_WINDOW = 2e-6
PLATEAU_FRACTION = 0.8
MINIMUM_SWING = 0.5

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|[-+]?nan|[-+]?inf", re.IGNORECASE)


class ChargeError(ValueError):
    """A table or waveform that cannot give a trustworthy figure."""


# ------------------------------------------------------------------------------
# Code
# ------------------------------------------------------------------------------

def expected_charge(code):
    """Cathodic charge of one phase at a DAC code: 0.1 uA a step, 1:6 into four segments, 50 us."""
    if isinstance(code, bool) or not isinstance(code, int) or not 1 <= code <= FULL_CODE:
        raise ChargeError(f"code {code!r} is not a whole number from 1 to {FULL_CODE}")
    return code * UNIT_CURRENT * SINK_GAIN * CATHODIC_PHASE


def read_code(path):
    """The code a bench ran at, from the 'code = N' line it wrote beside its table."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ChargeError(f"{path}: {error.strerror or error}") from None
    if len(lines) != 1:
        raise ChargeError(f"{path}: {len(lines)} lines where one 'code = N' line is expected")
    match = re.fullmatch(r"\s*code\s*=\s*(\S+)\s*", lines[0])
    if not match or not NUMBER.fullmatch(match.group(1)):
        raise ChargeError(f"{path}: '{lines[0].strip()}' is not a 'code = N' line")
    value = float(match.group(1))
    if not math.isfinite(value) or value != round(value):
        raise ChargeError(f"{path}: code {match.group(1)} is not a whole number")
    code = int(round(value))
    expected_charge(code)
    return code


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def read_table(path, columns=COLUMNS):
    """Read a wrdata table (header of names, one row per time point) into arrays."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ChargeError(f"{path}: {error.strerror or error}") from None

    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    while numbered and numbered[0][1].startswith("#"):
        numbered.pop(0)
    if not numbered:
        raise ChargeError(f"{path}: no header")

    names = numbered[0][1].split()
    if len(set(names)) != len(names):
        raise ChargeError(f"{path}: repeated column name in header {names}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise ChargeError(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise ChargeError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        if not all(NUMBER.fullmatch(field) for field in fields):
            raise ChargeError(f"{path}:{number}: not a number in '{line.strip()}'")
        values = [float(field) for field in fields]
        if not all(map(math.isfinite, values)):
            raise ChargeError(f"{path}:{number}: value is not finite")
        rows.append(values)

    data = np.array(rows, dtype=float).reshape(len(rows), len(names))
    table = {name: data[:, index] for index, name in enumerate(names) if name in columns}
    check_time(table["time"])
    return table


def check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ChargeError("a waveform needs at least two time points")
    if not np.all(np.isfinite(time)):
        raise ChargeError("time is not finite")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        kind = "duplicated" if steps[index] == 0 else "decreasing"
        raise ChargeError(f"{kind} time at {time[index + 1]:.12g} s (point {index + 1})")
    return time


def _check_wave(time, values):
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise ChargeError(f"waveform has {values.size} points against {time.size} time points")
    if not np.all(np.isfinite(values)):
        raise ChargeError("waveform is not finite")
    return time, values


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def _cumulative(time, values):
    steps = np.diff(time) * (values[1:] + values[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def _charge_to(time, values, total, moment):
    """Charge from time[0] to moment, with the current linear between points."""
    if moment <= time[0]:
        return 0.0
    if moment >= time[-1]:
        return float(total[-1])
    index = int(np.searchsorted(time, moment, side="right")) - 1
    span = time[index + 1] - time[index]
    fraction = (moment - time[index]) / span
    value = values[index] + fraction * (values[index + 1] - values[index])
    return float(total[index] + (moment - time[index]) * (values[index] + value) / 2)


class _Integrator:
    """Cumulative charge of one waveform, for many windows."""

    def __init__(self, time, current):
        self.time, self.current = _check_wave(time, current)
        self.total = _cumulative(self.time, self.current)

    def __call__(self, start, stop):
        if not (math.isfinite(start) and math.isfinite(stop)) or stop < start:
            raise ChargeError(f"window {start!r} to {stop!r} is not ordered")
        if start < self.time[0] or stop > self.time[-1]:
            raise ChargeError(f"window {start:.9g} to {stop:.9g} s leaves the record "
                              f"({self.time[0]:.9g} to {self.time[-1]:.9g} s)")
        return (_charge_to(self.time, self.current, self.total, stop)
                - _charge_to(self.time, self.current, self.total, start))


def integrate(time, current, start, stop):
    """Trapezoidal charge of current from start to stop on the simulator's own points."""
    return _Integrator(time, current)(start, stop)


# ------------------------------------------------------------------------------
# Logic lines
# ------------------------------------------------------------------------------

def high_level(logic):
    logic = np.asarray(logic, dtype=float)
    if logic.max() - logic.min() < MINIMUM_SWING:
        raise ChargeError(f"logic line swings only {logic.max() - logic.min():.3g} V")
    return float(logic.max())


def crossings(time, logic, threshold):
    """Rising and falling mid-swing crossing times, linearly interpolated."""
    time, logic = _check_wave(time, logic)
    above = logic >= threshold
    changes = np.flatnonzero(above[1:] != above[:-1])
    moments = []
    for index in changes:
        before, after = logic[index], logic[index + 1]
        fraction = (threshold - before) / (after - before)
        moments.append(time[index] + fraction * (time[index + 1] - time[index]))
    rising = [moment for moment, index in zip(moments, changes) if above[index + 1]]
    falling = [moment for moment, index in zip(moments, changes) if not above[index + 1]]
    return rising, falling, bool(above[0]), bool(above[-1])


def find_phases(time, logic, threshold=None):
    """High windows (rise, fall) of a logic line at its mid-swing crossings."""
    if threshold is None:
        threshold = high_level(logic) / 2
    rising, falling, starts_high, ends_high = crossings(time, logic, threshold)
    if starts_high:
        raise ChargeError(f"logic line is already high at {time[0]:.9g} s")
    if ends_high:
        raise ChargeError("truncated record: the last phase is not closed")
    return list(zip(rising, falling))


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Pulse:
    wake: tuple
    cathodic: tuple
    anodic: tuple
    end: float
    q_cath: float
    q_anod: float
    segment: int | None
    plateau_cath: float
    plateau_anod: float
    edges: dict
    window_cath_ns: float
    window_anod_ns: float

    @property
    def net(self):
        return self.q_cath - self.q_anod

    @property
    def imbalance_pct(self):
        return 100 * self.net / self.q_cath


@dataclasses.dataclass
class Report:
    pulses: list
    expected_charge: float
    overhead_uA: float
    q_check_pct: float
    comp_flags: int

    @property
    def imbalance_pct(self):
        return 100 * sum(pulse.net for pulse in self.pulses) / sum(pulse.q_cath for pulse in self.pulses)

    @property
    def pulses_ok(self):
        return sum(self.pulse_ok(index) for index in range(len(self.pulses)))

    def pulse_ok(self, index):
        pulse = self.pulses[index]
        limit = CHARGE_TOLERANCE * self.expected_charge
        if abs(pulse.q_cath - self.expected_charge) > limit or abs(pulse.q_anod - self.expected_charge) > limit:
            return False
        if pulse.segment is None:
            return False
        if index == 0:
            return True
        previous = self.pulses[index - 1].segment
        return previous is not None and pulse.segment == (previous + 1) % len(SEGMENTS)


def _single_phase(phases, start, stop, name, number):
    inside = [phase for phase in phases if start <= phase[0] and phase[1] <= stop]
    if len(inside) != 1:
        raise ChargeError(f"pulse {number} holds {len(inside)} {name} phases")
    return inside[0]


def _anodic_segment(table, window, threshold):
    time = table["time"]
    inside = (time > window[0]) & (time < window[1])
    if not np.any(inside):
        raise ChargeError(f"no time point inside the anodic phase at {window[0]:.9g} s")
    high, partial = [], False
    for index, name in enumerate(SEGMENTS):
        above = table[name][inside] > threshold
        if above.all():
            high.append(index)
        elif above.any():
            partial = True
    return high[0] if len(high) == 1 and not partial else None


def _plateau(charge, window):
    length = window[1] - window[0]
    margin = (1 - PLATEAU_FRACTION) / 2 * length
    return charge(window[0] + margin, window[1] - margin) / (PLATEAU_FRACTION * length)


def _edge_charges(charge, window, plateau):
    """Charge near each edge less that of an ideal step at the logic edge."""
    rise, fall = window
    ideal = plateau * EDGE_WINDOW
    return (charge(rise - EDGE_WINDOW, rise + EDGE_WINDOW) - ideal,
            charge(fall - EDGE_WINDOW, fall + EDGE_WINDOW) - ideal)


def analyse(table, *, code, pulses=4, capacitance=CAPACITANCE):
    """Pulse figures of a channel record, as read by read_table, at the bench's code."""
    phase_charge = expected_charge(code)
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise ChargeError(f"missing column {', '.join(missing)}")
    time = check_time(table["time"])
    for name in COLUMNS:
        _check_wave(time, table[name])

    threshold = high_level(table["wake"]) / 2
    wakes = find_phases(time, table["wake"], threshold)
    if len(wakes) != pulses:
        raise ChargeError(f"{len(wakes)} pulses where {pulses} are expected")
    cathodic = find_phases(time, table["cath"], threshold)
    anodic = find_phases(time, table["anod"], threshold)
    charge = _Integrator(time, table["ie"])

    # Charges and windows
    found = []
    for number, wake in enumerate(wakes):
        end = wakes[number + 1][0] if number + 1 < len(wakes) else float(time[-1])
        cath = _single_phase(cathodic, wake[0], wake[1], "cathodic", number)
        anod = _single_phase(anodic, wake[0], wake[1], "anodic", number)
        if not cath[1] < anod[0]:
            raise ChargeError(f"pulse {number} has its anodic phase before its cathodic one")
        middle = (cath[1] + anod[0]) / 2
        q_cath = charge(wake[0], middle)
        q_anod = -charge(middle, end)

        plateau_cath = _plateau(charge, cath)
        plateau_anod = _plateau(charge, anod)
        if plateau_cath <= 0 or plateau_anod >= 0:
            raise ChargeError(f"pulse {number} has plateau currents of the wrong sign "
                              f"({plateau_cath:.4g} A, {plateau_anod:.4g} A)")
        edges = dict(zip(("cath_rise", "cath_fall"), _edge_charges(charge, cath, plateau_cath)))
        edges |= dict(zip(("anod_rise", "anod_fall"), _edge_charges(charge, anod, plateau_anod)))
        window_cath = 1e9 * (q_cath / plateau_cath - (cath[1] - cath[0]))
        window_anod = 1e9 * (-q_anod / plateau_anod - (anod[1] - anod[0]))

        found.append(Pulse(wake, cath, anod, end, q_cath, q_anod,
                           _anodic_segment(table, anod, threshold), plateau_cath, plateau_anod,
                           edges, window_cath, window_anod))

    # Supply overhead while awake
    overhead = table["ivdd"] + table["ivstim"] - np.abs(table["ie"])
    supply = _Integrator(time, overhead)
    awake = sum(wake[1] - wake[0] for wake in wakes)
    overhead_uA = 1e6 * sum(supply(*wake) for wake in wakes) / awake

    # Capacitor cross-check
    total_cath = sum(pulse.q_cath for pulse in found)
    net = charge(time[0], time[-1])
    q_check_pct = 100 * (net - capacitance * (table["vc"][-1] - table["vc"][0])) / total_cath

    # Compliance flags during the phases
    rising = crossings(time, table["comp"], threshold)[0]
    phases = [pulse.cathodic for pulse in found] + [pulse.anodic for pulse in found]
    comp_flags = sum(any(rise <= moment <= fall for rise, fall in phases) for moment in rising)

    return Report(found, phase_charge, overhead_uA, q_check_pct, comp_flags)
