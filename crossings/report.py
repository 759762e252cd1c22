#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# report.py  Crossing runs tabulated into doc/crossings.rst
# ------------------------------------------------------------------------------

import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings" / "crossings.toml"
RUNS = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"

# shortest bench of each block, and the rows that judge the block there
BLOCKS = (
    ("ona_bias",   "wake",       ("wake",)),
    ("ona_dac",    "cathodic",   ("fullscale",)),
    ("ona_sink",   "cathodic",   ("droop", "vrefd", "gate_headroom", "gate_below_vcref")),
    ("ona_ota",    "loop",       ("phase_margin", "ugf")),
    ("ona_comp",   "compliance", ("comp_rise", "comp_fall", "comp_quiet")),
    ("ona_ctrl",   "codegap",    ("code_latch",)),
    ("ona_ls",     "powerup",    ("powerup_charge",)),
    ("ona_bridge", "codegap",    ("code_latch",)),
)

VERDICT = re.compile(r"^row (\w+), ([^:]+):")


class ReportError(RuntimeError):
    """A crossing run that is missing or cannot be read."""


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "a tree outside git"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if dirty:
        return f"commit {head.stdout.strip()} with uncommitted changes"
    return f"commit {head.stdout.strip()}"


def benches():
    ordered = []
    for _, bench, _ in BLOCKS:
        if bench not in ordered:
            ordered.append(bench)
    return ordered


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load(path, corners=None, rows=None):
    corners = [] if corners is None else corners
    rows = {} if rows is None else rows
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        load(ROOT / include, corners, rows)
    corners.extend(config.get("corner", []))
    for spec in config.get("spec", []):
        rows[spec["name"]] = spec
    return corners, rows


def crossings(corners):
    return [corner for corner in corners if corner["name"].startswith("x_")]


def conditions(corner):
    vstim = corner.get("params", {}).get("vstim")
    passives = corner.get("res", "typical")
    return f"{corner['process']}, {corner['temp']} C, {corner['vdd']} V, {vstim} V, passives {passives}"


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    unit = spec.get("unit", "")
    return ", ".join(parts) + (f" {unit}" if unit else "")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_run(name):
    folder = RUNS / name
    log = RUNS / f"{name}.log"
    table = folder / "spec" / "values.csv"
    if not log.is_file():
        raise ReportError(f"no log of crossing {name}: {log}")

    verdicts = {}
    for line in log.read_text().splitlines():
        match = VERDICT.match(line)
        if match:
            verdicts[match.group(1)] = match.group(2).strip()

    values = {}
    if table.is_file():
        with open(table, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise ReportError(f"unreadable table {table}")
            for record in reader:
                where = record["where"].removeprefix(name).strip()
                values.setdefault(record["row"], []).append((where, record["value"], record["unit"]))

    return verdicts, values, describe_netlists(folder)


def describe_netlists(folder):
    drawn, schematic = [], []
    for path in sorted((folder / "netlists").glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            schematic.append(path.name.removesuffix(".schematic.spice"))
        else:
            drawn.append(path.name.removesuffix(".spice"))
    netlists = []
    if drawn:
        netlists.append(f"{', '.join(drawn)} extracted from " + ("its layout" if len(drawn) == 1 else "their layouts"))
    if schematic:
        netlists.append(f"{', '.join(schematic)} from " + ("its schematic" if len(schematic) == 1 else "their schematics"))
    return " and ".join(netlists) or "no netlists recorded"


def figure_text(entries):
    if not entries:
        return "no figure"
    texts = []
    for where, value, unit in entries:
        text = f"{float(value):.4g}" + (f" {unit}" if unit else "")
        texts.append(f"{text} ({where})" if where else text)
    return ", ".join(texts)


def status_text(verdict):
    if verdict is None:
        return "without a verdict"
    for word in ("met", "missed", "not measured"):
        if verdict.startswith(word):
            return word
    return verdict


# ------------------------------------------------------------------------------
# Proposed rows at an existing corner
# ------------------------------------------------------------------------------

def home(crossing, corners):
    """The sign-off corner of the same process and passives nearest the crossing."""
    candidates = [corner for corner in corners if not corner["name"].startswith("x_")
                  and corner["process"] == crossing["process"]
                  and corner.get("res") == crossing.get("res")]
    if not candidates:
        return None

    def distance(corner):
        moved = 0
        moved += corner["temp"] != crossing["temp"]
        moved += corner["vdd"] != crossing["vdd"]
        moved += corner.get("params", {}).get("vstim") != crossing.get("params", {}).get("vstim")
        return moved

    return min(candidates, key=distance)


def proposal(row, spec, crossing, corners):
    corner = home(crossing, corners)
    if corner is None:
        return None
    moved = {}
    if corner["temp"] != crossing["temp"]:
        moved["temp"] = crossing["temp"]
    if corner["vdd"] != crossing["vdd"]:
        moved["vdd"] = crossing["vdd"]
    vstim = crossing.get("params", {}).get("vstim")
    if corner.get("params", {}).get("vstim") != vstim:
        moved["vstim"] = vstim
    for key, value in spec.get("at", {}).items():
        moved.setdefault(key, value)

    suffix = crossing["name"].removeprefix("x_")
    lines = ["[[spec]]", f'name    = "{row}_{suffix}"', f'figure  = "{spec["figure"]}"']
    for key in ("min", "max"):
        if key in spec:
            lines.append(f"{key:<7} = {spec[key]:g}")
    if "unit" in spec:
        lines.append(f'unit    = "{spec["unit"]}"')
    lines.append(f'corners = ["{corner["name"]}"]')
    if moved:
        pairs = ", ".join(f"{key} = {value}" for key, value in moved.items())
        lines.append(f"at      = {{{pairs}}}")
    lines.append(f'reason  = "the crossing {conditions(crossing)}, from the {corner["name"]} corner"')
    lines.append(f'about   = "{spec.get("about", row)}, at {conditions(crossing)}"')
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        out.append("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    out.append(rule)
    return out


def run_stamp():
    stamp = RUNS / "run.txt"
    if not stamp.is_file():
        return "commit not recorded"
    return stamp.read_text().strip()


def write(path=DOC):
    corners, rows = load(CONFIG)
    points = crossings(corners)
    if not points:
        raise ReportError(f"no crossing corners in {CONFIG}")

    results, misses, netlists = [], [], {}
    for crossing in points:
        verdicts, values, used = read_run(crossing["name"])
        netlists[crossing["name"]] = used
        for block, bench, names in BLOCKS:
            for row in names:
                if row not in rows:
                    raise ReportError(f"row {row} is not in the configuration")
                status = status_text(verdicts.get(row))
                results.append((block, bench, crossing["name"], row, figure_text(values.get(row, [])),
                                limit(rows[row]), status))
                if status != "met" and (row, crossing["name"]) not in [(m[0], m[1]["name"]) for m in misses]:
                    misses.append((row, crossing, status, figure_text(values.get(row, []))))

    out = [
        ".. " + "-" * 76,
        ".. crossings.rst  Shortest benches at the crossings of the ranges",
        ".. " + "-" * 76,
        "",
        ".. Generated by crossings/report.py from the runs in build/crossings. Do not edit.",
        "",
        "=======================",
        "Crossings of the ranges",
        "=======================",
        "",
        "The four sign-off corners pair slow silicon with low supply and fast silicon with high supply.",
        "Each block's shortest bench is run once more at the other crossings that the ranges of the",
        "specification allow, outside CI, with ``make crossings``. The channel bench is not among them.",
        "",
        "1 Runs",
        "======",
        "",
        f"The runs were made by ``signoff sim crossings/crossings.toml`` at {run_stamp()}.",
        "The crossings are corners of that configuration, listed in the following table.",
        "",
    ]
    out += table(("Crossing", "Process, temperature, VDD, VSTIM, passives"),
                 [(crossing["name"], conditions(crossing)) for crossing in points])
    used = sorted(set(netlists.values()))
    if len(used) == 1:
        out += ["", f"Every run simulated {used[0]}."]
    else:
        out += [""] + [f"The run at {name} simulated {text}." for name, text in netlists.items()]
    out += [
        "",
        "Each block is judged by the rows of its shortest bench, as the following table gives.",
        "",
    ]
    out += table(("Block", "Bench", "Rows"), [(block, bench, ", ".join(names)) for block, bench, names in BLOCKS])
    out += [
        "",
        "2 Results",
        "=========",
        "",
        "The following table gives each row at each crossing, with the verdict that signoff printed.",
        "",
    ]
    out += table(("Block", "Bench", "Crossing", "Row", "Figure", "Limit", "Status"), results)
    out += ["", "3 Misses", "========", ""]
    if not misses:
        out += ["Every row is met at every crossing.", ""]
    for row, crossing, status, figure in misses:
        out += [f"Row ``{row}`` is {status} at {crossing['name']} ({conditions(crossing)}) with {figure}."]
        snippet = proposal(row, rows[row], crossing, corners)
        if snippet is None:
            out += ["No sign-off corner has this process with these passives, so the case needs a corner",
                    "of its own.", ""]
        else:
            out += ["The following row of the project's own would keep the case at a sign-off corner.", "",
                    ".. code-block:: toml", ""]
            out += ["   " + line for line in snippet.splitlines()]
            out += [""]
    path.write_text("\n".join(out).rstrip() + "\n")
    return misses


def main():
    try:
        misses = write()
    except (ReportError, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    print(f"report: {DOC.relative_to(ROOT)} written, {len(misses)} rows missed or not measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
