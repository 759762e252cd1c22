#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py  Shortest bench of each block at every crossing
# ------------------------------------------------------------------------------

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import report  # noqa: E402

# two crossings at a time, one ngspice each
PARALLEL = 2


def simulate(name):
    command = ["signoff", "sim", str(report.CONFIG.relative_to(report.ROOT)), *report.benches(),
               "--corner", name, "-j", "1", "--out", str((report.RUNS / name).relative_to(report.ROOT))]
    with open(report.RUNS / f"{name}.log", "w") as log:
        log.write("$ " + " ".join(command) + "\n")
        log.flush()
        result = subprocess.run(command, cwd=report.ROOT, stdout=log, stderr=subprocess.STDOUT)
    return name, result.returncode


def main():
    corners, _ = report.load(report.CONFIG)
    names = [corner["name"] for corner in report.crossings(corners)]
    if len(sys.argv) > 1:
        unknown = sorted(set(sys.argv[1:]) - set(names))
        if unknown:
            print(f"run: no crossing named {', '.join(unknown)}", file=sys.stderr)
            return 2
        names = sys.argv[1:]

    report.RUNS.mkdir(parents=True, exist_ok=True)
    (report.RUNS / "run.txt").write_text(report.commit() + "\n")
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for name, code in pool.map(simulate, names):
            # signoff sim exits 1 on a missed row, which the report lists
            print(f"run: {name} exit {code}")
    return report.main()


if __name__ == "__main__":
    sys.exit(main())
