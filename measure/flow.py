"""Trim controller through the stock OpenROAD flow on sky130hd, with its routing and timing figures."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from measure import logic


ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "trim_ctrl" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "trim_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
CORES = 2
TIMEOUT = 3600

# what each printed figure is read from, in the flow's own metrics
ROUTE_KEY = "detailedroute__route__drc_errors"
SETUP_KEY = "finish__timing__setup__ws"
HOLD_KEY = "finish__timing__hold__ws"
CELLS_KEY = "finish__design__instance__count__stdcell"
AREA_KEY = "finish__design__instance__area__stdcell"
FLOPS_KEY = "finish__design__instance__count__class:sequential_cell"

# The per-corner slack comes from a session of our own on the final database, with the Liberty files that the
# flow's final report read. Its worst must agree with the flow's own figure.
AGREEMENT_NS = 0.002
CORNER_SCRIPT = """{liberty}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
foreach corner {{{corners}}} {{
  foreach kind {{max min}} {{
    puts "corner $corner $kind"
    report_checks -path_delay $kind -corner $corner -format end -digits 4
  }}
}}
puts "corners done"
"""

SLACK = re.compile(r"(?:^|\s)(-?\d+\.\d+)\s+\((MET|VIOLATED)\)\s*$")
SECTION = re.compile(r"^corner (\w+) (max|min)$")


class FlowError(RuntimeError):
    pass


def metrics(text, keys, source="metrics"):
    """The numbers under keys in one of the flow's JSON metrics files. A missing key or a non-number raises."""
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source} is not JSON: {error}") from None
    found = {}
    for key in keys:
        if key not in table:
            raise FlowError(f"{source} has no {key}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"{source}: {key} is {value!r}, not a number")
        found[key] = float(value)
    return found


def liberty(text, corners=CORNERS):
    """The read_liberty lines of the flow's final report log, one file or more for every corner."""
    lines = re.findall(r"(?m)^read_liberty -corner (\w+) (\S+)$", text)
    for corner in corners:
        if not any(name == corner for name, _ in lines):
            raise FlowError(f"the flow's log read no Liberty file for corner {corner}")
    return lines


def corner_slacks(text, corners=CORNERS):
    """Worst slack in ns for each (corner, 'max' or 'min'), from the per-corner session's output."""
    if "corners done" not in text:
        raise FlowError("the per-corner session stopped before its end")
    found = {}
    section = None
    for line in text.splitlines():
        if matched := SECTION.match(line.strip()):
            section = (matched[1], matched[2])
            found.setdefault(section, [])
        elif "(MET)" in line or "(VIOLATED)" in line:
            matched = SLACK.search(line)
            if not matched or section is None:
                raise FlowError(f"unparsed slack line: {line.strip()!r}")
            found[section].append(float(matched[1]))
    slacks = {}
    for corner in corners:
        for kind in ("max", "min"):
            if not found.get((corner, kind)):
                raise FlowError(f"no {kind} path was reported at corner {corner}")
            slacks[(corner, kind)] = min(found[(corner, kind)])
    return slacks


def worst(slacks, kind):
    """The smallest slack of one kind over every corner."""
    values = [value for (_, which), value in slacks.items() if which == kind]
    if not values:
        raise FlowError(f"no {kind} slack")
    return min(values)


def check_agreement(slacks, setup, hold):
    for kind, flow_figure in (("max", setup), ("min", hold)):
        own = worst(slacks, kind)
        if abs(own - flow_figure) > AGREEMENT_NS:
            raise FlowError(f"{kind} slack: the flow reports {flow_figure:.4f} ns, the corners give {own:.4f} ns")


def run(command, log, folder, env=None):
    done = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=TIMEOUT)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited {done.returncode}, see {log}")
    return done.stdout + done.stderr


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def run_folder():
    """The logic bench's rule: under build/ or outside the repository, never among its sources."""
    try:
        return logic.run_folder()
    except logic.LogicError as error:
        raise FlowError(str(error)) from None


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    # every file of the flow goes under this run's own folder
    folder = run_folder()
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
         f"FLOW_VARIANT={VARIANT}"], folder / "flow.log", folder)

    tail = Path(PLATFORM, DESIGN, VARIANT)
    logs, results = work / "logs" / tail, work / "results" / tail
    final = metrics(read(logs / "6_report.json"), [SETUP_KEY, HOLD_KEY, CELLS_KEY, AREA_KEY, FLOPS_KEY], "6_report.json")
    route = metrics(read(logs / "5_2_route.json"), [ROUTE_KEY], "5_2_route.json")

    files = liberty(read(logs / "6_report.log"))
    script = CORNER_SCRIPT.format(liberty="define_corners " + " ".join(CORNERS) + "\n"
                                  + "\n".join(f"read_liberty -corner {corner} {path}" for corner, path in files),
                                  results=results, corners=" ".join(CORNERS))
    (folder / "corners.tcl").write_text(script)
    slacks = corner_slacks(run(["openroad", "-no_init", "-no_splash", "-exit", "corners.tcl"],
                               folder / "corners.log", folder))
    check_agreement(slacks, final[SETUP_KEY], final[HOLD_KEY])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {route[ROUTE_KEY]:.0f}")
    print(f"setup_slack_ns = {final[SETUP_KEY]:.4f}")
    print(f"hold_slack_ns = {final[HOLD_KEY]:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[(corner, 'max')]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[(corner, 'min')]:.4f}")
    print(f"cells = {final[CELLS_KEY]:.0f}")
    print(f"flops = {final[FLOPS_KEY]:.0f}")
    print(f"cell_area_um2 = {final[AREA_KEY]:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"flow failed: {failure}", file=sys.stderr)
        sys.exit(1)
