"""Datasheet plots from one signoff run of signoff/parvis.toml.

python3 doc/datasheet_plots.py build/signoff/parvis COMMIT doc/
"""

import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.snm import read_curve  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
STRIKE = re.compile(r"^istrike\s+\S+\s+\S+\s+pwl\(([^)]*)\)", re.M)
PULSE_WIDTH = 50e-12


class PlotError(RuntimeError):
    pass


def values(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no values of the run")
    table = defaultdict(list)
    for row in csv.DictReader(path.open()):
        table[row["row"]].append((row["where"], float(row["value"])))
    return table


def readable(where):
    """'sf temp=-40 sample 18' as 'sf, -40 C, sample 18'."""
    return ", ".join(word.replace("temp=", "") + " C" if word.startswith("temp=") else word
                     for word in where.replace("sample ", "sample_").split()).replace("sample_", "sample ")


def folder_of(where):
    """Run folder name of a where such as 'sf temp=-40 sample 18'."""
    words = where.split()
    name = words[0]
    for word in words[1:]:
        if word.startswith("temp="):
            name += "_temp_" + word.split("=")[1]
    if "sample" in words:
        name += "_sample_" + words[words.index("sample") + 1]
    return name


def stamp(run, commit):
    return {"Software": "doc/datasheet_plots.py", "Description": f"generated from the signoff run of commit {commit} in {run}"}


def save(figure, out, name, run, commit):
    figure.tight_layout()
    figure.savefig(Path(out) / name, dpi=90, metadata=stamp(run, commit))
    plt.close(figure)


def butterfly(run, table, commit, out):
    rows = {"hold": "hold_snm", "read": "read_snm", "hs": "halfselect_snm"}
    titles = {"hold": "Hold", "read": "Read", "hs": "Half-selected"}
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.5))
    for axis, (condition, row) in zip(axes, rows.items()):
        where, margin = min(table[row], key=lambda item: item[1])
        folder = Path(run) / "spec" / "snm" / folder_of(where)
        q_forced, qb_read = read_curve(folder / f"snm_{condition}_q.txt")
        qb_forced, q_read = read_curve(folder / f"snm_{condition}_qb.txt")
        axis.plot(q_forced, qb_read, color="tab:blue")
        axis.plot(q_read, qb_forced, color="tab:red")
        axis.set_title(f"{titles[condition]}: {margin:.0f} mV\n{readable(where)}", fontsize=8)
        axis.set_xlabel("q (V)", fontsize=8)
        axis.set_aspect("equal")
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("qb (V)", fontsize=8)
    figure.suptitle(f"Butterfly curves of the worst sample, schematic (run of {commit})", fontsize=9)
    save(figure, out, "datasheet_butterfly.png", run, commit)


def strikes(folder, cell):
    """Injected charge (fC) and the struck node's final level (V) of each trial of the qcrit search."""
    points = []
    for deck in sorted(Path(folder).glob(f"qcrit_{cell}_*.sp")):
        found = STRIKE.search(deck.read_text())
        log = deck.with_suffix(".log")
        level = re.search(r"^q_end\s*=\s*(\S+)", log.read_text(), re.M) if log.is_file() else None
        if not found or not level:
            raise PlotError(f"{deck}: no strike source or no q_end")
        amplitude = max(float(word) for word in found[1].split()[1::2])
        points.append((amplitude * PULSE_WIDTH * 1e15, float(level[1])))
    if not points:
        raise PlotError(f"{folder}: no qcrit trials of {cell}")
    return sorted(points)


def qcrit(run, commit, out):
    folder = Path(run) / "spec" / "qcrit" / "ss"
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for cell, colour in (("bitcell8t", "tab:blue"), ("bitcell6t", "tab:orange")):
        charge, level = zip(*strikes(folder, cell))
        axis.plot(charge, level, "o-", color=colour, label=cell, markersize=3)
    axis.set_xlabel("charge of the 50 ps pulse (fC)", fontsize=8)
    axis.set_ylabel("struck node at 2 ns (V)", fontsize=8)
    axis.set_title(f"Critical charge search at ss, 1.62 V, 125 C, schematic (run of {commit})", fontsize=8)
    axis.legend(fontsize=7)
    axis.tick_params(labelsize=7)
    save(figure, out, "datasheet_qcrit.png", run, commit)


def offsets(run, table, commit, out):
    raw = {where: value for where, value in table["offset_raw"]}
    trimmed = {where: value for where, value in table["offset_trimmed"]}
    if not raw or set(raw) != set(trimmed):
        raise PlotError("offset_raw and offset_trimmed do not cover the same samples")
    figure, axis = plt.subplots(figsize=(5.5, 3.8))
    for index, corner in enumerate(CORNERS):
        wheres = [where for where in raw if where.split()[0] == corner]
        axis.scatter([raw[where] for where in wheres], [trimmed[where] for where in wheres], s=10, label=corner)
    axis.axhline(5, color="black", linewidth=0.8, linestyle="--")
    axis.set_xlabel("offset before trim, dl - dlb at sae (mV)", fontsize=8)
    axis.set_ylabel("largest offset after trim (mV)", fontsize=8)
    axis.set_title(f"Sense offset, 16 samples a corner, extracted colcore (run of {commit})", fontsize=8)
    axis.set_ylim(0, 1.2 * max(max(trimmed.values()), 5))
    axis.legend(fontsize=7, ncol=5, loc="upper center", bbox_to_anchor=(0.5, -0.16))
    axis.tick_params(labelsize=7)
    save(figure, out, "datasheet_offset.png", run, commit)


def access(run, commit, out):
    folder = Path(run) / "spec" / "rw"
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for temp, marker in (("-40", "v"), ("125", "^")):
        times = []
        for corner in CORNERS:
            log = folder / f"{corner}_temp_{temp}" / "run.log"
            found = re.findall(r"^access_ns\s*=\s*(\S+)", log.read_text(), re.M) if log.is_file() else []
            if not found:
                raise PlotError(f"{log}: no access_ns")
            times.append(float(found[-1]))
        axis.plot(CORNERS, times, marker, linestyle="-", label=f"{temp} C")
    axis.axhline(6, color="black", linewidth=0.8, linestyle="--")
    axis.set_ylim(0, 6.5)
    axis.set_ylabel("clock to dout (ns)", fontsize=8)
    axis.set_title(f"Read access time, extracted colcore (run of {commit})", fontsize=8)
    axis.legend(fontsize=7)
    axis.tick_params(labelsize=7)
    save(figure, out, "datasheet_access.png", run, commit)


def main(run, commit, out):
    table = values(run)
    butterfly(run, table, commit, out)
    qcrit(run, commit, out)
    offsets(run, table, commit, out)
    access(run, commit, out)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    try:
        sys.exit(main(*sys.argv[1:]))
    except PlotError as failure:
        sys.exit(f"datasheet plots: {failure}")
