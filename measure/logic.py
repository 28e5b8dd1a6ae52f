"""Trim controller logic bench and reset test in Icarus, with their figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "trim_ctrl.sv"
MODEL = ROOT / "model" / "parvis.sv"
BENCHES = ROOT / "benches" / "logic"
TIMEOUT = 300

# bench name, its sources and the figures that it must print
RUNS = [
    ("trim_ctrl_tb", [BENCHES / "trim_ctrl_tb.sv", RTL, MODEL], ("failures", "checks")),
    ("trim_ctrl_reset_tb", [BENCHES / "trim_ctrl_reset_tb.sv", RTL], ("unknown_outputs", "failures", "checks")),
]


class LogicError(RuntimeError):
    pass


def counts(text, names):
    """The count printed as 'name = N' for each name. A name missing, printed twice or not a whole number raises."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^\s*{name}\b.*$", text)
        if len(lines) != 1:
            raise LogicError(f"expected one line '{name} = N', found {len(lines)}")
        matched = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
        if not matched:
            raise LogicError(f"garbled figure: {lines[0].strip()!r}")
        found[name] = int(matched[1])
    return found


def simulate(name, sources, folder):
    """Compile and run one bench, returning what it printed. A compile error or a non-zero exit raises."""
    image = folder / f"{name}.vvp"
    for source in sources:
        if not source.is_file():
            raise LogicError(f"missing source {source}")
    command = ["iverilog", "-g2012", "-o", str(image), *map(str, sources)]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"{name} did not compile: {(compiled.stdout + compiled.stderr).strip()}")

    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    text = ran.stdout + ran.stderr
    (folder / f"{name}.log").write_text(text)
    if ran.returncode != 0:
        raise LogicError(f"{name} exited {ran.returncode}")
    return text


def total(results):
    """failures and checks summed over both benches, and the reset test's unknown outputs."""
    return {"failures": sum(result["failures"] for result in results.values()),
            "checks": sum(result["checks"] for result in results.values()),
            "unknown_outputs": results["trim_ctrl_reset_tb"]["unknown_outputs"]}


def run_folder():
    """This run's own folder from signoff, under build/ or outside the repository, never among its sources."""
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise LogicError("SIGNOFF_DIR is not set; run this through signoff")
    folder = Path(name).resolve()
    build = ROOT / "build"
    if (folder == ROOT or ROOT in folder.parents) and build not in folder.parents:
        raise LogicError(f"the run folder {folder} lies among the repository's sources")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def main():
    folder = run_folder()
    results = {name: counts(simulate(name, sources, folder), names) for name, sources, names in RUNS}
    for name, value in total(results).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
