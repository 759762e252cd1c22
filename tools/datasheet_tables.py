#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_tables.py  Datasheet tables from a sign-off run
# ------------------------------------------------------------------------------

import argparse
import csv
import re
import statistics
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# row, parameter, condition, unit, source
CHANNEL = [
    ("fullscale", "Cathodic current", "code 63, mean over the phase", "uA", "transistors"),
    ("droop", "Cathodic droop", "code 63, 4.5 V", "%", "transistors"),
    ("imbalance", "Four-pulse imbalance", "code 63, nominal devices", "%", "transistors"),
    ("imbalance_low", "Four-pulse imbalance", "codes 8, 16, 32", "%", "transistors"),
    ("window_cathodic", "Cathodic charge window", "charge over plateau less 50 us", "ns", "transistors"),
    ("window_anodic", "Anodic charge window", "charge over plateau less 200 us", "ns", "transistors"),
    ("wake", "Wake to 1% of the sink current", "codes 1 and 63, output at 2.5 V, nominal devices", "us",
     "transistors"),
    ("wake_long_sleep", "Wake after 1 s of sleep", "codes 1 and 63, nominal devices", "us", "transistors"),
    ("standby", "Standby current, both supplies", "reference off", "nA", "transistors"),
    ("overhead", "Active overhead", "excluding stimulus current", "uA", "transistors"),
    ("phase_margin", "Loop phase margin", "codes 1 and 63, each segment", "deg", "schematic core"),
    ("ugf", "Loop unity-gain frequency", "codes 1 and 63", "MHz", "schematic core"),
    ("gate_headroom", "Highest cascode gate", "code 63, end of phase", "V", "transistors"),
    ("vrefd", "Reference drain VREFD", "code 63", "V", "transistors"),
    ("comp_rise", "COMP rise after lost headroom", "code 63", "us", "transistors"),
    ("comp_fall", "COMP fall after regained headroom", "code 63", "us", "transistors"),
    ("comp_rise_ff_cold", "COMP rise, E1 pulled to 0 V", "ff, 0 C, 1.98 V, 4.5 V (ff_hot column)", "us",
     "transistors"),
    ("comp_fall_ff_cold", "COMP fall, E1 back from 0 V", "ff, 0 C, 1.98 V, 4.5 V (ff_hot column)", "us",
     "transistors"),
    ("powerup_charge", "Charge at power-up", "VSTIM 90 us before VDD", "pC", "transistors"),
    ("code_latch", "Single pulse, code changed in the gap", "63 to 31", "%", "transistors"),
]

CORE = [
    ("fullscale_core", "Full-scale current of the core alone", "6.3 uA into IDAC, SINK at 2.5 V", "uA",
     "extracted core"),
]

MODEL = [
    ("model_agreement", "Model against transistors, full scale", "code 63, cathodic", "%", "model"),
    ("model_channel", "Model less transistors, four-pulse imbalance", "code 63, nominal", "pp", "model"),
    ("model_single", "Single-pulse imbalance", "code 63, nominal devices", "%", "model"),
]

SEQUENCER = [
    ("sequencer_bench", "Failed checks of the self-checking testbench", "Icarus"),
    ("sequencer_reset", "Output bits unknown after reset", "Icarus"),
    ("flow_violations", "Routing violations", "stock OpenROAD flow, sky130hd"),
    ("flow_setup", "Worst setup slack (ns), slow and fast corner", "5% derate, 200 kHz"),
    ("flow_hold", "Worst hold slack (ns), slow and fast corner", "5% derate"),
]

SOURCE = {
    "transistors": "transistors, ona_core extracted",
    "schematic core": "transistors, ona_sink and ona_ota schematics with extracted wire loads",
    "extracted core": "ona_core extracted, alone",
    "model": "model, parameters from block runs at the corner",
}


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].replace(",", " ").split()
            label = " ".join(where[1:])
            values.setdefault(record["row"], {}).setdefault(where[0], []).append((label, float(record["value"])))
    return values


def cell(entries):
    numbers = [value for label, value in entries if not label.startswith("sample")]
    if not numbers:
        return ""
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g}"


def table(rows, values, caption):
    lines = [caption, "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Condition", "     - Unit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Source"]
    for row, parameter, condition, unit, source in rows:
        found = values.get(row, {})
        lines += [f"   * - {parameter}", f"     - {condition}", f"     - {unit}"]
        lines += [f"     - {cell(found.get(corner, []))}" for corner in CORNERS]
        lines += [f"     - {SOURCE[source]}"]
    return lines + [""]


def mismatch(values, row):
    band = [value for label, value in values.get(row, {}).get("tt", []) if "3sigma" in label]
    if len(band) != 2:
        return "no 3 sigma figure in the run"
    return f"mean less and plus 3 sigma {min(band):.5f} % to {max(band):.5f} %"


def sample_figures(folder):
    """Each mismatch sample's model figures, from the model bench's own run folders."""
    figures = {"imbalance1_pct": [], "imbalance_pct": []}
    logs = sorted(Path(folder).glob("tt_sample_*/command.log")) or sorted(Path(folder).glob("tt_sample_*.log"))
    for log in logs:
        text = log.read_text()
        for name, numbers in figures.items():
            numbers += [float(value) for value in re.findall(rf"^{name} = (\S+)$", text, re.M)]
    return len(logs), figures


def spread(numbers):
    mean = statistics.fmean(numbers)
    sigma = statistics.stdev(numbers)
    return (f"{min(numbers):.4f} to {max(numbers):.4f}", f"{mean:.4f}", f"{sigma:.4f}",
            f"{mean - 3 * sigma:.4f} to {mean + 3 * sigma:.4f}")


def sample_table(count, figures):
    lines = [f"Over the {count} mismatch samples at tt the model gave the figures of the following table, "
             "each in percent.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Range", "     - Mean", "     - Sigma", "     - Mean less and plus 3 sigma"]
    names = {"imbalance1_pct": "single pulse (four a sample)", "imbalance_pct": "four pulses"}
    for name, label in names.items():
        if len(figures[name]) < 2:
            lines += [f"   * - {label}", "     - no figures", "     -", "     -", "     -"]
            continue
        lines += [f"   * - {label}"] + [f"     - {text}" for text in spread(figures[name])]
    return lines + [""]


def main():
    parser = argparse.ArgumentParser(description="Datasheet tables from a sign-off run")
    parser.add_argument("channel", help="spec folder of the channel's run (values.csv)")
    parser.add_argument("core", help="spec folder of the core's run (values.csv)")
    parser.add_argument("--run", required=True, help="sentence naming the run")
    parser.add_argument("--model-runs", required=True, help="run folder of the model bench's samples")
    parser.add_argument("--out", default="doc/datasheet_tables.rst")
    options = parser.parse_args()

    try:
        channel = read_values(Path(options.channel) / "values.csv")
        core = read_values(Path(options.core) / "values.csv")
    except (OSError, KeyError, ValueError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1

    lines = [
        ".. Generated by tools/datasheet_tables.py from a sign-off run; edits are lost on the next run.",
        "",
        options.run,
        "",
    ]
    lines += table(CHANNEL, channel, "The channel's electrical characteristics are given in the following table.")
    lines += table(CORE, core, "The drawn core alone gives the following full-scale current.")
    lines += table(MODEL, channel, "The model's figures at nominal devices are given in the following table.")
    lines += ["With mismatch, the row on the model's four-pulse imbalance at code 63 read "
              f"{mismatch(channel, 'imbalance_mismatch')}.", ""]
    lines += ["The sequencer's figures are given in the following table.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Figure", "     - Condition", "     - Value"]
    for row, figure, condition in SEQUENCER:
        numbers = [f"{value:.4g}" for _, value in channel.get(row, {}).get("tt", [])]
        lines += [f"   * - {figure}", f"     - {condition}", f"     - {', '.join(numbers) or 'no figure'}"]
    lines += [""]
    count, figures = sample_figures(options.model_runs)
    if not count:
        print(f"datasheet_tables: no sample runs in {options.model_runs}", file=sys.stderr)
        return 1
    lines += sample_table(count, figures)
    Path(options.out).write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
