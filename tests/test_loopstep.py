# ------------------------------------------------------------------------------
# test_loopstep.py  Overshoot measure of the loop step bench
# ------------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "loopstep.sp"
SECONDS = 60

# Second-order responses at 1 MHz (25 uH and 1 nF), steps of 2 mV up and down
INDUCTANCE = 25e-6
CAPACITANCE = 1e-9
LEVEL = 0.9


def overshoot(damping):
    if damping >= 1:
        return 0.0
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def resistance(damping):
    return 2 * damping * math.sqrt(INDUCTANCE / CAPACITANCE)


def deck(steps):
    """The bench's own control block on four RLC gates with known damping."""
    text = BENCH.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    lines = ["* loopstep test  known second-order steps",
             ".param tstep = 5u", ".param tsettle = 0.5u",
             ".csparam tstep = {tstep}", ".csparam tsettle = {tsettle}"]
    for segment, (damping, step) in enumerate(steps):
        start = 5e-6 * (1 + segment)
        lines += [f"V{segment} s{segment} 0 pwl(0 {LEVEL} {start} {LEVEL} {start + 5e-9} {LEVEL + step})",
                  f"R{segment} s{segment} m{segment} {resistance(damping)}",
                  f"L{segment} m{segment} g{segment} {INDUCTANCE}",
                  f"C{segment} g{segment} 0 {CAPACITANCE}"]
    return "\n".join(lines + [control, ".end", ""])


def run(tmp_path, steps):
    (tmp_path / "loopstep.sp").write_text(deck(steps))
    done = subprocess.run(["ngspice", "-b", "loopstep.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=SECONDS)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout):
        figures.setdefault(name, []).append(float(value))
    return figures, done.stdout


@pytest.mark.parametrize("signs", [(-1, 1, -1, 1), (1, -1, 1, -1)])
def test_known_overshoot_both_directions(tmp_path, signs):
    dampings = (0.3, 0.54, 0.8, 1.2)
    steps = [(damping, sign * 2e-3) for damping, sign in zip(dampings, signs)]
    figures, _ = run(tmp_path, steps)
    expected = [overshoot(damping) for damping in dampings]
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.1)
    assert figures["step_mV"] == pytest.approx([2 * sign for sign in signs], rel=1e-3)


def test_limit_stands_for_55_degrees():
    damping = 0.5408
    margin = math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4)
                                                           - 2 * damping ** 2)))
    assert margin == pytest.approx(55, abs=0.01)
    assert overshoot(damping) == pytest.approx(13.27, abs=0.01)


@pytest.mark.parametrize("last", [0.0, 5e-5])
def test_missing_step_prints_nothing(tmp_path, last):
    steps = [(0.3, -2e-3), (0.54, 2e-3), (0.8, -2e-3), (0.8, last)]
    figures, output = run(tmp_path, steps)
    assert "overshoot_pct" not in figures
    assert "step_mV" not in figures
    assert "no figures" in output
