import math
import subprocess
from pathlib import Path

import pytest

from measure.model import (CYCLES, MODEL, ROOT, ModelError, fit_sense, hierarchy, iterations, line_slope,
                           macro_deck, model_access, nfet_sigma_mv, parameters_from, percent, preset_ic, read_pass,
                           icarus_bench, run_model, same_split, seen_capacitance, sense_deck, SENSE_MEASURES,
                           trim_step)
from measure.ngspice import SimulationError, measured

CASES = Path(__file__).parent / "cases" / "model"


def equations(tmp_path):
    binary = tmp_path / "equations.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(CASES / "equations.sv"), str(MODEL)], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    printed = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed.setdefault(name.strip(), []).append(value.strip())
    return printed


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    return equations(tmp_path_factory.mktemp("equations"))


# The model's equations, in Icarus

def test_split_is_current_times_window_over_capacitance(printed):
    # 30 uA x 0.35 ns / 45 fF
    assert float(printed["split_mv"][0]) == pytest.approx(233.333, abs=1e-3)


def test_read_gives_the_stored_word(printed):
    assert printed["read_dout"] == ["1010"]


def test_access_adds_decode_window_sense_and_latch(printed):
    sense = 0.5 + 0.1 * math.log(100 / 233.3333)
    assert float(printed["group0_ns"][0]) == pytest.approx(0.4 + 1.2 + 0.35 + sense + 0.4, abs=1e-4)
    assert float(printed["group1_ns"][0]) == pytest.approx(0.4 + 1.2 + 0.35 + sense + 0.3, abs=1e-4)
    assert float(printed["read_access_ns"][0]) == pytest.approx(float(printed["group0_ns"][0]), abs=1e-4)


def test_code_plus_eight_lowers_the_residual_by_eight_steps(printed):
    # 10 mV raw, 2 mV a step
    assert float(printed["residual_plus8_mv"][0]) == pytest.approx(-6.0)
    assert float(printed["residual_minus8_mv"][0]) == pytest.approx(26.0)


def test_half_unit_takes_half_an_lsb_off_the_correction(printed):
    assert [float(value) for value in (printed["test_residual_plus5_mv"] + printed["test_residual_plus6_mv"])] == [1.0, -1.0]
    # a positive residual means inp must be higher to win, so inn wins on equal lines and dout is 0
    assert printed["test_dout0"] == ["0", "1"]


def test_offset_beyond_the_split_reads_the_wrong_bit(printed):
    assert printed["wrong_dout"] == ["1000"]


# The bench's own measurements

def test_access_from_the_model_output():
    # worst moved bit: dout0 rising 2.95 ns after the edge of the second read
    assert model_access((CASES / "icarus_reads.txt").read_text()) == pytest.approx(2.95)


@pytest.mark.parametrize("case", ["icarus_wrong_bit.txt", "icarus_no_edge.txt", "icarus_garbled.txt"])
def test_a_bad_model_output_raises(case):
    with pytest.raises(ModelError):
        model_access((CASES / case).read_text())


def test_an_empty_model_output_raises():
    with pytest.raises(ModelError):
        model_access("")


def test_access_from_the_printed_transistor_figure():
    text = (CASES / "macro_printed.log").read_text()
    assert measured(text, "access_ns") == pytest.approx(3.1672)
    assert iterations(text) == 3888
    with pytest.raises(SimulationError):
        measured((CASES / "macro_cut.log").read_text(), "access_ns")
    with pytest.raises(SimulationError):
        iterations("bit_errors = 0")


def test_percent_difference_either_way():
    assert percent(3.3, 3.0) == pytest.approx(10.0)
    assert percent(2.7, 3.0) == pytest.approx(10.0)
    with pytest.raises(ModelError):
        percent(3.0, 0.0)


def test_sense_fit_recovers_delay_and_time_constant():
    points = [(value, 0.8 + 0.06 * math.log(100 / abs(value))) for value in (120.0, -125.0, 30.0, -36.0)]
    delay, tau = fit_sense(points)
    assert delay == pytest.approx(0.8, abs=1e-9)
    assert tau == pytest.approx(0.06, abs=1e-9)
    # the same points in the other order
    assert fit_sense(points[::-1]) == pytest.approx((delay, tau))
    with pytest.raises(ModelError):
        fit_sense([(50.0, 0.9), (-50.0, 0.9)])


def test_trim_step_and_polarity_from_plus_and_minus_eight():
    assert trim_step(2.9, -30.7, 36.7) == pytest.approx((4.2125, 1))
    assert trim_step(2.9, 36.7, -30.7) == pytest.approx((4.2125, -1))
    with pytest.raises(ModelError):
        trim_step(40.0, -30.7, 36.7)


def test_line_slope_and_lag():
    # a split of 2 mV/ps that starts 0.05 ns after RD, read at 0.125 and 0.25 ns
    slope, lag = line_slope(0.25, 150.0, 400.0)
    assert slope == pytest.approx(2000.0)
    assert lag == pytest.approx(0.05)
    with pytest.raises(ModelError):
        line_slope(0.25, 400.0, 150.0)
    assert seen_capacitance(139.0, 1000.0) == pytest.approx(139.0)
    with pytest.raises(ModelError):
        seen_capacitance(139.0, 0.0)


def test_model_split_must_be_the_data_line_split():
    assert same_split(205.1, 205.0) == 205.1
    assert same_split(204.9, 205.0) == 204.9
    # 2% high or low, or twice the split, is another figure
    for model in (209.1, 200.9, 410.0, -205.0):
        with pytest.raises(ModelError):
            same_split(model, 205.0)
    for lines in (0.0, -205.0, float("nan")):
        with pytest.raises(ModelError):
            same_split(205.0, lines)


def test_sense_splits_are_read_on_the_data_lines_at_sae():
    measures = SENSE_MEASURES.format(half="0.9", window="0.27e-9", window_half="0.135e-9")
    for sign in ("rise", "fall"):
        assert f"splitp_{sign} find v(xcore_{sign}.dl) at=tsae_{sign}" in measures
        assert f"splitn_{sign} find v(xcore_{sign}.dlb) at=tsae_{sign}" in measures
        assert f"tsae_{sign} when v(sae_{sign})=0.9 rise=1" in measures
    assert "v(bl0_" not in measures and "v(blb0_rise)" not in measures
    saved = " ".join(line for line in sense_deck("* header\n", 1.8).splitlines() if line.startswith((".save", "+ v(")))
    for node in ("xcore_rise.dl", "xcore_rise.dlb", "xcore_fall.dl", "xcore_fall.dlb", "xcore_read.dl", "xcore_read.dlb"):
        assert f"v({node})" in saved


def test_read_pass_and_its_sigma():
    assert read_pass((CASES / "bitcell8t.spice").read_text()) == (0.42, 0.25)
    with pytest.raises(ModelError):
        read_pass(".subckt other a b\n.ends\n")
    # the kit figures: 3.47 mV for a 5/0.3 nfet, 11.2 mV for a 2/0.15, about 31 mV for the read pass
    assert nfet_sigma_mv(5, 0.3) == pytest.approx(3.47, abs=0.01)
    assert nfet_sigma_mv(2, 0.15) == pytest.approx(11.2, abs=0.05)
    assert nfet_sigma_mv(0.42, 0.25) == pytest.approx(30.7, abs=0.1)


def test_macro_hierarchy_leaves_colcore_to_the_netlist():
    text = hierarchy(ROOT / "spice" / "parvis.sp")
    assert ".include" not in text.lower()
    assert ".subckt colcore " not in text
    assert ".subckt colgroup " in text and ".subckt ctrl " in text and ".subckt row16 " in text


def test_macro_deck_times_the_first_read_and_presets_the_second_word():
    deck = macro_deck("* header\n")
    assert "meas tran a2b1 trig v(clk)" in deck and "meas tran a2b0 " not in deck
    assert ".ic v(xdut.xarray.xrow10.xc2.q)={1*vdd}" in deck
    assert ".ic v(xdut.xarray.xrow10.xc6.q)={0*vdd}" in deck
    assert sum(line.startswith(".ic v(xdut.xarray") for line in preset_ic()) == 256


def test_model_in_icarus_against_its_own_equation(tmp_path):
    blocks = {"t_clock_ns": 0.3, "t_decode_ns": 1.4, "t_window_ns": 0.3, "t_lag_ns": 0.05, "i_cell_ua": 90.0,
              "c_line_ff": 100.0, "t_sense_ns": 0.9, "tau_sense_ns": 0.06, "t_latch_rise_ns": 0.4,
              "t_latch_fall_ns": 0.45, "step_mv": 4.0, "trim_polarity": 1, "offset_raw_mv": 3.0}
    text = run_model(parameters_from(blocks), 45.0, tmp_path)
    split = 90.0 * 0.25 / 100.0 * 1e3
    # the slowest moved bit: a 0, whose input is -split - 3 mV, through the falling latch
    slowest = 0.3 + 1.4 + 0.3 + 0.9 + 0.06 * math.log(100 / (split + 3.0)) + 0.45
    assert model_access(text) == pytest.approx(slowest, abs=2e-3)
    assert measured(text, "model_split_mv") == pytest.approx(split, abs=1e-3)
    assert measured(text, "split_budget_mv") == pytest.approx(split / 2, abs=1e-3)
    assert "nominal.memory[42] = 4'd9" in icarus_bench(parameters_from(blocks), 45.0)
    assert len(CYCLES) == 5


def test_offsets_are_line_splits_with_their_ratio(tmp_path):
    # an ideal comparator that decides 3.1234 mV up on the lines, which carry half of the source split
    from measure import trim
    from measure.model import offsets
    from measure.ngspice import Session
    deck = (Path(__file__).parent / "cases" / "trim" / "lines_divider.sp").read_text()
    with Session(deck, "lines_divider", tmp_path) as session:
        raw, plus, minus, ratio, trials, _ = offsets(session, 1.8, 27.0)
    assert ratio == pytest.approx(0.5, abs=0.01)
    for value in (raw, plus, minus):
        assert value == pytest.approx(3.1234, abs=0.51 * 0.3)
    assert raw == pytest.approx(3.1234, abs=0.51 * trim.RESOLUTION * 1e3)
    assert trials > 3
