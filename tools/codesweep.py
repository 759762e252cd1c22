#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# codesweep.py  Channel imbalance against the DAC code
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import dataclasses
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onastim.charge import ChargeError, analyse, read_code, read_table  # noqa: E402

CONFIG = "signoff/onastim.toml"
BENCH = "channel_low"
CODES = (1, 2, 4, 8, 16, 32, 63)
CORNERS = ("tt", "ss_hot")
STYLES = {"tt": ("C0", "o"), "ss_hot": ("C3", "s")}


@dataclasses.dataclass
class Point:
    corner: str
    code: int
    folder: Path
    status: int | None = None
    netlist: str = ""
    imbalance_pct: float | None = None
    single_pct: tuple = ()
    q_check_pct: float | None = None
    pulses_ok: int | None = None
    failure: str = ""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(point):
    """One signoff sim of the bench at one corner and code, in its own folder."""
    log = point.folder.with_suffix(".log")
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", point.corner,
               "--at", f"code={point.code}", "-j", "1", "--out", str(point.folder)]
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    point.status = done.returncode
    return point


def run_folder(point):
    folders = sorted(point.folder.glob(f"spec/{BENCH}/*/channel.dat"))
    if len(folders) != 1:
        raise ChargeError(f"{len(folders)} channel tables under {point.folder}")
    return folders[0].parent


def netlist_of(point):
    values = point.folder / "spec" / "values.csv"
    try:
        with open(values, newline="") as handle:
            kinds = {record["netlist"] for record in csv.DictReader(handle)}
    except (OSError, KeyError):
        return "unknown"
    return ", ".join(sorted(kinds)) or "unknown"


def signoff_says(point):
    """The bench's own line from the run's log, which names what went wrong."""
    try:
        lines = point.folder.with_suffix(".log").read_text().splitlines()
    except OSError:
        return ""
    said = [line.strip() for line in lines if line.startswith(f"{BENCH} {point.corner}")]
    return f", '{said[-1]}'" if said else ""


def measure(point):
    """Charge figures of a finished run; any fault is kept as its failure."""
    point.netlist = netlist_of(point)
    try:
        folder = run_folder(point)
        code = read_code(folder / "channel.code")
        if code != point.code:
            raise ChargeError(f"the deck ran at code {code}")
        report = analyse(read_table(folder / "channel.dat"), code=code)
    except ChargeError as error:
        point.failure = f"{error}; signoff sim exit {point.status}{signoff_says(point)}"
        return point
    point.imbalance_pct = report.imbalance_pct
    point.single_pct = tuple(pulse.imbalance_pct for pulse in report.pulses)
    point.q_check_pct = report.q_check_pct
    point.pulses_ok = report.pulses_ok
    return point


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

SOURCES = ("benches", "spice", "xschem", "rtl", "onastim", "signoff", "layout")


def commit(sources=SOURCES):
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""

    head = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--untracked-files=no", "--", *sources)
    return f"commit {head} with uncommitted changes" if changed else f"commit {head}"


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def table_rows(points):
    rows = []
    for point in points:
        if point.failure:
            rows.append([str(point.code), point.corner, "failed", "", "", ""])
            continue
        single = f"{min(point.single_pct):.4g} to {max(point.single_pct):.4g}"
        rows.append([str(point.code), point.corner, number(point.imbalance_pct), single,
                     number(point.q_check_pct, 3), str(point.pulses_ok)])
    return rows


def grid(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    lines = [rule, "| " + " | ".join(cell.ljust(width) for cell, width in zip(header, widths)) + " |",
             rule.replace("-", "=")]
    for row in rows:
        lines += ["| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |", rule]
    return lines


def drawn_cells():
    """Cells that the configuration simulates from their layout extraction."""
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    return [cell["name"] for cell in config.get("cell", []) if "layout" in cell]


def netlists_of(points):
    kinds = sorted({point.netlist for point in points if not point.failure})
    drawn = drawn_cells()
    where = f"{', '.join(drawn)} extracted from its layout" if drawn else "no cell extracted"
    return f"{' and '.join(kinds) if kinds else 'unknown'} ({where})"


def write_doc(points, path, picture, run):
    failed = [point for point in points if point.failure]
    corners = " and ".join(dict.fromkeys(point.corner for point in points))
    runs = (f"The {BENCH} bench (the channel deck, four rotated pulses into 6 kOhm and 7 nF with the "
            f"sequencer co-simulated) was run once at each code at {corners} with ``make codesweep``, "
            f"on the netlists that signoff sim reports as {netlists_of(points)}, at {run}. "
            "The single-pulse figures come from the same runs, one for each of the four pulses.")
    title = "Charge imbalance against the code"
    lines = [
        ".. " + "-" * 76,
        ".. codesweep.rst  Channel imbalance against the DAC code",
        ".. " + "-" * 76,
        ".. Generated by tools/codesweep.py (make codesweep); edits are lost on the next run.",
        "",
        "=" * len(title), title, "=" * len(title),
        "",
        "1 Runs",
        "======",
        "",
        *textwrap.wrap(runs, 96),
        "",
        "2 Imbalance",
        "===========",
        "",
        "The following table gives, for each code and corner, the net charge of the four pulses over",
        "their cathodic charge, the range of the same figure over the single pulses, the capacitor",
        "cross-check and the number of pulses whose charges are within 5% of the code's nominal charge.",
        "",
    ]
    header = ["Code", "Corner", "Four pulses (%)", "Single pulse (%)", "Cross-check (%)", "Good pulses"]
    lines += grid(header, table_rows(points))
    lines += [
        "",
        f".. image:: {picture.name}",
        "   :alt: Four-pulse and single-pulse imbalance against the code",
        "",
        "3 Failed runs",
        "=============",
        "",
    ]
    if failed:
        lines += ["The following runs gave no figures, for the reason given.", ""]
        lines += [f"* code {point.code} at {point.corner}: {point.failure}" for point in failed]
    else:
        lines += ["Every run gave its figures."]
    path.write_text("\n".join(lines) + "\n")


def write_picture(points, path, run):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in dict.fromkeys(point.corner for point in points):
        good = [point for point in points if point.corner == corner and not point.failure]
        if not good:
            continue
        color, marker = STYLES.get(corner, ("C2", "^"))
        axis.plot([point.code for point in good], [point.imbalance_pct for point in good],
                  color=color, marker=marker, linewidth=1, label=f"{corner}, four pulses")
        codes = [point.code for point in good for _ in point.single_pct]
        singles = [value for point in good for value in point.single_pct]
        axis.plot(codes, singles, color=color, marker=marker, markersize=3, markerfacecolor="none",
                  linestyle="none", label=f"{corner}, single pulses")
    axis.set_xscale("log", base=2)

    # A log scale where every figure is positive, else one linear near zero
    values = [value for line in axis.get_lines() for value in line.get_ydata()]
    if values and min(values) > 0:
        axis.set_yscale("log")
        axis.axhline(0.1, color="0.4", linewidth=0.8, linestyle="--", label="0.1% limit")
    else:
        axis.set_yscale("symlog", linthresh=0.01)
        axis.axhspan(-0.1, 0.1, color="0.92", zorder=0, label="within 0.1%")
    axis.set_xticks(CODES, [str(code) for code in CODES])
    axis.set_xlabel("code")
    axis.set_ylabel("imbalance (%)")
    title = f"{BENCH} bench, {netlists_of(points)} netlists, {run}"
    axis.set_title(textwrap.fill(title, 90), fontsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(description="Channel imbalance against the DAC code")
    parser.add_argument("--codes", default=",".join(map(str, CODES)), help="codes, with commas")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, one core each")
    parser.add_argument("--out", default="build/codesweep", help="folder of the runs")
    parser.add_argument("--doc", default="doc/codesweep.rst", help="document to write")
    parser.add_argument("--picture", default="doc/codesweep.png", help="picture to write")
    parser.add_argument("--keep", action="store_true", help="reuse runs of an earlier sweep that gave figures")
    return parser.parse_args()


def main():
    options = arguments()
    out = ROOT / options.out
    out.mkdir(parents=True, exist_ok=True)
    points = [Point(corner, int(code), out / f"{corner}_code{int(code)}")
              for code in options.codes.split(",") for corner in options.corners.split(",")]
    run = commit()

    kept = [point for point in points if options.keep and not measure(point).failure]
    waiting = [point for point in points if point not in kept]
    for point in waiting:
        point.failure = ""
    for point in kept:
        print(f"codesweep: code {point.code} at {point.corner} kept from {point.folder.relative_to(ROOT)}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        for point in pool.map(simulate, waiting):
            measure(point)
            if point.failure:
                print(f"codesweep: code {point.code} at {point.corner} failed: {point.failure}")
            else:
                print(f"codesweep: code {point.code} at {point.corner}: imbalance_pct = "
                      f"{point.imbalance_pct:.6g}, single pulses {', '.join(f'{value:.4g}' for value in point.single_pct)}")

    write_doc(points, ROOT / options.doc, ROOT / options.picture, run)
    write_picture(points, ROOT / options.picture, run)
    print(f"codesweep: wrote {options.doc} and {options.picture}")
    return 1 if any(point.failure for point in points) else 0


if __name__ == "__main__":
    sys.exit(main())
