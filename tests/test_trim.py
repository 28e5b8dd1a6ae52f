import csv
from pathlib import Path

import pytest

from measure.ngspice import SimulationError
from measure.trim import (RESOLUTION, ROOT, TrimError, bits, column, conditions, deck, decision, largest, search,
                          settings, signed, steps_wanted, threshold)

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


class Counted:
    """A comparator with a known threshold that counts its trials."""

    def __init__(self, flip):
        self.flip = flip
        self.calls = 0

    def __call__(self, split):
        self.calls += 1
        return split > self.flip


@pytest.mark.parametrize("flip", [12.0e-3, -8.0e-3, 31.0e-3, -70.0e-3, 0.1e-3])
def test_threshold_to_the_resolution(flip):
    found = threshold(Counted(flip))
    assert abs(found - flip) <= 0.51 * RESOLUTION


def test_threshold_with_a_good_guess_is_cheap():
    near = Counted(4.3e-3)
    assert abs(threshold(near, 4.0e-3, 1.0e-3) - 4.3e-3) <= 0.51 * RESOLUTION
    assert near.calls == 5
    far = Counted(4.3e-3)
    threshold(far, -20e-3, 1.0e-3)
    assert far.calls > near.calls


def test_threshold_widens_either_side():
    assert abs(threshold(Counted(-9.0e-3), 0.0, 1.0e-3) + 9.0e-3) <= 0.51 * RESOLUTION
    assert abs(threshold(Counted(9.0e-3), 0.0, 1.0e-3) - 9.0e-3) <= 0.51 * RESOLUTION


def test_threshold_with_swapped_sides_fails():
    with pytest.raises(TrimError):
        threshold(lambda split: split < 3e-3)


def test_threshold_without_a_flip_fails():
    with pytest.raises(TrimError):
        threshold(lambda split: True)
    with pytest.raises(TrimError):
        threshold(lambda split: False)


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


@pytest.mark.parametrize("name", ["trial_garbled.log", "trial_cut.log", "trial_unresolved.log", "trial_latch_disagrees.log",
                                  "trial_q_lags.log"])
def test_bad_trial_output_fails(name):
    with pytest.raises(SimulationError):
        decision((CASES / name).read_text(), 1.8)


def test_empty_output_fails():
    with pytest.raises(SimulationError):
        decision("", 1.8)


def test_column_holds_a_checkerboard():
    text = column()
    assert text.count("bitcell8t") == 16
    assert "xcell0 bl0 blb0 0 0 vdd 0 bitcell8t" in text
    assert ".ic v(xcell0.q)=0" in text and ".ic v(xcell1.qb)=0" in text
    assert "xcell1.q)" not in text


def test_deck_takes_colcore_from_the_netlist_it_is_given():
    # colcore is a listed cell, so its drawn and extracted netlist arrives with SIGNOFF_NETLIST and a copy of
    # the SPICE level here would define it twice
    text = deck("* models")
    assert "colcore.sp" not in text
    assert "\nxcore bl0 bl1 bl2 bl3 blb0" in text
    assert text.count("+ preb wen d sae tm t0 t1 t2 t3 t4 outp outn vdd 0 colcore\n") == 1
    assert "{" not in text and "vsae sae_in 0 pwl(0 1.8 2.1n 1.8 2.2n 0)" in text


def test_steps_on_one_sample_in_four():
    assert [seed for seed in range(1, 17) if steps_wanted(seed)] == [1, 5, 9, 13]


def test_settings_drive_the_inverting_pins_and_the_split():
    commands = settings(1.62, 5, False, 2e-3)
    assert "alter vt0 dc=0" in commands and "alter vt2 dc=0" in commands
    assert "alter vt1 dc=1.62" in commands and "alter vt3 dc=1.62" in commands
    assert "alter vt4 dc=1.62" in commands and "alter vtm dc=1.62" in commands
    assert "alter vsplitp dc=1.62" in commands and "alter vsplitn dc=1.618" in commands
    assert "alter @vforce[pwl] = [ 0 0 1.0n 0 1.1n 1.62 1.6n 1.62 1.7n 0 ]" in commands
    search_trial = settings(1.8, -3, True, 0.0)
    assert "alter vt4 dc=0" in search_trial and "alter vtm dc=0" in search_trial
    assert "alter @vforce[pwl] = [ 0 0 1.0n 0 1.1n 0 1.6n 0 1.7n 0 ]" in search_trial


class Replies:
    """A session that answers each batch from a list of trial logs."""

    def __init__(self, *names):
        self.texts = [(CASES / name).read_text() for name in names]
        self.batches = []

    def send(self, *lines):
        self.batches.append(lines)
        return self.texts[len(self.batches) - 1]


def test_an_undecided_trial_is_read_again_later():
    from measure.trim import Bench
    session = Replies("trial_unresolved.log", "trial_inp_wins.log")
    bench = Bench(session)
    assert bench.trial(1.8, 27.0, 0, False, 1e-3) is True
    assert bench.trials == 2
    assert any("at=9.5n" in line for line in session.batches[1])


def test_a_trial_undecided_twice_fails():
    from measure.trim import Bench
    bench = Bench(Replies("trial_unresolved.log", "trial_latch_disagrees.log"))
    with pytest.raises(SimulationError):
        bench.trial(1.8, 27.0, 0, False, 1e-3)


def test_a_lagging_latch_is_read_again_later():
    # outp and outn have parted for inn at the first read, while q still shows the inp side
    from measure.trim import Bench
    session = Replies("trial_q_lags.log", "trial_inn_wins.log")
    bench = Bench(session)
    assert bench.trial(1.8, 27.0, 0, False, -1e-3) is False
    assert bench.trials == 2
    assert any("at=9.5n" in line for line in session.batches[1])


def test_a_latch_that_still_disagrees_late_fails():
    from measure.trim import Bench
    bench = Bench(Replies("trial_q_lags.log", "trial_q_lags.log"))
    with pytest.raises(SimulationError, match="disagrees"):
        bench.trial(1.8, 27.0, 0, False, -1e-3)


@pytest.mark.parametrize("name", ["trial_garbled.log", "trial_cut.log"])
def test_a_garbled_trial_fails_without_a_late_read(name):
    from measure.trim import Bench
    session = Replies(name, "trial_inp_wins.log")
    with pytest.raises(SimulationError):
        Bench(session).trial(1.8, 27.0, 0, False, 1e-3)
    assert len(session.batches) == 1


def test_a_polarity_trial_judges_the_second_of_two_reads_20_ns_apart():
    from measure.trim import Bench
    session = Replies("trial_inp_wins.log")
    bench = Bench(session)
    assert bench.polarity(0, 4) is True
    batch = session.batches[0]
    assert "tran 20p 25.6n" in batch
    assert [line for line in batch if line.startswith("meas")] == [
        "meas tran vop find v(outp) at=25.5n", "meas tran von find v(outn) at=25.5n", "meas tran vq find v(q) at=25.5n"]
    preb = next(line for line in batch if line.startswith("alter @vpreb"))
    sae = next(line for line in batch if line.startswith("alter @vsae"))
    # release, precharge back 10 ns later, release again a period after the first; sae 1.1 ns after each release
    assert preb == "alter @vpreb[pwl] = [ 0 1.8 1n 1.8 1.1n 0 10n 0 10.1n 1.8 21n 1.8 21.1n 0 ]"
    assert sae == "alter @vsae[pwl] = [ 0 1.8 2.1n 1.8 2.2n 0 11n 0 11.1n 1.8 22.1n 1.8 22.2n 0 ]"


def test_a_read_offset_trial_is_one_read():
    from measure.trim import Bench
    session = Replies("trial_inp_wins.log")
    Bench(session).trial(1.8, 27.0, 0, False, 1e-3)
    batch = session.batches[0]
    assert "tran 20p 5.6n" in batch
    assert not any(line.startswith("meas") for line in batch)
    assert "alter @vsae[pwl] = [ 0 1.8 2.1n 1.8 2.2n 0 ]" in batch


def test_an_undecided_polarity_trial_is_read_again_after_its_second_read():
    from measure.trim import Bench
    session = Replies("trial_unresolved.log", "trial_inp_wins.log")
    assert Bench(session).polarity(0, 0) is True
    assert "tran 20p 29.6n" in session.batches[1]
    assert any("at=29.5n" in line for line in session.batches[1])
