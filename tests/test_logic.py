import shutil
from pathlib import Path

import pytest

from measure.logic import ROOT, LogicError, counts, run_folder, simulate, total

CASES = Path(__file__).parent / "cases" / "logic"
BENCH = ("failures", "checks")
RESET = ("unknown_outputs", "failures", "checks")


def text(name):
    return (CASES / name).read_text()


def test_passing_bench():
    assert counts(text("bench_pass.log"), BENCH) == {"failures": 0, "checks": 1463}


def test_failing_bench_counts_its_failures():
    assert counts(text("bench_fail.log"), BENCH) == {"failures": 3, "checks": 1463}


def test_reset_test_with_unknown_outputs():
    assert counts(text("reset_unknown.log"), RESET) == {"unknown_outputs": 6, "failures": 1, "checks": 13}


def test_totals_add_both_benches_and_keep_the_reset_unknowns():
    results = {"trim_ctrl_tb": counts(text("bench_fail.log"), BENCH),
               "trim_ctrl_reset_tb": counts(text("reset_unknown.log"), RESET)}
    assert total(results) == {"failures": 4, "checks": 1476, "unknown_outputs": 6}
    results["trim_ctrl_reset_tb"] = counts(text("reset_pass.log"), RESET)
    assert total(results) == {"failures": 3, "checks": 1476, "unknown_outputs": 0}


@pytest.mark.parametrize("case", ["bench_cut.log", "bench_garbled.log", "bench_twice.log"])
def test_missing_garbled_or_repeated_count_raises(case):
    with pytest.raises(LogicError):
        counts(text(case), BENCH)


def test_reset_figure_missing_from_the_main_bench_raises():
    with pytest.raises(LogicError):
        counts(text("bench_pass.log"), RESET)


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


@needs_icarus
def test_compile_error_raises(tmp_path):
    with pytest.raises(LogicError, match="did not compile"):
        simulate("broken", [CASES / "broken.sv"], tmp_path)


@needs_icarus
def test_bench_that_stops_with_fatal_raises(tmp_path):
    with pytest.raises(LogicError, match="exited"):
        simulate("fatal", [CASES / "fatal.sv"], tmp_path)


def test_missing_source_raises(tmp_path):
    with pytest.raises(LogicError, match="missing source"):
        simulate("absent", [CASES / "absent.sv"], tmp_path)


def test_run_folder_must_come_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(LogicError, match="SIGNOFF_DIR"):
        run_folder()


def test_run_folder_among_the_sources_raises(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(ROOT / "rtl"))
    with pytest.raises(LogicError, match="among the repository's sources"):
        run_folder()


def test_run_folder_under_build(monkeypatch):
    folder = ROOT / "build" / "test_logic_run_folder"
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    try:
        assert run_folder() == folder.resolve()
    finally:
        if folder.is_dir():
            folder.rmdir()


def test_run_folder_outside_the_repository(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert run_folder() == (tmp_path / "run").resolve()
