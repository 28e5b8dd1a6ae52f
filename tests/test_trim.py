import csv
from pathlib import Path

import pytest

from measure.ngspice import SimulationError
from measure.trim import TrimError, bits, conditions, decision, largest, search, signed, threshold

CASES = Path(__file__).parent / "cases" / "trim"


def comparator(offset, lsb):
    """q of an amplifier with a known offset, lines equalized and tm high, as the sense_amp fingers act."""
    def polarity(sign, magnitude):
        half = -0.5 * lsb if sign else 0.5 * lsb
        return offset - signed(sign, magnitude) * lsb + half < 0
    return polarity


def read_codes():
    with open(CASES / "search_codes.csv") as table:
        return [(float(row["offset_mv"]), float(row["lsb_mv"]), int(row["code"])) for row in csv.DictReader(table)]


@pytest.mark.parametrize("offset, lsb, code", read_codes())
def test_search_rounds_to_the_nearest_code(offset, lsb, code):
    assert signed(*search(comparator(offset, lsb))) == code


def test_search_rounds_both_sides_of_a_boundary():
    # 3.45 and 3.55 LSB: a truncating search gives 3 for both
    below = signed(*search(comparator(6.9, 2.0)))
    above = signed(*search(comparator(7.1, 2.0)))
    assert (below, above) == (3, 4)


def test_search_beyond_range_ends_at_fifteen():
    assert search(comparator(55.0, 2.0)) == (0, 15)
    assert search(comparator(-55.0, 2.0)) == (1, 15)


def test_code_bits_round_trip():
    assert bits(-5) == (1, 5)
    assert bits(6) == (0, 6)
    assert all(signed(*bits(code)) == code for code in range(-15, 16))
    with pytest.raises(TrimError):
        bits(16)


@pytest.mark.parametrize("flip", [12.0e-3, -8.0e-3, 31.0e-3, -70.0e-3])
def test_threshold_to_one_percent(flip):
    found = threshold(lambda split: split > flip)
    assert abs(found - flip) <= 0.01 * abs(flip)


def test_threshold_near_zero_stops_at_the_floor():
    found = threshold(lambda split: split > 20e-6, floor=50e-6)
    assert abs(found - 20e-6) <= 50e-6


def test_threshold_with_swapped_sides_fails():
    with pytest.raises(TrimError):
        threshold(lambda split: split < 3e-3)


def test_threshold_without_a_flip_fails():
    with pytest.raises(TrimError):
        threshold(lambda split: True)


def test_largest_residual_in_both_orders():
    first = {(1.62, -40.0): -4.1e-3, (1.98, 125.0): 3.2e-3}
    second = {(1.98, 125.0): 3.2e-3, (1.62, -40.0): -4.1e-3}
    assert largest(first) == largest(second) == (1.62, -40.0)
    assert largest({(1.8, 27.0): 0.5e-3, (1.62, 125.0): -0.2e-3}) == (1.8, 27.0)


def test_conditions_hold_nominal_own_and_ends_once():
    points = conditions(1.62, 125.0)
    assert points[0] == (1.8, 27.0)
    assert len(points) == len(set(points)) == 5
    assert (1.62, -40.0) in points and (1.98, 125.0) in points


def test_decision_reads_either_winner():
    assert decision((CASES / "trial_inp_wins.log").read_text(), 1.8) is True
    assert decision((CASES / "trial_inn_wins.log").read_text(), 1.8) is False


@pytest.mark.parametrize("name", ["trial_garbled.log", "trial_cut.log", "trial_unresolved.log", "trial_latch_disagrees.log"])
def test_bad_trial_output_fails(name):
    with pytest.raises(SimulationError):
        decision((CASES / name).read_text(), 1.8)


def test_empty_output_fails():
    with pytest.raises(SimulationError):
        decision("", 1.8)
