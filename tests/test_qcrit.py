import re
from pathlib import Path

import pytest

from measure import ngspice, qcrit

CASES = Path(__file__).parent / "cases" / "qcrit"


def log(name):
    return (CASES / f"{name}.log").read_text()


@pytest.mark.parametrize("threshold", [0.37e-3, 4.1e-6, 1.9e-3])
def test_threshold_found_to_one_percent(threshold):
    found = qcrit.critical_amplitude(lambda amplitude: amplitude >= threshold)
    assert abs(found / threshold - 1) <= 0.01


def test_no_flip_in_range_fails():
    with pytest.raises(ngspice.SimulationError, match="no flip"):
        qcrit.critical_amplitude(lambda amplitude: False)


def test_decision_follows_the_printed_levels():
    assert qcrit.flipped(log("flipped")) is True
    assert qcrit.flipped(log("held")) is False


def test_cell_between_states_is_undecided():
    with pytest.raises(qcrit.Undecided):
        qcrit.flipped(log("between"))


@pytest.mark.parametrize("name, words", [("truncated", "no figure q_end"), ("garbled", "no number")])
def test_bad_simulator_output_fails(name, words):
    with pytest.raises(ngspice.SimulationError, match=words):
        qcrit.flipped(log(name))


def test_pulse_is_fifty_picoseconds_at_half_height():
    text = qcrit.deck("bitcell8t", 2e-4, 2e-9, "")
    points = [float(word) for word in re.search(r"(?m)^istrike xcell\.q 0 pwl\(([^)]*)\)", text)[1].split()]
    times, levels = points[0::2], points[1::2]
    assert levels == [0, 0, 2e-4, 2e-4, 0]
    half_rise = 0.5 * (times[1] + times[2])
    half_fall = 0.5 * (times[3] + times[4])
    assert half_fall - half_rise == pytest.approx(50e-12, rel=1e-6)
    assert times[2] - times[1] == pytest.approx(10e-12, rel=1e-6)
    assert qcrit.charge_fc(2e-4) == pytest.approx(10.0)


def test_strike_hits_the_node_that_holds_one():
    text = qcrit.deck("bitcell6t", 2e-4, 2e-9, "")
    assert re.search(r"(?m)^istrike xcell\.q 0 ", text)
    assert ".ic v(xcell.q)={vdd} v(xcell.qb)=0" in text
