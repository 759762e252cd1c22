# ------------------------------------------------------------------------------
# test_cosim_path.py  Sequencer co-simulation from a checkout with capitals
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NEEDED = ("Makefile", "rtl/ona_seq.sv", "benches/common/sequencer.spi")
RUN_FOLDER = Path("build/signoff/onastim.sim.cosim/spec/cosim/tt")
SECONDS = 60

# Four clock cycles: WAKE rises on the first clock edge after reset (10.5 us)
# and CATH two cycles later (Onastim architecture, section 4).
DECK = """* cosim  four clock cycles of the co-simulated sequencer
.param vdd = 1.8
.param tclk = 5u
.param tedge = 5n
.param pulses = 1
.include {root}/build/rtl/ona_seq.cosim.spice
.include {root}/benches/common/sequencer.spi

Rload_wake wake 0 1meg
Rload_cath cath 0 1meg
Rload_anod anod 0 1meg
Rload_seg0 seg0 0 1meg
Rload_seg1 seg1 0 1meg
Rload_seg2 seg2 0 1meg
Rload_seg3 seg3 0 1meg

.control
set num_threads=1
tran 50n 25u
meas tran twake when v(wake)=0.9 rise=1
meas tran tcath when v(cath)=0.9 rise=1
echo "wake_us = $&twake"
echo "cath_us = $&tcath"
.endc
.end
"""


def checkout(base):
    """A copy of what the card and the deck need, built by the project's own rule."""
    for name in NEEDED:
        (base / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, base / name)
    done = subprocess.run(["make", "rtl"], cwd=base, capture_output=True, text=True, timeout=SECONDS)
    assert done.returncode == 0, done.stdout + done.stderr
    return done


def run_deck(base, folder):
    """ngspice on the short deck in folder; a hang past the timeout fails the test."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cosim.sp").write_text(DECK.format(root=base))
    try:
        return subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice gave no result within {SECONDS} s in {folder}")


def figures(done):
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    assert "Unable to open" not in text, text
    found = dict(re.findall(r"(?m)^(\w+_us) = (\S+)$", done.stdout))
    assert set(found) == {"wake_us", "cath_us"}, text
    return {name: float(value) for name, value in found.items()}


def check_edges(done):
    values = figures(done)
    assert values["wake_us"] == pytest.approx(10.5e-6, abs=0.1e-6)
    assert values["cath_us"] == pytest.approx(20.5e-6, abs=0.1e-6)


def links_of(card):
    """The folder of links that a card names, where it names one."""
    found = re.search(r'sim_args=\["(/tmp/onastim-[0-9a-f]+)/ona_seq\.vvp"\]', card)
    return Path(found.group(1)) if found else None


def test_capitals_run_anywhere(tmp_path):
    base = tmp_path / "ChipTeam" / "Onastim"
    base.mkdir(parents=True)
    made = checkout(base)
    card = (base / "build/rtl/ona_seq.cosim.spice").read_text()
    assert not re.search(r"sim_args=\[\"[^\"]*[A-Z]", card), card
    assert links_of(card) is not None, card
    assert "capitals" in made.stdout
    check_edges(run_deck(base, base / RUN_FOLDER))
    check_edges(run_deck(base, base / "build" / "Records"))
    shutil.rmtree(links_of(card))


def test_capitals_without_links_stop_at_once(tmp_path):
    base = tmp_path / "Onastim"
    base.mkdir()
    checkout(base)
    card = (base / "build/rtl/ona_seq.cosim.spice").read_text()
    shutil.rmtree(links_of(card))
    done = run_deck(base, base / RUN_FOLDER)
    assert done.returncode != 0
    assert "ona_seq.vvp.spi" in done.stdout + done.stderr


def test_lowercase_checkout_runs_anywhere(tmp_path):
    base = tmp_path / "onastim"
    base.mkdir()
    checkout(base)
    card = (base / "build/rtl/ona_seq.cosim.spice").read_text()
    assert f'sim_args=["{base}/build/rtl/ona_seq.vvp"]' in card
    check_edges(run_deck(base, base / RUN_FOLDER))
    check_edges(run_deck(base, tmp_path / "elsewhere"))


def test_moved_checkout_rewrites_card(tmp_path):
    first = tmp_path / "first"
    first.mkdir()
    checkout(first)
    moved = tmp_path / "moved"
    shutil.copytree(first, moved)
    done = subprocess.run(["make", "rtl"], cwd=moved, capture_output=True, text=True, timeout=SECONDS)
    assert done.returncode == 0, done.stdout + done.stderr
    assert str(first) not in (moved / "build/rtl/ona_seq.cosim.spice").read_text()
    check_edges(run_deck(moved, tmp_path / "elsewhere"))
