#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results_table.py  README results table from a sign-off run
# ------------------------------------------------------------------------------

import argparse
import csv
import fnmatch
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
START = "<!-- results: made by tools/results_table.py -->"
END = "<!-- /results -->"


def read_values(path):
    values = {}
    samples = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].replace(",", " ").split()
            corner = where[0]
            label = " ".join(where[1:]).replace("code=", "code ")
            value = float(record["value"])
            if label.startswith("sample"):
                samples.setdefault((record["row"], corner), []).append(value)
                continue
            text = f"{value:.4g}"
            if label:
                text = f"{text} ({label})"
            values.setdefault(record["row"], {}).setdefault(corner, []).append(text)

    # mismatch samples are summarised by their range
    for (row, corner), numbers in samples.items():
        text = f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)} samples)"
        values.setdefault(row, {}).setdefault(corner, []).append(text)
    return values


def read_status(path):
    status = {}
    for line in Path(path).read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 8:
            status[cells[0]] = cells[7]
    return status


def join_values(texts):
    # one value a segment or a pulse is given as its range, for each code
    groups = {}
    for text in texts:
        number, _, label = text.partition(" (")
        groups.setdefault(label, []).append(number)
    parts = []
    for label, numbers in groups.items():
        if len(numbers) > 2 and "samples" not in label and "to" not in numbers[0]:
            values = [float(number) for number in numbers]
            part = f"{min(values):.4g} to {max(values):.4g}"
        else:
            part = ", ".join(numbers)
        parts.append(f"{part} ({label}" if label else part)
    return ", ".join(parts)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']}")
    if "max" in spec:
        parts.append(f"<= {spec['max']}")
    return " and ".join(parts)


def table(limits, values, status, pending):
    lines = [
        "| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Status |",
        "|---|---|---|" + "---|" * len(CORNERS) + "---|",
    ]
    for spec in limits["spec"]:
        name = spec["name"]
        # mismatch samples are drawn at the typical corner alone
        corners = spec.get("corners", ["tt"] if "samples" in spec else CORNERS)
        cells = []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
            else:
                cells.append(join_values(values.get(name, {}).get(corner, ["no figure"])))
        state = status.get(spec.get("about", ""), "not run")
        if any(fnmatch.fnmatchcase(f"onastim:spec:{name}", key) for key in pending):
            state = "pending"
        if spec.get("stretch") and "stretch" not in state:
            state += " (stretch)"
        lines.append(
            f"| {name} | {limit_text(spec)} | {spec.get('unit', '')} | "
            + " | ".join(cells)
            + f" | {state} |"
        )
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="spec folder of a sign-off run (values.csv, table.md)")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--limits", default="signoff/onastim.limits.toml")
    parser.add_argument("--config", default="signoff/onastim.toml")
    parser.add_argument("--note", required=True, help="sentence naming the run")
    options = parser.parse_args()

    run = Path(options.run)
    limits = tomllib.loads(Path(options.limits).read_text())
    own = tomllib.loads(Path(options.config).read_text())
    limits["spec"] = limits["spec"] + own.get("spec", [])
    pending = {line.split()[0] for line in Path("signoff/pending").read_text().splitlines() if line.strip()}
    body = table(limits, read_values(run / "values.csv"), read_status(run / "table.md"), pending)

    readme = Path(options.readme).read_text()
    pattern = re.compile(re.escape(START) + ".*?" + re.escape(END), re.S)
    if not pattern.search(readme):
        print("results_table: no results markers in the README", file=sys.stderr)
        return 1
    block = f"{START}\n{options.note}\n\n{body}\n{END}"
    Path(options.readme).write_text(pattern.sub(lambda _: block, readme))
    return 0


if __name__ == "__main__":
    sys.exit(main())
