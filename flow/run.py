#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py  Sequencer through the stock flow, with sign-off figures
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT          = Path(__file__).resolve().parent.parent
CONFIG        = ROOT / "flow" / "ona_seq" / "config.mk"
SDC           = ROOT / "flow" / "ona_seq" / "constraint.sdc"
FLOW_HOME     = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PDK_ROOT      = os.environ.get("PDK_ROOT", "/opt/pdk")
CELL_LIBS     = Path(PDK_ROOT) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
RCX_RULES     = PDK_ROOT + "/sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
STAGE         = Path("sky130hd") / "ona_seq" / "base"
STAGE_FOLDERS = ("logs", "objects", "reports", "results")

# slow with maximum RC, fast with minimum RC, as sign-off pairs them
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}

STA_SCRIPT = """\
read_db {odb}
read_liberty {lib}
read_sdc {sdc}
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}
puts "figure setup [worst_slack -max]"
puts "figure hold [worst_slack -min]"
"""


class FlowError(Exception):
    pass


def run_flow(work, log):
    # every run starts clean, because the flow's make misses changed settings
    for name in STAGE_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    env = dict(os.environ, WORK_HOME=str(work), TMPDIR="/tmp",
               NUM_CORES=os.environ.get("NUM_CORES", "2"))
    command = ["make", "-f", f"{FLOW_HOME}/Makefile", f"DESIGN_CONFIG={CONFIG}"]

    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=work, env=env, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"flow failed with status {status}, see {log}")


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"missing {path}")
    return path


def count_violations(reports):
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"missing {report}")
    text = report.read_text()
    count = len(re.findall(r"^violation type:", text, re.M))
    if text.strip() and count == 0:
        raise FlowError(f"no violation read from {report}")
    return count


def measure(work, corner):
    lib, rc = CORNERS[corner]
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        odb=need(work / "results" / STAGE / "6_final.odb"), lib=need(CELL_LIBS / lib),
        sdc=need(SDC), rules=need(Path(RCX_RULES.format(rc))), spef=work / f"sta_{corner}.spef"))
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)],
                            cwd=work, capture_output=True, text=True)
    (work / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} failed, see sta_{corner}.log")

    slacks = dict(re.findall(r"^figure (setup|hold) (\S+)$", result.stdout, re.M))
    try:
        setup, hold = float(slacks["setup"]), float(slacks["hold"])
    except (KeyError, ValueError):
        raise FlowError(f"no slack read at {corner}, see sta_{corner}.log")

    # OpenSTA reports 1e30 where no path is timed
    if not all(math.isfinite(slack) and abs(slack) < 1e6 for slack in (setup, hold)):
        raise FlowError(f"unconstrained paths at {corner}, see sta_{corner}.log")
    return setup, hold


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(work, work / "flow.log")
        need(work / "results" / STAGE / "6_final.gds")
        violations = count_violations(work / "reports" / STAGE)
        slacks = [measure(work, corner) for corner in CORNERS]
    except (FlowError, OSError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    for setup, _ in slacks:
        print(f"setup_slack_ns = {setup:.4f}")
    for _, hold in slacks:
        print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
