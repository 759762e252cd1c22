#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# channel_plot.py  Electrode current and voltage of the channel bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from onastim.charge import ChargeError, read_table  # noqa: E402


def main():
    if len(sys.argv) != 3:
        print("usage: channel_plot.py TABLE PNG", file=sys.stderr)
        return 2
    try:
        table = read_table(Path(sys.argv[1]))
    except ChargeError as error:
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
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
