#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch.py  Channel mismatch seeds tabulated into doc/mismatch.rst
# ------------------------------------------------------------------------------

import csv
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import report  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings" / "channel_mismatch.toml"
RUN = ROOT / "build" / "mismatch"
LOG = ROOT / "build" / "mismatch.log"
CORE_LOG = ROOT / "build" / "coremm.log"
CORE_RUN = ROOT / "build" / "signoff" / "onastim.sim.coremm"
DOC = ROOT / "doc" / "mismatch.rst"

CORE_ROWS = ("core_share_0", "core_share_1", "core_share_2", "core_share_3", "core_rotation")
CORE_FIGURES = (
    ("i1_anod_uA", "one-on segment current at the mid-anodic level", "uA"),
    ("share0", "share of segment 0", ""),
    ("share1", "share of segment 1", ""),
    ("share2", "share of segment 2", ""),
    ("share3", "share of segment 3", ""),
    ("imbalance1_pct", "single-pulse imbalance, all segments", "%"),
    ("imbalance4_pct", "static four-pulse imbalance", "%"),
    ("offset_mV", "op-amp offset, D_k less VREFD", "mV"),
    ("rout_cath_GOhm", "segment output resistance at 3.21 V", "GOhm"),
    ("rout_anod_GOhm", "segment output resistance at 2.15 V", "GOhm"),
)
SPREAD = re.compile(r"(\w+)=([-+0-9.e]+)\.\.([-+0-9.e]+)\(sigma ([-+0-9.e]+)\)")

FOUR = "mismatch_imbalance"
SINGLE = "mismatch_imbalance1"
NOMINAL = "imbalance"
SAMPLE = re.compile(r"^tt sample (\d+)$")
SEED = re.compile(r"^\.option seed=(\d+)", re.MULTILINE)
VERDICT = re.compile(r"^row (\w+), ([^:]+): (.*)$")


class MismatchError(RuntimeError):
    """A mismatch run that is missing or cannot be read."""


def read_values():
    table = RUN / "spec" / "values.csv"
    if not table.is_file():
        raise MismatchError(f"no table of values: {table}")
    values = {}
    with open(table, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MismatchError(f"unreadable table {table}")
        for record in reader:
            values.setdefault((record["row"], record["where"].strip()), []).append(float(record["value"]))
    return values


def read_samples():
    folder = RUN / "spec" / "channel"
    samples = {}
    for path in sorted(folder.glob("tt_sample_*")):
        number = int(path.name.rsplit("_", 1)[1])
        deck = path / "header.spice"
        seed = SEED.search(deck.read_text()) if deck.is_file() else None
        log = path / "channel.log"
        error = ""
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                if "error" in line.lower():
                    error = line.strip()
                    break
        samples[number] = (seed.group(1) if seed else "unknown", error)
    if not samples:
        raise MismatchError(f"no sample runs in {folder}")
    return samples


def verdicts(log=LOG):
    found = {}
    if log.is_file():
        for line in log.read_text().splitlines():
            match = VERDICT.match(line)
            if match:
                found[match.group(1)] = match.group(2).strip()
                found[match.group(1) + ".detail"] = match.group(3).strip()
    return found


def core_section():
    """Spreads that signoff printed for the core mismatch bench, if it was run."""
    if not CORE_LOG.is_file():
        return []
    summary = [line for line in CORE_LOG.read_text().splitlines() if line.startswith("coremm tt mismatch:")]
    if not summary:
        raise MismatchError(f"no mismatch summary in {CORE_LOG}")
    spreads = {match.group(1).lower(): match.groups()[1:] for match in SPREAD.finditer(summary[0])}
    lines = []
    for name, words, unit in CORE_FIGURES:
        if name.lower() not in spreads:
            raise MismatchError(f"{name} missing from the summary in {CORE_LOG}")
        low, high, sigma = spreads[name.lower()]
        lines.append((words, unit, low, high, sigma))
    found = verdicts(CORE_LOG)
    out = [
        "2 Core alone",
        "============",
        "",
        "The core mismatch bench runs ``ona_core`` alone with 6.3 uA fed into IDAC and SINK ramped from",
        "0.5 V to 4 V, once with four segments on and once with each segment alone. A segment's share",
        "is four times its one-on current at the mid-anodic SINK level (2.15 V) over the four-on",
        "current at the mid-cathodic level (3.21 V), so the single-pulse imbalance is one less the",
        "share. The following table gives the range and sigma over the 50 samples as signoff printed",
        "them.",
        "",
    ]
    out += report.table(("Figure", "Unit", "Least", "Greatest", "Sigma"), lines)
    out += ["", "The rows of the core mismatch bench gave the following verdicts.", ""]
    out += report.table(("Row", "Verdict", "Figure and limit"),
                 [(row, found.get(row, "no verdict"), found.get(row + ".detail", "")) for row in CORE_ROWS])
    return out + [""]


def run_stamp():
    stamp = RUN.parent / "mismatch.txt"
    return stamp.read_text().strip() if stamp.is_file() else "commit not recorded"


def write(path=DOC):
    values = read_values()
    samples = read_samples()
    found = verdicts()

    lines, failures = [], []
    for number, (seed, error) in sorted(samples.items()):
        where = f"tt sample {number}"
        four = values.get((FOUR, where))
        single = values.get((SINGLE, where))
        if not four or not single:
            failures.append((number, seed, error or "no figure printed"))
            lines.append((str(number), seed, "failed", "failed"))
            continue
        lines.append((str(number), seed, f"{four[0]:+.4f}", ", ".join(f"{value:+.3f}" for value in single)))

    nominal = values.get((NOMINAL, "tt"))
    out = [
        ".. " + "-" * 76,
        ".. mismatch.rst  Segment mismatch and its rotation at fixed seeds",
        ".. " + "-" * 76,
        "",
        ".. Generated by crossings/mismatch.py from the runs in build. Do not edit.",
        "",
        "==============================",
        "Segment mismatch and rotation",
        "==============================",
        "",
        "The anodic phase rotates over the four segments, so segment mismatch cancels over four pulses",
        "while each single pulse keeps it. The core mismatch bench gives each segment's share of the",
        "cathodic current with 50 fixed seeds, and the whole channel, run on transistors with the",
        "sequencer co-simulated at a few fixed seeds, shows that rotation cancels real mismatch.",
        "Both records are made with ``make channel-mismatch`` at the typical corner and code 63, outside",
        "CI.",
        "",
        "1 Runs",
        "======",
        "",
        f"The runs were made at {run_stamp()}. The core bench ran by",
        "``signoff sim signoff/onastim.toml coremm --corner tt`` and the channel by",
        "``signoff sim crossings/channel_mismatch.toml channel --corner tt`` with the samples of its two",
        "mismatch rows and once on nominal devices. The core bench simulated",
        report.describe_netlists(CORE_RUN) + ", and the channel",
        report.describe_netlists(RUN) + ".",
        "",
    ]
    core = core_section()
    out += core
    number = 3 if core else 2
    out += [
        f"{number} Whole channel",
        "=" * len(f"{number} Whole channel"),
        "",
        "The following table gives the four-pulse imbalance and the single-pulse imbalance of each of",
        "the four pulses in order, in percent of the cathodic charge, for each seed.",
        "",
    ]
    out += report.table(("Sample", "Seed", "Four pulses (%)", "Single pulses (%)"), lines)
    out += [""]
    if nominal:
        out += [f"The same run on nominal devices gives a four-pulse imbalance of {nominal[0]:+.4f}%.", ""]
    out += [
        f"Row ``{FOUR}`` (within 0.1% every seed) is {found.get(FOUR, 'without a verdict')}, and row",
        f"``{SINGLE}`` (each pulse within 1%) is {found.get(SINGLE, 'without a verdict')}.",
        "",
    ]
    if failures:
        heading = f"{number + 1} Failed runs"
        out += [heading, "=" * len(heading), "", "The following samples gave no figure.", ""]
        out += report.table(("Sample", "Seed", "First error"), [(str(n), s, e) for n, s, e in failures])
        out += [""]
    path.write_text("\n".join(out).rstrip() + "\n")
    return len(lines), len(failures)


def simulate(samples):
    RUN.parent.mkdir(parents=True, exist_ok=True)
    (RUN.parent / "mismatch.txt").write_text(report.commit() + "\n")
    # two runs at a time, one ngspice each
    runs = (
        (["signoff", "sim", "signoff/onastim.toml", "coremm", "--corner", "tt", "-j", "2"], CORE_LOG),
        (["signoff", "sim", str(CONFIG.relative_to(ROOT)), "channel", "--corner", "tt",
          "--samples", str(samples), "-j", "2", "--out", str(RUN.relative_to(ROOT))], LOG),
    )
    for command, path in runs:
        with open(path, "w") as log:
            log.write("$ " + " ".join(command) + "\n")
            log.flush()
            result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        # signoff sim exits 1 on a missed row, which the document records
        print(f"mismatch: {command[3]} exit {result.returncode}")


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "run" and sys.argv[2].isdigit() and int(sys.argv[2]) > 0:
        simulate(int(sys.argv[2]))
    elif len(sys.argv) != 1:
        print("usage: mismatch.py [run SAMPLES]", file=sys.stderr)
        return 2
    try:
        total, failed = write()
    except (MismatchError, OSError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print(f"mismatch: {DOC.relative_to(ROOT)} written, {total} samples, {failed} failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
