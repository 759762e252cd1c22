#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# channel_post.py  Charge figures of the channel bench
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

# The sign-off tool runs this from a plain checkout, so the package is found
# beside the benches rather than installed.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from onastim.charge import ChargeError, analyse, read_code, read_table  # noqa: E402


def arguments():
    parser = argparse.ArgumentParser(description="Charge figures of the channel bench")
    parser.add_argument("table", nargs="?", help="wrdata table (default $SIGNOFF_DIR/channel.dat)")
    parser.add_argument("--pulses", type=int, default=4, help="expected number of pulses")
    parser.add_argument("--code", type=int, help="DAC code of the run (default: channel.code beside the table)")
    return parser.parse_args()


def bench_code(options, path):
    """The code from the command line, or else from the file the deck wrote beside its table."""
    if options.code is not None:
        return options.code
    return table_code(path)


def table_code(path):
    """The code the deck wrote beside its table, checked against a swept code."""
    code = read_code(Path(path).parent / "channel.code")

    # A swept code reaches the environment too, and the two must agree.
    swept = os.environ.get("SIGNOFF_CODE")
    if swept is not None:
        try:
            agrees = float(swept) == code
        except ValueError:
            agrees = False
        if not agrees:
            raise ChargeError(f"the deck ran at code {code} but SIGNOFF_CODE is '{swept}'")
    return code


def figure_lines(report):
    """The channel's figures as printed lines, one value a line."""
    figures = [("pulses_ok", report.pulses_ok), ("imbalance_pct", report.imbalance_pct)]
    figures += [("imbalance1_pct", pulse.imbalance_pct) for pulse in report.pulses]
    figures += [("q_cath_nC", pulse.q_cath * 1e9) for pulse in report.pulses]
    figures += [("q_anod_nC", pulse.q_anod * 1e9) for pulse in report.pulses]
    figures += [("overhead_uA", report.overhead_uA), ("q_check_pct", report.q_check_pct),
                ("comp_flags", report.comp_flags)]
    figures += [("q_edge_pC", charge * 1e12) for pulse in report.pulses for charge in pulse.edges.values()]
    figures += [("window_cath_ns", pulse.window_cath_ns) for pulse in report.pulses]
    figures += [("window_anod_ns", pulse.window_anod_ns) for pulse in report.pulses]
    return [f"{name} = {value:.6g}" for name, value in figures]


def main():
    options = arguments()
    if options.table:
        path = Path(options.table)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "channel.dat"
    else:
        print("channel_post: no table given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        report = analyse(read_table(path), code=bench_code(options, path), pulses=options.pulses)
    except ChargeError as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1

    for line in figure_lines(report):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
