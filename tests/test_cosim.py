import re
from pathlib import Path

import pytest

from measure import cosim, trim
from measure.cosim import (CosimError, code_from_pins, compare, cycles_to_done, decisions, first_apart, iterations,
                           listing, mismatched, probes, rtl_result, transient_deck)
from measure.ngspice import SimulationError

CASES = Path(__file__).parent / "cases" / "cosim"
VDD = 1.8


def read(name):
    return (CASES / name).read_text()


def test_pins_give_the_signed_code():
    assert code_from_pins([0, 0, VDD, 0, 0], VDD) == 4
    assert code_from_pins([0, 0, 0, VDD, 0], VDD) == 8
    assert code_from_pins([VDD, 0, 0, 0, 0], VDD) == 1
    assert code_from_pins([VDD, 0, VDD, 0, VDD], VDD) == -5
    assert code_from_pins([0, 0, 0, 0, VDD], VDD) == 0


def test_pin_between_the_rails_raises():
    with pytest.raises(CosimError):
        code_from_pins([0, 0, 0.9, 0, 0], VDD)


def test_transient_gives_code_cycles_and_fail():
    assert rtl_result(read("done.log"), VDD) == (4, 10, False)


def test_transient_with_the_sign_set():
    assert rtl_result(read("negative.log"), VDD)[0] == -5


def test_transient_without_done_raises():
    with pytest.raises((CosimError, SimulationError)):
        rtl_result(read("no_done.log"), VDD)


def test_garbled_transient_raises():
    with pytest.raises(SimulationError):
        rtl_result(read("garbled.log"), VDD)


def test_missing_transient_raises():
    with pytest.raises(SimulationError):
        rtl_result("", VDD)


def test_iterations_are_read():
    assert iterations(read("done.log")) == 33824
    with pytest.raises(SimulationError):
        iterations(read("garbled.log"))


def test_cycles_count_from_the_start_edge():
    assert cycles_to_done(220.3e-9) == 10
    assert cycles_to_done(120.3e-9) == 5


def test_done_between_edges_raises():
    with pytest.raises(CosimError):
        cycles_to_done(230.3e-9)


def test_comparison_both_orders():
    assert compare(3, 3) == 0
    assert compare(3, 4) == 1
    assert compare(4, 3) == 1
    assert compare(-3, 3) == 1
    assert compare(3, -3) == 1


def test_comparison_refuses_what_is_no_code():
    with pytest.raises(CosimError):
        compare(16, 3)
    with pytest.raises(CosimError):
        compare(3.0, 3)


def test_probes_are_the_input_devices_and_the_latch():
    found = probes(read("cells.spice"))
    assert found == [
        "@m.xcore.x11.msky130_fd_pr__nfet_01v8[delvto]",
        "@m.xcore.x17.msky130_fd_pr__nfet_01v8[delvto]",
        "@m.xcore.x21.msky130_fd_pr__nfet_01v8[delvto]",
        "@m.xcore.x40.msky130_fd_pr__nfet_01v8[delvto]",
        "@m.xcore.x41.msky130_fd_pr__nfet_01v8[delvto]",
        "@m.xlatch.xmpip1.msky130_fd_pr__pfet_01v8[delvto]",
        "@m.xlatch.xmnip1.msky130_fd_pr__nfet_01v8[delvto]",
        "@m.xlatch.xmpin1.msky130_fd_pr__pfet_01v8[delvto]",
        "@m.xlatch.xmnin1.msky130_fd_pr__nfet_01v8[delvto]",
    ]


def test_probes_without_outlatch_raise():
    text = read("cells.spice")
    with pytest.raises(CosimError):
        probes(text[:text.index(".subckt outlatch")])


def test_draws_compared_by_name():
    first = {"a": 1e-3, "b": -2e-3}
    assert mismatched(first, dict(first)) == []
    assert mismatched(first, {"a": 1e-3, "b": 2e-3}) == ["b"]
    with pytest.raises(CosimError):
        mismatched(first, {"a": 1e-3})


def test_deck_takes_over_the_trim_sources():
    deck = transient_deck("* header\n", "trim_ctrl.vvp", ["@m.xcore.x11.msky130_fd_pr__nfet_01v8[delvto]"])
    for source in cosim.REPLACED:
        assert len(re.findall(rf"(?im)^{source}\s", deck)) == (1 if source in ("vpreb", "vsae") else 0)
    assert 'sim_args=["trim_ctrl.vvp"]' in deck
    assert "print @m.xcore.x11.msky130_fd_pr__nfet_01v8[delvto]" in deck
    assert not re.search(r"(?im)^\.meas\s", deck)
    assert "eprint clk sa_pol0 tm_d code4 code3 code2 code1 code0 done" in deck

    # every kit device of the trim deck stays, in its order
    devices = lambda text: re.findall(r"(?im)^x\S+", text)
    assert devices(deck) == devices(trim.deck("* header\n"))


def test_deck_without_a_trim_source_raises(monkeypatch):
    original = trim.deck
    monkeypatch.setattr(trim, "deck", lambda *args: re.sub(r"(?m)^vsae .*\n", "", original(*args)))
    with pytest.raises(CosimError):
        transient_deck("* header\n", "trim_ctrl.vvp", [])


def ports(source):
    """Input and output bits of a module's port list, in declaration order and MSB first, as ivlng maps them."""
    bits = {"input": [], "output": []}
    for direction, high, low, name in re.findall(
            r"(input|output)\s+logic\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)", source):
        if high:
            bits[direction] += [f"{name}{index}" for index in range(int(high), int(low) - 1, -1)]
        else:
            bits[direction].append(name)
    return bits["input"], bits["output"]


def test_bridge_order_matches_the_top_module():
    inputs, outputs = ports(cosim.TOP.read_text())
    line = re.search(r"(?m)^artl \[(.*?)\] \[(.*?)\] controller", cosim.COSIM)
    assert line[1].split() == inputs
    assert [node.removesuffix("_d") for node in line[2].split()] == outputs


def test_pins_get_the_code_bits_in_order():
    line = re.search(r"(?m)^apins \[(.*?)\] \[(.*?)\]", cosim.COSIM)
    pairs = dict(zip(line[1].split(), line[2].split()))
    assert pairs == {"~tm_d": "tm_in", **{f"~code{bit}": f"t{bit}_in" for bit in range(5)}}


def test_judged_reads_of_the_rtl():
    found = decisions(read("events.log"))
    assert found == [(0, 0), (8, 1), (4, 0), (6, 1), (5, 1)]
    assert listing(found) == "+0:0 +8:1 +4:0 +6:1 +5:1"


def test_judged_reads_with_the_sign_set():
    assert decisions(read("events_negative.log")) == [(0, 1), (-8, 0), (-4, 1)]


def test_unknown_polarity_at_a_decision_raises():
    with pytest.raises(CosimError):
        decisions(read("events_unknown.log"))


def test_no_events_raise():
    with pytest.raises(CosimError):
        decisions(read("done.log"))


def test_first_trial_apart():
    search = [(0, 0), (8, 1), (4, 1), (2, 0), (3, 0)]
    assert first_apart(search, list(search)) == 0
    assert first_apart(search, [(0, 0), (8, 1), (4, 0), (6, 1), (5, 1)]) == 3
    assert first_apart([(0, 0), (8, 1), (4, 0), (6, 1), (5, 1)], search) == 3
    assert first_apart(search, search[:4]) == 5
    assert first_apart(search, [(0, 1)] + search[1:]) == 1


def test_probes_of_the_schematic_reach_into_the_amplifier():
    found = probes(read("cells_schematic.spice"))
    assert found[:5] == [
        "@m.xcore.xsense.xminp0.msky130_fd_pr__nfet_01v8[delvto]",
        "@m.xcore.xsense.xminn0.msky130_fd_pr__nfet_01v8[delvto]",
        "@m.xcore.xsense.xmfp0_0.msky130_fd_pr__nfet_01v8[delvto]",
        "@m.xcore.xsense.xmfn0_0.msky130_fd_pr__nfet_01v8[delvto]",
        "@m.xlatch.xmpip1.msky130_fd_pr__pfet_01v8[delvto]",
    ]
    assert len(found) == 8
