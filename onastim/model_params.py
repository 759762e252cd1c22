# ------------------------------------------------------------------------------
# model_params.py  Model parameters and figures from the block runs
# ------------------------------------------------------------------------------

import math
import re

import numpy as np

DAC_CODES = (0, 1, 2, 4, 8, 16, 32)
BITS = 6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ParameterError(ValueError):
    """Block-run output that cannot give a model parameter or figure."""


def _finite(value, name):
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite ({value!r})")
    return value


# ------------------------------------------------------------------------------
# DAC
# ------------------------------------------------------------------------------

def dac_currents(output):
    """IDAC at each code of the DAC run, from its 'code N idac_nA = X' lines, in amperes."""
    currents = {}
    for line in output.splitlines():
        if "idac_nA" not in line:
            continue
        match = re.fullmatch(rf"\s*code (\d+) idac_nA = ({NUMBER})\s*", line)
        if not match:
            raise ParameterError(f"dac: unreadable line '{line.strip()}'")
        code = int(match.group(1))
        if code in currents:
            raise ParameterError(f"dac: code {code} printed twice")
        currents[code] = _finite(1e-9 * float(match.group(2)), f"dac: IDAC at code {code}")
    missing = [code for code in DAC_CODES if code not in currents]
    if missing:
        raise ParameterError(f"dac: no current at code {', '.join(map(str, missing))}")
    return currents


def bit_currents(currents):
    """Zero-code current and the six bit currents above it."""
    zero = currents[0]
    bits = [currents[1 << bit] - zero for bit in range(BITS)]
    if min(bits) <= 0:
        raise ParameterError(f"dac: a bit current is not positive ({bits})")
    return zero, bits


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

def four_on_ratio(four_gain, gains):
    """Gain of the four segments together over the sum of each alone, per SINK level."""
    four_gain = np.asarray(four_gain, dtype=float)
    total = np.sum(np.asarray(gains, dtype=float), axis=0)
    if total.shape != four_gain.shape:
        raise ParameterError(f"core: {four_gain.shape} four-on levels against {total.shape} one-on levels")
    if not (np.all(np.isfinite(four_gain)) and np.all(np.isfinite(total))) or np.any(total <= 0):
        raise ParameterError("core: a gain is not finite or the one-on gains do not add up to a positive sum")
    return four_gain / total


# ------------------------------------------------------------------------------
# Bridge and full scale
# ------------------------------------------------------------------------------

def bridge_charges(bridge, ideal):
    """Charge that the transistor bridge adds to each phase of a pulse beyond ideal switches.

    bridge and ideal are the same pulse of the same model, through the transistor
    bridge and through ideal switches, each with q_cath and q_anod in coulombs.
    """
    pairs = {}
    for name in ("q_cath", "q_anod"):
        values = (getattr(bridge, name), getattr(ideal, name))
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ParameterError(f"bridge: {name} is not a finite charge ({values})")
        pairs[name] = values
    return (pairs["q_cath"][0] - pairs["q_cath"][1], pairs["q_anod"][0] - pairs["q_anod"][1])


def cathodic_current(output):
    """Full-scale cathodic current of the transistor run, from its 'i_cath_uA = X' line, in amperes."""
    found = re.findall(rf"(?m)^i_cath_uA = ({NUMBER})\s*$", output)
    if len(found) != 1:
        raise ParameterError(f"cathodic: {len(found)} 'i_cath_uA' lines where one is expected")
    current = _finite(1e-6 * float(found[0]), "cathodic: i_cath_uA")
    if current <= 0:
        raise ParameterError(f"cathodic: no cathodic current ({current:.4g} A)")
    return current


def full_scale_error_pct(model, transistors):
    """Magnitude of the model's full-scale current over the transistors', less one, in percent."""
    model = _finite(float(model), "full scale of the model")
    transistors = _finite(float(transistors), "full scale of the transistors")
    if model <= 0 or transistors <= 0:
        raise ParameterError(f"full scale is not positive (model {model:.4g} A, transistors {transistors:.4g} A)")
    return 100 * abs(model / transistors - 1)
