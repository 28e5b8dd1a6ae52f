"""Run times of one signoff run, read from its run folders, as the table of doc/runtime.md.

python3 -m measure.runtime build/signoff/parvis > doc/runtime.md
"""

import subprocess
import sys
from pathlib import Path

# CPU minutes a run, from the verification plan
BUDGET = {"march": 22, "rw": 2, "power": 2, "standby": 1, "snm": 5 / 60, "qcrit": 2, "trim": 40 / 60}


class TimingError(Exception):
    pass


def run_seconds(folder):
    """Wall time of one run: from the first command file it was started with to the last file it wrote."""
    starts = [birth(path) for path in folder.glob("*.cmd")]
    if not starts:
        raise TimingError(f"{folder}: no command file, so the run's start is unknown")
    ends = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    return max(ends) - min(starts)


def birth(path):
    """Creation time by statx, which Python does not expose on Linux."""
    word = subprocess.run(["stat", "-c", "%.9W", str(path)], capture_output=True, text=True, check=True).stdout.strip()
    try:
        seconds = float(word)
    except ValueError:
        raise TimingError(f"{path}: stat gave {word!r} as its creation time") from None
    if seconds <= 0:
        raise TimingError(f"{path}: the file system gives no creation time")
    return seconds


def benches(root):
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise TimingError(f"{spec}: no run folders")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if runs:
            table[bench.name] = runs
    if not table:
        raise TimingError(f"{spec}: no bench ran")
    return table


def markdown(table):
    lines = ["| Bench | Runs | Total (min) | Longest run (min) | Plan's budget a run (min) |", "|---|---|---|---|---|"]
    for name, runs in table.items():
        budget = f"{BUDGET[name]:.2f}" if name in BUDGET else "none"
        lines.append(f"| {name} | {len(runs)} | {sum(runs) / 60:.1f} | {max(runs) / 60:.2f} | {budget} |")
    total = sum(sum(runs) for runs in table.values())
    lines.append(f"| all | {sum(len(runs) for runs in table.values())} | {total / 60:.1f} | | |")
    return "\n".join(lines)


def main(root="build/signoff/parvis"):
    print(markdown(benches(root)))


if __name__ == "__main__":
    main(*sys.argv[1:])
