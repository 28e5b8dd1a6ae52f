import pytest

from measure import stimulus
from measure.stimulus import BITS, COLUMNS, ROWS, Cycle, march, rw


def replay(cycles, ignored_bit=None):
    """Bits that a read returns wrong when the decoder ignores one address bit."""
    memory = {}
    wrong = 0
    for cycle in cycles:
        address = (cycle.row << 2) | cycle.column
        if ignored_bit is not None:
            address &= ~(1 << ignored_bit)
        if cycle.kind == "write":
            memory[address] = cycle.data
        elif cycle.kind == "read":
            wrong += bin(memory.get(address, 0) ^ cycle.data).count("1")
    return wrong


def test_march_checks_the_locked_bit_count():
    reads = [cycle for cycle in march() if cycle.kind == "read"]
    assert len(reads) * BITS >= 336
    assert replay(march()) == 0


@pytest.mark.parametrize("bit", range(6))
def test_march_catches_an_ignored_address_bit(bit):
    assert replay(march(), bit) > 0


def test_march_writes_every_word():
    written = {(cycle.row, cycle.column) for cycle in march() if cycle.kind == "write"}
    assert len(written) == ROWS * COLUMNS


def test_rw_ends_with_test_mode_after_a_read():
    cycles = rw()
    assert cycles[-1].kind == "test" and cycles[-2].kind == "read"
    pins = cycles[-1].pins()
    assert (pins["tm"], pins["csb"], pins["web"]) == (1, 0, 1)
    assert all(cycle.pins()["tm"] == 0 for cycle in cycles[:-1])


def test_inputs_change_on_the_falling_clock_edge():
    lines = stimulus.sources([Cycle("idle"), Cycle("write", 1, 2, 5), Cycle("read", 1, 2, 5)])
    clock = next(line for line in lines if line.startswith("vclk "))
    address = next(line for line in lines if line.startswith("vaddr2 "))
    assert "20.0000n {1*vdd} 20.1000n {0*vdd}" in clock
    assert "20.0000n {0*vdd} 20.1000n {1*vdd}" in address


def test_rw_reads_back_what_it_wrote_after_one_idle_cycle():
    cycles = rw()
    assert [cycle.kind for cycle in cycles[:2]] == ["idle", "write"]
    assert replay(cycles) == 0


@pytest.mark.parametrize("deck", ["march.sp", "rw.sp"])
def test_macro_decks_print_their_transient_iterations(tmp_path, deck):
    stimulus.main(tmp_path)
    lines = (tmp_path / deck).read_text().splitlines()
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines[tran + 1] == "rusage all"
