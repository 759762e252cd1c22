# ------------------------------------------------------------------------------
# verdict.py  Row verdicts of a bench run against the pending list
# ------------------------------------------------------------------------------

import argparse
import fnmatch
import re
import sys
from pathlib import Path

ROW = re.compile(r"row (?P<name>\S+), (?P<status>[^:]+): (?P<detail>.*)")


class VerdictError(ValueError):
    """A sign-off log or pending list that cannot give a verdict."""


def read_rows(path):
    """The 'row NAME, STATUS: DETAIL' lines that signoff sim printed, in order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise VerdictError(f"{path}: {error.strerror or error}") from None
    rows = [match.groupdict() for match in map(ROW.fullmatch, lines) if match]
    if not rows:
        raise VerdictError(f"{path}: no row verdicts, so the run gave nothing to judge")
    return rows


def read_pending(path):
    """Keys of the pending list with their reasons; rows of the project's own are kept too."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise VerdictError(f"{path}: {error.strerror or error}") from None
    pending = {}
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


def pending_reason(row, pending, config):
    for key, reason in pending.items():
        if fnmatch.fnmatchcase(f"{config}:spec:{row}", key):
            return key, reason
    return None


def verdict(rows, pending, config="onastim"):
    """Rows sorted into met, stretch misses, pending and missed."""
    met, stretch, waiting, missed = [], [], [], []
    for row in rows:
        status = row["status"]
        if status.startswith("met"):
            met.append(row)
            continue
        if "stretch" in status:
            stretch.append(row)
            continue
        found = pending_reason(row["name"], pending, config)
        if found:
            waiting.append((row, found))
        else:
            missed.append(row)
    return met, stretch, waiting, missed


def arguments():
    parser = argparse.ArgumentParser(description="Row verdicts of a bench run against the pending list")
    parser.add_argument("log", help="output of signoff sim")
    parser.add_argument("pending", help="the pending list, signoff/pending")
    parser.add_argument("--config", default="onastim", help="configuration name in the pending keys")
    return parser.parse_args()


def main():
    options = arguments()
    try:
        rows = read_rows(options.log)
        pending = read_pending(options.pending)
    except VerdictError as error:
        print(f"verdict: {error}", file=sys.stderr)
        return 1

    met, stretch, waiting, missed = verdict(rows, pending, options.config)
    width = max(len(row["name"]) for row in rows)
    print("")
    for row in met:
        print(f"  met      {row['name']:<{width}}  {row['detail']}")
    for row in stretch:
        print(f"  stretch  {row['name']:<{width}}  {row['status']}: {row['detail']}")
    for row, (key, reason) in waiting:
        print(f"  pending  {row['name']:<{width}}  {row['detail']}")
        print(f"           {'':<{width}}  {key}: {reason}")
    for row in missed:
        print(f"  MISSED   {row['name']:<{width}}  {row['status']}: {row['detail']}")
    print("")
    if missed:
        print(f"VERDICT: {len(missed)} row(s) missed and not on the pending list")
        return 1
    if waiting:
        print(f"VERDICT: open, {len(met)} row(s) met, {len(waiting)} missed and pending")
        return 0
    print(f"VERDICT: all {len(met)} row(s) met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
