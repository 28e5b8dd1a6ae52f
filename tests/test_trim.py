import csv
from pathlib import Path

import pytest

from measure.ngspice import SimulationError
from measure.ngspice import Session
from measure.trim import (FINE, RESOLUTION, ROOT, Bench, Split, TrimError, bits, column, conditions, deck, decision,
                          drift, edges, half_unit, judged, largest, line_split, raw_points, search, settings, settled,
                          signed, steps_wanted, terms, threshold, weight_codes, weight_error, weights, weights_wanted,
                          worse)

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
    assert near.calls == 6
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
    """A session that answers each batch from a list of trial logs.

    Each answer also prints a data-line split of 0.6 times the batch's source split, as the trim deck's lines
    would carry it, unless the session is told to leave it out.
    """

    def __init__(self, *names, ratio=0.6, lines=True):
        self.texts = [(CASES / name).read_text() for name in names]
        self.batches = []
        self.ratio = ratio
        self.lines = lines
        self.source = 0.0

    def send(self, *lines):
        self.batches.append(lines)
        levels = {line.split()[1]: float(line.split("dc=")[1]) for line in lines
                  if line.startswith("alter vsplit")}
        if levels:
            self.source = levels["vsplitp"] - levels["vsplitn"]
        text = self.texts[len(self.batches) - 1]
        return text + f"\nline_split = {self.ratio * self.source:.9e}\n" if self.lines else text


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
    assert "tran 50p 25.6n" in batch
    assert [line for line in batch if line.startswith("meas")] == [
        "meas tran vop find v(outp) at=25.5n", "meas tran von find v(outn) at=25.5n", "meas tran vq find v(q) at=25.5n",
        "meas tran line_split find line_split_v when v(sae)=0.18 rise=2"]
    preb = next(line for line in batch if line.startswith("alter @vpreb"))
    sae = next(line for line in batch if line.startswith("alter @vsae"))
    # release, precharge back 10 ns later, release again a period after the first; sae 1.1 ns after each release
    assert preb == "alter @vpreb[pwl] = [ 0 1.8 1n 1.8 1.1n 0 10n 0 10.1n 1.8 21n 1.8 21.1n 0 ]"
    assert sae == "alter @vsae[pwl] = [ 0 1.8 2.1n 1.8 2.2n 0 11n 0 11.1n 1.8 22.1n 1.8 22.2n 0 ]"


def test_a_read_offset_trial_is_one_read():
    session = Replies("trial_inp_wins.log")
    Bench(session).trial(1.8, 27.0, 0, False, 1e-3)
    batch = session.batches[0]
    assert "tran 50p 5.6n" in batch
    assert "meas tran vop find v(outp) at=5.5n" in batch
    assert "meas tran line_split find line_split_v when v(sae)=0.18 rise=1" in batch
    assert "alter @vsae[pwl] = [ 0 1.8 2.1n 1.8 2.2n 0 ]" in batch


def test_an_undecided_polarity_trial_is_read_again_after_its_second_read():
    from measure.trim import Bench
    session = Replies("trial_unresolved.log", "trial_inp_wins.log")
    assert Bench(session).polarity(0, 0) is True
    assert "tran 50p 29.6n" in session.batches[1]
    assert any("at=29.5n" in line for line in session.batches[1])
    assert "meas tran line_split find line_split_v when v(sae)=0.18 rise=2" in session.batches[1]


def test_worse_history_in_both_orders():
    assert worse(-4.1e-3, 3.2e-3) == -4.1e-3
    assert worse(3.2e-3, -4.1e-3) == -4.1e-3
    assert worse(1.0e-3, 1.5e-3) == 1.5e-3
    assert worse(1.5e-3, 1.0e-3) == 1.5e-3


def test_judged_takes_the_worse_history_at_each_point():
    rest = {(1.8, 27.0): -5.4e-3, (1.98, -40.0): -4.0e-3}
    second = {(1.8, 27.0): -5.2e-3, (1.98, -40.0): -7.0e-3}
    residuals = judged(rest, second)
    assert residuals == {(1.8, 27.0): -5.4e-3, (1.98, -40.0): -7.0e-3}
    assert largest(residuals) == (1.98, -40.0)
    assert largest(judged(second, rest)) == (1.98, -40.0)


def test_judged_keeps_the_read_from_rest_where_no_second_read_ran():
    rest = {(1.8, 27.0): -1.0e-3, (1.62, -40.0): 3.5e-3, (1.98, 125.0): -2.0e-3}
    second = {(1.8, 27.0): -1.2e-3, (1.62, -40.0): 4.4e-3}
    residuals = judged(rest, second)
    assert residuals == {(1.8, 27.0): -1.2e-3, (1.62, -40.0): 4.4e-3, (1.98, 125.0): -2.0e-3}


def test_a_missing_history_fails():
    rest = {(1.8, 27.0): -5.4e-3, (1.98, -40.0): -4.0e-3}
    with pytest.raises(TrimError):
        judged(rest, {})
    with pytest.raises(TrimError):
        judged(rest, {(1.62, 125.0): -5.2e-3})


def test_a_garbled_residual_fails():
    with pytest.raises(TrimError):
        worse(float("nan"), 1e-3)
    with pytest.raises(TrimError):
        worse(1e-3, float("inf"))
    with pytest.raises(TrimError):
        judged({(1.8, 27.0): 1e-3}, {(1.8, 27.0): None})


def weight_case(name):
    """Offsets (V) by code with tm low, and the offset at code 0 with tm high, of one case."""
    with open(CASES / "bit_weights.csv") as table:
        rows = [row for row in csv.DictReader(table) if row["case"] == name]
    offsets = {int(row["code"]): float(row["offset_mv"]) * 1e-3 for row in rows if row["tm"] == "0"}
    tested = [float(row["offset_mv"]) * 1e-3 for row in rows if row["tm"] == "1"]
    return offsets, tested[0]


def test_binary_bits_weigh_one():
    offsets, tested = weight_case("binary")
    found, lsb = weights(offsets)
    assert lsb == pytest.approx(2.5e-3)
    assert all(value == pytest.approx(1.0) for value in found.values())
    assert weight_error(found) == pytest.approx(0.0, abs=1e-9)
    assert half_unit(tested, offsets[0], lsb) == pytest.approx(0.6)


def test_a_bit_of_twice_its_share_shows():
    # bit 2 on the plus side moves 20 mV where 10 mV is binary; the mean LSB is then 2.8125 mV
    offsets, tested = weight_case("bit2_double")
    found, lsb = weights(offsets)
    assert lsb == pytest.approx(2.8125e-3)
    assert found[4] == pytest.approx(16 / 9)
    assert found[-4] == pytest.approx(8 / 9) and found[1] == pytest.approx(8 / 9)
    assert weight_error(found) == pytest.approx(700 / 9)
    assert half_unit(tested, offsets[0], lsb) == pytest.approx(1.5 / 2.8125)


def test_a_bit_with_a_swapped_sign_shows():
    offsets, tested = weight_case("bit1_swapped")
    found, lsb = weights(offsets)
    assert lsb == pytest.approx(1.875e-3)
    assert found[-2] == pytest.approx(-4 / 3)
    assert found[2] == pytest.approx(4 / 3)
    assert weight_error(found) == pytest.approx(700 / 3)


def test_a_half_unit_on_the_wrong_side_is_negative():
    assert half_unit(8.1e-3, 9.6e-3, 2.5e-3) == pytest.approx(-0.6)


def test_a_missing_or_garbled_weight_offset_fails():
    with pytest.raises(TrimError, match="code -8"):
        weights(weight_case("bit3_missing")[0])
    with pytest.raises(TrimError):
        weights(weight_case("garbled")[0])
    with pytest.raises(TrimError):
        weight_error({1: 1.0, -1: 1.0})
    with pytest.raises(TrimError):
        half_unit(float("nan"), 9.6e-3, 2.5e-3)


def test_a_code_that_raises_the_offset_fails():
    offsets, _ = weight_case("binary")
    with pytest.raises(TrimError):
        weights({code: -value for code, value in offsets.items()})


def test_weights_cover_each_bit_on_each_side():
    assert sorted(weight_codes()) == [-8, -4, -2, -1, 1, 2, 4, 8]


def test_weights_run_at_tt_only():
    assert weights_wanted("tt")
    assert not any(weights_wanted(corner) for corner in ("ss", "sf", "ff", "fs"))


def test_the_split_is_applied_in_every_read():
    force = edges(1.8, True, 2)["force"]
    assert force == "0 0 1.0n 0 1.1n 1.8 1.6n 1.8 1.7n 0 21.0n 0 21.1n 1.8 21.6n 1.8 21.7n 0"
    assert "1.8" not in edges(1.8, False, 2)["force"]


def test_a_read_offset_in_the_second_read_is_two_reads_with_the_split():
    from measure.trim import Bench
    session = Replies(*["trial_inn_wins.log", "trial_inp_wins.log"] + ["trial_inp_wins.log"] * 20)
    bench = Bench(session)
    found = bench.offset(1.8, 27.0, 4, -3.0e-3, 0.15e-3, reads=2)
    assert abs(found + 3.0e-3) <= 0.51 * RESOLUTION
    batch = session.batches[0]
    assert "tran 50p 25.6n" in batch and "meas tran vop find v(outp) at=25.5n" in batch
    assert "alter vtm dc=1.8" in batch
    assert "alter @vforce[pwl] = [ 0 0 1.0n 0 1.1n 1.8 1.6n 1.8 1.7n 0 21.0n 0 21.1n 1.8 21.6n 1.8 21.7n 0 ]" in batch


def test_the_half_unit_offset_holds_tm_high_with_the_split():
    from measure.trim import Bench
    session = Replies("trial_inn_wins.log", "trial_inp_wins.log", *["trial_inp_wins.log"] * 20)
    Bench(session).offset(1.8, 27.0, 0, 10e-3, 1e-3, tm=True)
    batch = session.batches[0]
    assert "alter vtm dc=0" in batch
    assert "alter @vforce[pwl] = [ 0 0 1.0n 0 1.1n 1.8 1.6n 1.8 1.7n 0 ]" in batch


def case_bench(name, folder):
    return Session((CASES / name).read_text(), name.removesuffix(".sp"), folder)


def test_lines_set_directly_give_a_ratio_of_one(tmp_path):
    with case_bench("lines_direct.sp", tmp_path) as session:
        found = Bench(session).split(1.8, 27.0, 0, 0.0, 2e-3)
    assert found.ratio == pytest.approx(1.0, abs=0.01)
    assert found.line == pytest.approx(3.1234e-3, abs=0.51 * RESOLUTION)
    assert found.source == pytest.approx(3.1234e-3, abs=0.51 * RESOLUTION / 0.63)


def test_lines_behind_a_divider_give_its_ratio(tmp_path):
    # the offset is the same on the lines, so the source has to go twice as far
    with case_bench("lines_divider.sp", tmp_path) as session:
        bench = Bench(session)
        found = bench.split(1.8, 27.0, 0, 0.0, 2e-3, resolution=FINE)
        before = bench.trials
        again = bench.split(1.8, 27.0, 0, found.line, 0.2e-3, resolution=FINE)
    assert found.ratio == pytest.approx(0.5, abs=0.01)
    assert found.line == pytest.approx(3.1234e-3, abs=0.51 * FINE)
    assert found.source == pytest.approx(6.2468e-3, abs=0.51 * FINE / 0.63)
    # the second bracket is set from the first fit, so it costs two trials and the three halvings of 0.4 mV
    # (0.8 mV at the source) down to 0.06 mV; the guessed ratio of 0.63 would miss the bracket and widen it
    assert again.line == pytest.approx(3.1234e-3, abs=0.51 * FINE)
    assert bench.trials - before == 5 and again.ratio == pytest.approx(0.5, abs=0.01)


def test_a_trial_without_a_line_split_fails():
    bench = Bench(Replies("trial_inp_wins.log", lines=False))
    with pytest.raises(SimulationError, match="line_split"):
        bench.trial(1.8, 27.0, 0, False, 1e-3)
    with pytest.raises(SimulationError):
        line_split((CASES / "trial_garbled.log").read_text() + "\nline_split = nan\n")


def test_an_offset_is_the_line_split_at_its_threshold():
    # the lines carry 0.6 of the source split, and the inp side wins above a source split of 5 mV
    class Lines(Replies):
        def send(self, *lines):
            text = super().send(*lines)
            won = "trial_inp_wins.log" if self.source > 5e-3 else "trial_inn_wins.log"
            return (CASES / won).read_text() + text[text.index("\nline_split"):]

    session = Lines(*["trial_inp_wins.log"] * 30)
    bench = Bench(session)
    found = bench.split(1.8, 27.0, 0, 3e-3, 1e-3, resolution=FINE)
    assert found.ratio == pytest.approx(0.6, rel=1e-4)
    assert found.line == pytest.approx(3.0e-3, abs=0.51 * FINE)
    assert bench.offset(1.8, 27.0, 0, 3e-3, 0.2e-3, resolution=FINE) == pytest.approx(3.0e-3, abs=0.51 * FINE)


def test_settled_fits_a_known_line():
    pairs = [(2e-3, 0.1e-3 + 0.65 * 2e-3), (6e-3, 0.1e-3 + 0.65 * 6e-3), (4e-3, 0.1e-3 + 0.65 * 4e-3)]
    found = settled(pairs, 5e-3)
    assert found == Split(pytest.approx(0.1e-3 + 0.65 * 5e-3), 5e-3, pytest.approx(0.65))
    assert settled(list(reversed(pairs)), 5e-3).ratio == pytest.approx(0.65)


def test_settled_refuses_lines_that_do_not_follow():
    with pytest.raises(TrimError):
        settled([(2e-3, 1e-3), (4e-3, 1e-3)], 3e-3)
    with pytest.raises(TrimError):
        settled([(2e-3, 2e-3), (4e-3, 1e-3)], 3e-3)
    with pytest.raises(TrimError):
        settled([(2e-3, 1e-3), (2e-3, 1.2e-3)], 2e-3)
    with pytest.raises(TrimError):
        settled([(2e-3, 1e-3), (4e-3, None)], 3e-3)


def test_raw_points_every_condition_or_the_worst():
    points = conditions(1.62, -40.0)
    assert raw_points(points, (1.98, 125.0), True) == points[1:]
    assert raw_points(points, (1.98, 125.0), False) == [(1.98, 125.0)]
    assert raw_points(points, (1.8, 27.0), False) == []


def test_drift_is_the_largest_change_in_both_orders():
    first = {(1.8, 27.0): 2.0e-3, (1.62, -40.0): 0.3e-3, (1.98, 125.0): 3.1e-3}
    second = {(1.98, 125.0): 3.1e-3, (1.62, -40.0): 0.3e-3, (1.8, 27.0): 2.0e-3}
    assert drift(first) == drift(second) == (pytest.approx(-1.7e-3), (1.62, -40.0))
    assert drift({(1.8, 27.0): 2.0e-3}) == (0.0, (1.8, 27.0))
    with pytest.raises(TrimError):
        drift({(1.62, -40.0): 0.3e-3})
    with pytest.raises(TrimError):
        drift({(1.8, 27.0): 2.0e-3, (1.62, -40.0): float("nan")})


def test_terms_add_up_to_the_worst_residual():
    rest = {(1.8, 27.0): 1.0e-3, (1.62, -40.0): -3.5e-3}
    second = {(1.8, 27.0): 1.4e-3}
    raws = {(1.8, 27.0): 6.0e-3, (1.62, -40.0): 4.0e-3}
    residuals = judged(rest, second)
    found = terms(residuals, rest, raws, rest[(1.8, 27.0)])
    assert found == {"landing": 1.0e-3, "history": 0.0, "raw_drift": pytest.approx(-2.0e-3),
                     "correction_drift": pytest.approx(-2.5e-3)}
    assert sum(found.values()) == pytest.approx(residuals[(1.62, -40.0)])
    # the second read is worst at 1.8 V and 27 C: the history term carries the difference
    at_nominal = terms({(1.8, 27.0): 1.4e-3, (1.62, -40.0): 0.2e-3}, {(1.8, 27.0): 1.0e-3, (1.62, -40.0): 0.2e-3},
                       raws, 1.0e-3)
    assert at_nominal["history"] == pytest.approx(0.4e-3) and at_nominal["raw_drift"] == 0.0
    with pytest.raises(TrimError):
        terms(residuals, rest, {(1.8, 27.0): 6.0e-3}, 1.0e-3)
