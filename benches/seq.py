#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# seq.py  Sequencer testbench and reset test in Icarus
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"

# top module, sources under rtl/, the figure it prints
BENCHES = [
    ("ona_seq_tb",       ["ona_seq.sv", "tb/ona_seq_model.sv", "tb/ona_seq_tb.sv"], "failures"),
    ("ona_seq_reset_tb", ["ona_seq.sv", "tb/ona_seq_reset_tb.sv"],                  "unknown_outputs"),
]


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, log, cwd):
    """Output of a tool, also kept in its log, or None where the tool is missing or fails."""
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        print(f"seq: {command[0]}: {error}", file=sys.stderr)
        return None
    log.write_text(result.stdout)
    if result.returncode != 0:
        print(f"seq: {command[0]} exited {result.returncode}, see {log}", file=sys.stderr)
        print(result.stdout[-2000:], file=sys.stderr)
        return None
    return result.stdout


def bench(top, sources, figure, work):
    """The bench's one figure, or None where it did not reach its end."""
    program = work / f"{top}.vvp"
    program.unlink(missing_ok=True)
    compiled = run(["iverilog", "-g2012", "-s", top, "-o", program, *(RTL / name for name in sources)],
                   work / f"{top}.compile.log", work)
    if compiled is None:
        return None

    output = run(["vvp", "-n", program], work / f"{top}.log", work)
    if output is None:
        return None

    values = re.findall(rf"^{figure} = (\d+)$", output, re.MULTILINE)
    if len(values) != 1:
        print(f"seq: {top} printed {len(values)} lines of {figure}, see {work / top}.log",
              file=sys.stderr)
        return None
    return int(values[0])


def main():
    work = work_folder()
    complete = True
    for top, sources, figure in BENCHES:
        value = bench(top, sources, figure, work)
        if value is None:
            complete = False
        else:
            print(f"{figure} = {value}")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
