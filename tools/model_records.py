#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_records.py  Long model records: 1,024 pulses, imbalance against code
# ------------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model  # noqa: E402

CORNER = {"SIGNOFF_VDD": "1.8", "SIGNOFF_VSTIM": "5.0", "SIGNOFF_TEMP": "27"}
RUN = ROOT / "build" / "records"
CODES = range(1, 64)
LONG_PULSES = 1024


def block_runs():
    """The model bench at tt, nominal, whose parameters the records take."""
    command = ["signoff", "sim", "signoff/onastim.toml", "model", "--corner", "tt",
               "--samples", "0", "--out", str(RUN / "bench")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (RUN / "bench.log").write_text(done.stdout + done.stderr)
    folder = RUN / "bench" / "spec" / "model" / "tt"
    if done.returncode != 0 or not (folder / "params.spice").exists():
        raise model.BenchError(f"the model bench failed; see {RUN / 'bench.log'}")
    return folder


def model_run(work, stem, pulses, code):
    text = model.deck_text(model.DECKS / "pulses.sp", False)
    text = text.replace(".param pulses = 4", f".param pulses = {pulses}")
    text = text.replace(".param code   = 63", f".param code   = {code}")
    model.ngspice(work, stem, text)
    (work / "pulses.dat").replace(work / f"{stem}.dat")
    table = model.read_table(work / f"{stem}.dat")
    return model.analyse(table, code=code, pulses=pulses)


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "benches", "model", "spice", "xschem",
                            "layout", "rtl", "onastim", "signoff"], cwd=ROOT).returncode != 0
    return done.stdout.strip() + (" with local changes" if dirty else "")


def write_doc(revision, long, codes):
    lines = [
        "Model records",
        "=============",
        "",
        "The Verilog-A model of DAC and sink runs far longer records than the transistors can in",
        "continuous integration. Its parameters come from the model bench's block runs at tt with",
        "nominal devices (the DAC and bridge schematics, the extracted core), made by",
        f"``make model-records`` on commit {revision}. The figures below are the model's.",
        "",
        "1 Long record",
        "-------------",
        "",
        f"Over {LONG_PULSES} rotated pulses at code 63 the following figures were read.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Value",
        f"   * - imbalance over {LONG_PULSES} pulses",
        f"     - {long.imbalance_pct:.5f} %",
        "   * - single-pulse imbalance, range",
        f"     - {min(p.imbalance_pct for p in long.pulses):.5f} % to {max(p.imbalance_pct for p in long.pulses):.5f} %",
        "",
        "2 Imbalance against code",
        "------------------------",
        "",
        "Four rotated pulses were run at every code from 1 to 63. The table gives the four-pulse",
        "imbalance and the widest single pulse.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Code",
        "     - Four-pulse (%)",
        "     - Widest single pulse (%)",
    ]
    for code, report in codes:
        if isinstance(report, str):
            lines += [f"   * - {code}", f"     - failed: {report}", "     -"]
            continue
        widest = max((p.imbalance_pct for p in report.pulses), key=abs)
        lines += [f"   * - {code}", f"     - {report.imbalance_pct:.5f}", f"     - {widest:.5f}"]
    holds = [code for code, report in codes if not isinstance(report, str) and abs(report.imbalance_pct) < 0.1]
    first = next((code for code in CODES if all(c in holds for c in range(code, 64))), None)
    lines += ["", f"The four-pulse imbalance stays under 0.1% from code {first} to 63 on the model.", ""]
    (ROOT / "doc" / "model_records.rst").write_text("\n".join(lines))


def plot(revision, codes):
    codes = [(code, report) for code, report in codes if not isinstance(report, str)]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogy([c for c, _ in codes], [abs(r.imbalance_pct) for _, r in codes], "o-", markersize=3,
                  label="four pulses")
    axes.semilogy([c for c, _ in codes], [max(abs(p.imbalance_pct) for p in r.pulses) for _, r in codes],
                  "s", markersize=2, label="widest single pulse")
    axes.axhline(0.1, color="red", linewidth=0.8, label="0.1 %")
    axes.set_xlabel("code")
    axes.set_ylabel("|imbalance| (%)")
    axes.set_title(f"model at tt, nominal devices, commit {revision}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "model_imbalance_code.png")


def main():
    parser = argparse.ArgumentParser(description="Long model records into doc/model_records.rst")
    parser.parse_args()
    RUN.mkdir(parents=True, exist_ok=True)
    revision = commit()
    try:
        folder = block_runs()
        work = RUN / "model"
        work.mkdir(exist_ok=True)
        (work / "params.spice").write_text((folder / "params.spice").read_text())
        os.environ.update(CORNER, SPICE_USERINIT_DIR=str(RUN / "bench" / "spice"))
        long = model_run(work, "long", LONG_PULSES, 63)
        codes = []
        for code in CODES:
            try:
                codes.append((code, model_run(work, f"code{code}", 4, code)))
            except (model.BenchError, model.ChargeError) as error:
                codes.append((code, str(error)))
    except (model.BenchError, model.ChargeError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    write_doc(revision, long, codes)
    plot(revision, codes)
    print(f"imbalance{LONG_PULSES}_pct = {long.imbalance_pct:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
