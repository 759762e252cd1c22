# ------------------------------------------------------------------------------
# antenna.py  Kit antenna check in Magic on drawn cells
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

DONE = "antenna check done"

SCRIPT = """\
gds read {gds}
load {cell}
select top cell
extract do all
extract all
feedback clear
antennacheck debug
antennacheck
puts "{done}: [feedback count] errors"
feedback save {feedback}
quit -noprompt
"""


def check(gds, work, rcfile):
    """Run Magic on one GDS; returns a list of problems, empty on a pass."""
    cell = gds.stem
    folder = work / cell
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*"):
        old.unlink()
    if not gds.is_file():
        return [f"{cell}: no layout at {gds}"]

    script = folder / "antenna.tcl"
    feedback = folder / "feedback.tcl"
    script.write_text(SCRIPT.format(gds=gds.resolve(), cell=cell, done=DONE, feedback=feedback.name))
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                             cwd=folder, capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        return [f"{cell}: Magic did not run ({error})"]
    log = run.stdout + run.stderr
    (folder / "magic.log").write_text(log)

    found = re.search(rf"{DONE}: (\d+) errors", log)
    if run.returncode != 0 or found is None:
        return [f"{cell}: Magic stopped before the antenna check finished (exit {run.returncode})"]
    if "antennacheck finished" not in log:
        return [f"{cell}: Magic ran no antenna check"]

    # the debug lines give each violation's ratio and gate, in Magic's units
    boxes = int(found.group(1))
    violations = re.findall(r"Antenna violation detected at plane (\S+)\s+"
                            r"Effective antenna ratio ([\d.e+]+) > limit ([\d.e+]+)\s+"
                            r"Gate rect \((-?\d+) (-?\d+)\)", log)
    if boxes == 0 and not violations:
        return []
    problems = [f"{cell}: {len(violations)} violations, {boxes} error boxes"]
    for plane, ratio, limit, x, y in violations:
        problems.append(f"  {plane}: ratio {float(ratio):.0f} over {float(limit):.0f}, gate at ({x}, {y})")
    return problems


def main():
    if len(sys.argv) < 2:
        print("usage: antenna.py CELL.gds ...")
        return 2
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    rcfile = pdk / "libs.tech" / "magic" / f"{pdk.name}.magicrc"
    if not rcfile.is_file():
        print(f"antenna: no Magic setup at {rcfile}")
        return 1

    work = Path("build/antenna")
    problems = []
    for name in sys.argv[1:]:
        found = check(Path(name), work, rcfile)
        problems += found
        print(f"antenna {Path(name).stem}: {'FAIL' if found else 'pass'}")
    for line in problems:
        print(line)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
