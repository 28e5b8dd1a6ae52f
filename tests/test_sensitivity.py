import math
from pathlib import Path

import pytest

from measure.sensitivity import (EXTRACTED, GROUPS, REFERENCE, cells, connected, flat, wired, STEP_POINTS, SensitivityError, corners, devices, drift_sigma,
                                 drift_table, factors, factors_at, largest, members, model_header, point, points,
                                 redirected, shifted, side_sigma, step_figures, table, vt_sigma)

CASES = Path(__file__).parent / "cases" / "sensitivity"
AMP = (CASES / "amp.spice").read_text()
PRECHARGE = (CASES / "precharge.spice").read_text()
CORE = (CASES / "core.spice").read_text()
COLD, HOT = (1.62, -40.0), (1.62, 125.0)


def test_vt_sigma_matches_the_kit_figures():
    assert vt_sigma("nfet", 5, 0.3) == pytest.approx(3.47, abs=0.01)
    assert vt_sigma("nfet", 2, 0.15) == pytest.approx(11.2, abs=0.05)
    assert vt_sigma("nfet", 0.42, 0.25) == pytest.approx(30.7, abs=0.3)
    assert vt_sigma("pfet", 1.5, 0.15) == pytest.approx(5.856 / math.sqrt(0.225))
    with pytest.raises(SensitivityError):
        vt_sigma("nfet_03v3", 1, 1)


def test_devices_read_across_continuation_lines():
    pair = devices(AMP, GROUPS["input pair"])
    assert [(name, kind, width, length) for name, kind, width, length in pair] == [
        ("XMINP0", "nfet", 5.0, 0.3), ("XMINP1", "nfet", 5.0, 0.3)]
    assert devices(AMP, GROUPS["latch PMOS"]) == [("XMPLATP", "pfet", 1.5, 0.15)]


def test_devices_without_a_match_or_a_size_fail():
    with pytest.raises(SensitivityError):
        devices(AMP, GROUPS["reset of dp"])
    with pytest.raises(SensitivityError):
        devices(AMP.replace("W=2 ", ""), GROUPS["latch NMOS"])


def test_side_sigma_of_equal_devices_halves_with_four():
    one = [("X1", "nfet", 4.0, 0.4)]
    assert side_sigma(one * 4) == pytest.approx(vt_sigma("nfet", 4.0, 0.4) / 2)
    assert side_sigma(one) == pytest.approx(vt_sigma("nfet", 4.0, 0.4))


def test_shift_moves_only_the_inp_side_gates():
    text = shifted(AMP, GROUPS["input pair"], 0.01)
    assert "XMINP0 dp inp_shifted tail vss" in text and "XMINP1 dp inp_shifted tail vss" in text
    assert "XMINN0 dn inn tail vss" in text
    assert text.count("vshift_inp inp_shifted inp 0.01") == 1
    assert text.index("vshift_inp") < text.index(".ends")
    latch = shifted(AMP, GROUPS["latch NMOS"])
    assert "XMLATP outn outp_shifted dp vss" in latch and "XMPLATP outn outp vdd vdd" in latch


def test_shift_without_a_match_or_an_end_fails():
    with pytest.raises(SensitivityError):
        shifted(AMP, r"XMTAIL\d*")
    with pytest.raises(SensitivityError):
        shifted(AMP.replace(".ends", ""), GROUPS["input pair"])


def test_factors_from_known_offsets():
    found = factors({"none": 1.0e-3, "input pair": -11.2e-3, "latch NMOS": -8.8e-3}, 10e-3)
    assert found == pytest.approx({"input pair": 1.22, "latch NMOS": 0.98})
    # a group that weakens the inp side gives a negative factor
    assert factors({"none": 0.0, "latch PMOS": 0.5e-3}, 10e-3)["latch PMOS"] == pytest.approx(-0.05)


def test_table_sums_the_shares_in_quadrature():
    rows = table(AMP, {"input pair": 1.0, "latch NMOS": 0.5}).splitlines()
    pair = math.sqrt(2) * vt_sigma("nfet", 5, 0.3) / math.sqrt(2)
    latch = 0.5 * math.sqrt(2) * vt_sigma("nfet", 2, 0.15)
    assert f"{pair:.2f} |" in rows[2] and f"{latch:.2f} |" in rows[3]
    assert rows[-1].endswith(f"{math.hypot(pair, latch):.2f} |")


def test_corners_come_from_the_limits():
    known = corners()
    assert (known["tt"]["vdd"], known["tt"]["temp"]) == (1.8, 27)
    assert (known["sf"]["vdd"], known["sf"]["temp"]) == (1.62, -40)


def test_header_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SensitivityError):
        model_header(corners()["tt"])


def test_step_figures_from_known_offsets():
    lsb = 1.3e-3
    offsets = {}
    for vdd, temp, code, tm in STEP_POINTS:
        scale = 1.1 if temp > 100 else 1.0
        offsets[(vdd, temp, code, tm)] = -code * lsb * scale + (0.5 * lsb if tm else 0.0)
    steps, half = step_figures(offsets)
    assert steps[(1.8, 27.0)] == pytest.approx(1.3)
    assert steps[(1.8, 125.0)] == pytest.approx(1.43)
    assert half == pytest.approx(0.5)


def test_step_figures_need_every_point():
    with pytest.raises(KeyError):
        step_figures({(1.8, 27.0, 8, False): 0.0})


def test_wiring_goes_inside_the_subcircuit():
    text = wired(AMP, {"dp": 19.4, "tail": 2})
    assert "cwire_dp dp vss 19.4f" in text and "cwire_tail tail vss 2f" in text
    assert text.index("cwire_dp") < text.index(".ends")
    with pytest.raises(SensitivityError):
        wired(AMP.replace(".ends", ""))


def test_drift_sigma_of_a_factor_that_halves():
    assert drift_sigma(2.0, 1.0, 0.5) == pytest.approx(math.sqrt(2) * 2.0 * 0.5)
    assert drift_sigma(2.0, 0.5, 1.0) == pytest.approx(1.414, abs=1e-3)
    assert drift_sigma(2.0, -0.2, 0.2) == pytest.approx(math.sqrt(2) * 0.8)
    assert drift_sigma(3.0, 0.4, 0.4) == 0


def test_largest_drift_in_both_orders():
    assert largest({"mux PMOS": 1.9, "input pair": 0.4}) == "mux PMOS"
    assert largest({"input pair": 0.4, "mux PMOS": 1.9}) == "mux PMOS"
    with pytest.raises(SensitivityError):
        largest({})


def test_points_from_text():
    assert point("1.62,-40") == (1.62, -40.0)
    assert point(" 1.98 , 125") == (1.98, 125.0)
    for garbled in ["1.62", "1.62,-40,3", "1.62;-40", "1.62,cold", "", "18,27", "1.8,400"]:
        with pytest.raises(SensitivityError):
            point(garbled)


def test_points_put_the_reference_first():
    sf = corners()["sf"]
    assert points(sf) == [(1.62, -40.0)]
    assert points(sf, ends=True) == [REFERENCE, COLD, HOT]
    assert points(corners()["tt"], ends=True) == [REFERENCE, (1.8, -40.0), (1.8, 125.0)]
    assert points(sf, at=[COLD, REFERENCE], ends=True) == [REFERENCE, COLD, HOT]


def test_factors_at_each_point():
    offsets = {"none": {REFERENCE: 1.0e-3, COLD: 2.0e-3},
               "mux PMOS": {REFERENCE: -4.0e-3, COLD: -1.0e-3}}
    assert factors_at(offsets, 10e-3) == {"mux PMOS": {REFERENCE: pytest.approx(0.5), COLD: pytest.approx(0.3)}}
    with pytest.raises(SensitivityError):
        factors_at({"none": {REFERENCE: 0.0, COLD: 0.0}, "mux PMOS": {REFERENCE: 0.0}})
    with pytest.raises(KeyError):
        factors_at({"mux PMOS": {REFERENCE: 0.0}})


def test_drift_table_from_known_factors():
    found = {"precharge": {REFERENCE: 1.0, COLD: 0.5, HOT: 1.0},
             "mux PMOS": {REFERENCE: 0.2, COLD: 0.2, HOT: -0.1}}
    text = drift_table({"precharge": 2.0, "mux PMOS": 10.0}, found)
    rows = text.splitlines()
    assert rows[2] == "| precharge | 2.00 | +1.000 | +0.500 | +1.000 | 1.41 | 0.00 |"
    assert rows[3] == "| mux PMOS | 10.00 | +0.200 | +0.200 | -0.100 | 0.00 | 4.24 |"
    assert rows[4].endswith("| 1.41 | 4.24 |")
    assert "largest drift to 1.62 V, -40 C: precharge" in text
    assert "largest drift to 1.62 V, 125 C: mux PMOS" in text
    with pytest.raises(SensitivityError):
        drift_table({"precharge": 2.0}, {"precharge": {COLD: 1.0, HOT: 0.5}})
    with pytest.raises(KeyError):
        drift_table({}, found)


def test_a_shifted_leaf_goes_to_one_instance_only():
    copy, core = redirected(shifted(PRECHARGE, r"XMPBL"), "precharge", "xpre0", CORE)
    assert ".subckt precharge_shifted bl blb preb vdd" in copy
    assert "XMPBL bl preb_shifted vdd vdd" in copy and "XMPBLB blb preb vdd vdd" in copy
    assert "xpre0 bl0 blb0 preb vdd precharge_shifted" in core
    assert "xpre1 bl1 blb1 preb vdd precharge\n" in core


def test_a_shifted_leaf_without_its_instance_or_subcircuit_fails():
    with pytest.raises(SensitivityError):
        redirected(PRECHARGE, "precharge", "xpre7", CORE)
    with pytest.raises(SensitivityError):
        redirected(PRECHARGE, "colmux4", "xpre0", CORE)
    with pytest.raises(SensitivityError):
        redirected(PRECHARGE + PRECHARGE, "precharge", "xpre0", CORE)


def test_members_of_an_unknown_group_fail():
    assert members("input pair", AMP)[0][0] == "XMINP0"
    with pytest.raises(SensitivityError):
        members("bitline wire", AMP)


EXTRACTED_CORE = (CASES / "extracted.spice").read_text()


def test_extracted_groups_by_their_nets():
    assert connected(EXTRACTED_CORE, *EXTRACTED["mux PMOS"]) == "X184"
    assert connected(EXTRACTED_CORE, *EXTRACTED["mux NMOS"]) == "X5"
    assert connected(EXTRACTED_CORE, *EXTRACTED["input pair"]) == "X23|X52"
    pair = members("input pair", EXTRACTED_CORE)
    assert [(name, width, length) for name, _, width, length in pair] == [("X23", 2.0, 0.4), ("X52", 2.0, 0.4)]
    with pytest.raises(SensitivityError):
        connected(EXTRACTED_CORE, *EXTRACTED["latch NMOS"])
    with pytest.raises(SensitivityError):
        members("precharge", EXTRACTED_CORE)


def test_extracted_core_takes_the_shift_in_place():
    assert flat(EXTRACTED_CORE) and not flat(AMP)
    text = cells(EXTRACTED_CORE, ("colcore", connected(EXTRACTED_CORE, *EXTRACTED["mux PMOS"]), None), 0.01)
    assert "X184 dl selb0_shifted bl0 vdd" in text and "X92 dlb selb0 blb0 vdd" in text
    assert "X185 bl1 selb0 dl vdd" in text
    assert text.count("vshift_selb0 selb0_shifted selb0 0.01") == 1
    assert ".subckt sense_amp" not in text.lower()
