#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# channel_plot.py  Electrode current and voltage of the channel bench
# ------------------------------------------------------------------------------

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from onastim.charge import ChargeError, read_table  # noqa: E402


def arguments():
    parser = argparse.ArgumentParser(description="Electrode current and voltage of the channel bench")
    parser.add_argument("table", help="wrdata table of the channel bench")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", help="run named above the plot (bench, corner, commit)")
    parser.add_argument("--values", help="values.csv of the run, whose netlist kind joins the title")
    return parser.parse_args()


def netlist_kind(path):
    with open(path, newline="") as handle:
        kinds = sorted({record["netlist"] for record in csv.DictReader(handle)})
    if not kinds:
        raise ChargeError(f"{path}: no rows")
    # signoff calls a run schematic while any cell is, so the kind is quoted as its own
    return "signoff netlist kind " + " and ".join(kinds)


def main():
    options = arguments()
    title = options.title
    try:
        table = read_table(Path(options.table))
        if options.values:
            title = ", ".join(filter(None, [title, netlist_kind(options.values)]))
    except (ChargeError, OSError, KeyError) as error:
        print(f"channel_plot: {error}", file=sys.stderr)
        return 1

    time_us = table["time"] * 1e6
    figure, (current, voltage) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    current.plot(time_us, table["ie"] * 1e6, linewidth=0.8)
    current.set_ylabel("electrode current (uA)")
    voltage.plot(time_us, table["vc"], linewidth=0.8)
    voltage.set_ylabel("7 nF voltage (V)")
    voltage.set_xlabel("time (us)")
    for axis in (current, voltage):
        axis.grid(True, linewidth=0.3)
    if title:
        current.set_title(title, fontsize=9)
    figure.tight_layout()

    Path(options.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.png, dpi=100)
    print(f"channel_plot: wrote {options.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
