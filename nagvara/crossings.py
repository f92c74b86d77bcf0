# ============================================================================
# crossings.py  Summary table of the corner crossing runs
# ============================================================================
"""Run as `python3 -m nagvara.crossings --dir build/crossings ...` after the
runs of `make crossings`.

Every run has its signoff folder DIR/BENCH.CORNER and, beside it, the
command's output (.log), exit status (.rc) and time in seconds (.seconds).
A run with no number for its row is written as FAILED with the reason that
signoff printed, and the command then exits 1.
"""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

FALLBACK = "Transient op finished"


def _read(path):
    try:
        return path.read_text(errors="replace")
    except OSError:
        return None


def _commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + " with local changes" * bool(dirty)


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def run(folder, bench, row, corner):
    """(cell text, reason or "", minutes or None) of one bench at one crossing."""
    stem = folder / f"{bench}.{corner}"
    seconds = _read(stem.with_name(stem.name + ".seconds"))
    minutes = float(seconds) / 60 if seconds and seconds.strip().isdigit() else None
    log = _read(stem.with_name(stem.name + ".log"))
    status = _read(stem.with_name(stem.name + ".rc"))
    if log is None or status is None:
        return "FAILED", "the run did not finish (no exit status or output)", minutes

    value, unit = None, ""
    table = _read(stem / "spec" / "values.csv")
    if table is not None:
        for entry in csv.DictReader(table.splitlines()):
            if entry.get("row") == row and entry.get("where", "").split()[:1] == [corner]:
                try:
                    value, unit = float(entry["value"]), entry.get("unit", "")
                except (TypeError, ValueError):
                    value = None
                break

    said = re.search(rf"(?m)^row {re.escape(row)}, ([^:]+): (.*)$", log)
    if value is None or not math.isfinite(value):
        if said:
            reason = said[2]
        elif line := re.search(rf"(?m)^{re.escape(bench)} {re.escape(corner)}[^:]*: (.*)$", log):
            reason = line[1]
        else:
            reason = f"signoff exited {status.strip()} and printed no figure for the row; last line: {log.strip().splitlines()[-1:] or ['none']}"
        return "FAILED", reason, minutes

    word = said[1].split()[0] if said else "unjudged"
    notes = []
    if any(FALLBACK in (_read(path) or "") for path in (stem / "spec" / bench).glob("*/run.log")):
        notes.append("operating point by ngspice's transient fallback")
    return f"{value:.4g} {unit} ({word})", "; ".join(notes), minutes


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", type=Path, required=True)
    parser.add_argument("--benches", nargs="+", required=True, metavar="BENCH:ROW")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    pairs = [entry.split(":", 1) for entry in arguments.benches]
    if any(len(pair) != 2 or not all(pair) for pair in pairs):
        parser.error("--benches takes BENCH:ROW")

    cells, notes, times, failed = {}, [], {}, 0
    for bench, row in pairs:
        for corner in arguments.corners:
            text, reason, minutes = run(arguments.dir, bench, row, corner)
            failed += text == "FAILED"
            if reason:
                notes.append(f"{bench} at {corner}: {reason}")
                text += f" [{len(notes)}]"
            cells[bench, corner] = text
            times[bench, corner] = "none" if minutes is None else f"{minutes:.1f}"

    header = "| Bench (row) | " + " | ".join(arguments.corners) + " |"
    rule = "|---" * (len(arguments.corners) + 1) + "|"
    lines = ["# Corner crossings", "",
             f"Commit {_commit()}. Schematic netlists with the extracted pair array, one run a bench and crossing.", "",
             header, rule]
    lines += [f"| {bench} ({row}) | " + " | ".join(cells[bench, corner] for corner in arguments.corners) + " |" for bench, row in pairs]
    lines += ["", "Notes:", ""] + [f"{number}. {note}" for number, note in enumerate(notes, 1)] if notes else []
    lines += ["", "Run times in minutes:", "", header, rule]
    lines += [f"| {bench} ({row}) | " + " | ".join(times[bench, corner] for corner in arguments.corners) + " |" for bench, row in pairs]

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failed:
        print(f"{failed} of {len(cells)} crossing runs gave no figure", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
