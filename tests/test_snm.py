import shutil
from pathlib import Path

import pytest

from measure import snm

CASES = Path(__file__).parent / "cases" / "snm"


def curves(name):
    return snm.read_curve(CASES / f"{name}_q.txt"), snm.read_curve(CASES / f"{name}_qb.txt")


def test_gain_four_inverters_give_the_hand_square():
    # Symmetric ramps of gain 4 about 0.9 V: the square spans the flat part, vdd/2 (1 - 1/gain) = 0.675 V
    assert snm.butterfly_snm(*curves("pwl")) == pytest.approx(0.675, abs=1e-3)


def test_step_inverters_report_the_smaller_lobe_in_both_orders():
    # Thresholds 0.6 and 0.7 V leave lobes of 0.6 and 0.7 V, once with the smaller first and once last
    assert snm.butterfly_snm(*curves("step_small_first")) == pytest.approx(0.6, abs=1e-3)
    assert snm.butterfly_snm(*curves("step_small_last")) == pytest.approx(0.6, abs=1e-3)


def test_swapped_curves_give_the_same_square():
    curve_q, curve_qb = curves("step_small_first")
    assert snm.butterfly_snm(curve_qb, curve_q) == pytest.approx(0.6, abs=1e-3)
    curve_q, curve_qb = curves("step_small_last")
    assert snm.butterfly_snm(curve_qb, curve_q) == pytest.approx(0.6, abs=1e-3)


def test_one_crossing_gives_zero():
    assert snm.butterfly_snm(*curves("monostable")) == 0.0


@pytest.mark.parametrize("name, words", [
    ("truncated", "columns"),
    ("short", "short of"),
    ("garbled", "not a number"),
    ("headless", "header"),
    ("absent", "no such"),
])
def test_bad_curve_files_fail_clearly(name, words):
    with pytest.raises(snm.CurveError, match=words):
        snm.read_curve(CASES / f"{name}_q.txt")


def test_post_prints_each_condition_in_millivolts(tmp_path, capsys):
    for condition in ("hold", "read", "hs"):
        for side in ("q", "qb"):
            shutil.copy(CASES / f"step_small_first_{side}.txt", tmp_path / f"snm_{condition}_{side}.txt")
    assert snm.main(tmp_path) == 0
    printed = capsys.readouterr().out
    for name in ("hold_snm_mv", "read_snm_mv", "hs_snm_mv"):
        assert f"{name} = 600.00" in printed


def test_post_fails_on_a_missing_curve(tmp_path, capsys):
    shutil.copy(CASES / "pwl_q.txt", tmp_path / "snm_hold_q.txt")
    assert snm.main(tmp_path) != 0
    assert "no such curve file" in capsys.readouterr().err
