"""Writes the macro benches (march, rw, power, standby) as plain ngspice decks.

Run `python3 -m measure.stimulus` after changing a pattern; the decks in benches/ are its output and are committed.
"""

import sys
from pathlib import Path

PERIOD = 20e-9
EDGE = 10e-9  # rising clock edge within a cycle
# Inputs change at the cycle's start, which is the falling clock edge of the cycle before. Their edges
# then share the clock's breakpoints, and the flops see 10 ns of setup and of hold.
CHANGE = 0.0
SAMPLE = 9e-9  # dout is read this long after the edge of its read
SLEW = 100e-12
ROWS, COLUMNS, BITS = 16, 4, 4
INPUTS = ["clk", "csb", "web", "tm"] + [f"addr{i}" for i in range(6)] + [f"din{i}" for i in range(BITS)]
TRIMS = [f"trim{i}" for i in range(20)]


class Cycle:
    """One clock cycle: an idle, a write of data to (row, column), a read that expects data, or a test-mode read."""

    def __init__(self, kind, row=0, column=0, data=0, note=""):
        self.kind, self.row, self.column, self.data, self.note = kind, row, column, data, note

    def pins(self):
        address = (self.row << 2) | self.column
        values = {"csb": int(self.kind == "idle"), "web": int(self.kind != "write"), "tm": int(self.kind == "test")}
        values |= {f"addr{i}": (address >> i) & 1 for i in range(6)}
        values |= {f"din{i}": (self.data >> i) & 1 for i in range(BITS)}
        return values


def checkerboard(row, column):
    """Bit i of word (row, column) sits in physical column 4 i + column, so its parity is that of row + column."""
    return 0b1111 if (row + column) % 2 else 0b0000


def march():
    """Checkerboard to every word and back, then its inverse on row 0 and on column address 0.

    After each inverse, one word is read at each address that differs from it in one bit that the
    checkerboard cannot tell apart, so that a decoder ignoring an address bit shows as errors.
    """
    memory = {(row, column): checkerboard(row, column) for row in range(ROWS) for column in range(COLUMNS)}
    cycles = [Cycle("idle")]

    def write(row, column, data, note):
        memory[row, column] = data
        cycles.append(Cycle("write", row, column, data, note))

    def read(row, column, note):
        cycles.append(Cycle("read", row, column, memory[row, column], note))

    words = [(row, column) for row in range(ROWS) for column in range(COLUMNS)]
    for row, column in words:
        write(row, column, checkerboard(row, column), "checkerboard")
    for row, column in words:
        read(row, column, "checkerboard")

    for column in range(COLUMNS):
        write(0, column, 0b1111 ^ memory[0, column], "inverse row 0")
    for column in range(COLUMNS):
        read(0, column, "inverse row 0")
    for row in (1, 2, 4, 8):
        read(row, 0, "rows beside row 0")

    for row in range(ROWS):
        write(row, 0, 0b1111 ^ memory[row, 0], "inverse column 0")
    for row in range(ROWS):
        read(row, 0, "inverse column 0")
    for column in (1, 2):
        read(5, column, "columns beside column 0")
    return cycles


def rw():
    """From power-up: two words of row 5 and one of row 10 in both polarities, with a write between a read and the next.

    The supply ramp ends 5 ns before the first clock edge, so one idle cycle lets every flop capture a level before
    the first write. Rows 5 and 10 differ in every row address bit, columns 1 and 2 in both column bits, and each
    word holds unequal bits. After the first read, whose dout follows an unknown level, every read moves every dout
    to the other level. A test-mode read of row 5 comes last, and its dout is each amplifier's own decision.
    """
    first, second, third = (5, 1), (5, 2), (10, 3)
    data = {first: 0b0110, second: 0b1001, third: 0b1001}
    cycles = [Cycle("idle")]
    for word in (first, second, third):
        cycles.append(Cycle("write", *word, data[word], "pattern"))
    cycles.append(Cycle("read", *first, data[first], "pattern"))
    data[third] ^= 0b1111
    cycles.append(Cycle("write", *third, data[third], "dout held across a write"))
    cycles.append(Cycle("read", *second, data[second], "pattern"))
    cycles.append(Cycle("read", *third, data[third], "pattern"))
    for word in (first, second, third):
        data[word] ^= 0b1111
        cycles.append(Cycle("write", *word, data[word], "inverse"))
    for word in (first, second, third):
        cycles.append(Cycle("read", *word, data[word], "inverse"))
    cycles.append(Cycle("test", *first, note="test mode"))
    return cycles


def alternating(count=12):
    """Write and read alternating over the checkerboard, each write flipping the word it reads next."""
    cycles = [Cycle("idle")]
    for index in range(count // 2):
        row, column = (3 * index) % ROWS, index % COLUMNS
        data = 0b1111 ^ checkerboard(row, column)
        cycles.append(Cycle("write", row, column, data, "alternating"))
        cycles.append(Cycle("read", row, column, data, "alternating"))
    return cycles


def pwl(times_values):
    points = []
    for time, value in times_values:
        points.append(f"{time * 1e9:.4f}n {value}")
    return "pwl(" + " ".join(points) + ")"


def sources(cycles, clocked=None):
    """PWL sources for every input, each through a kit buffer on the kit supply; the clock runs for the first clocked cycles."""
    lines = ["* inputs, each from a PWL source through a kit buffer"]
    for pin in INPUTS:
        if pin == "clk":
            wave = [(0, 0)]
            for index in range(len(cycles) if clocked is None else clocked):
                start = index * PERIOD + EDGE
                wave += [(start, 0), (start + SLEW, 1), (start + PERIOD / 2, 1), (start + PERIOD / 2 + SLEW, 0)]
        else:
            level = cycles[0].pins()[pin]
            wave = [(0, level)]
            for index, cycle in enumerate(cycles[1:], 1):
                value = cycle.pins()[pin]
                if value != level:
                    start = index * PERIOD + CHANGE
                    wave += [(start, level), (start + SLEW, value)]
                    level = value
        scaled = " ".join(f"{time * 1e9:.4f}n {{{value}*vdd}}" for time, value in wave)
        lines.append(f"v{pin} {pin}_src 0 pwl({scaled})")
        lines.append(f"xb{pin} {pin}_src 0 0 vkit vkit {pin} sky130_fd_sc_hd__buf_2")
    lines.append("vtrim trim_src 0 0")
    for pin in TRIMS:
        lines.append(f"xb{pin} trim_src 0 0 vkit vkit {pin} sky130_fd_sc_hd__buf_2")
    return lines


def macro(title, generator, supply="vdd vdd 0 {vdd}", newton=False):
    ports = " ".join(INPUTS + [f"dout{i}" for i in range(BITS)] + TRIMS)
    lines = [title, f"* Written by python3 -m measure.stimulus ({generator}); edit the generator, not this file.",
             ".include ../spice/parvis.sp",
             "* Default tolerances: looser ones made eight delay-line stages at ss twice too fast.",
             "* Device bypass saves a fifth of the run time and leaves that delay unchanged."]
    if newton:
        lines += ["* vntol and abstol only end the Newton loop sooner near 0 V and on off devices. They cut the",
                  "* iterations by 5% and move no control delay or access time by more than 0.5% at tt.",
                  ".options klu method=gear bypass=1 vntol=1e-4 abstol=1e-10", ""]
    else:
        lines += [".options klu method=gear bypass=1", ""]
    lines += ["* macro and kit cells on their own supplies", supply, "vkit vkit 0 {vdd}",
              f"xdut {ports} vdd 0 parvis", "", "* each dout into a kit flop D pin and 20 fF of wire"]
    for bit in range(BITS):
        lines.append(f"xload{bit} clk dout{bit} 0 0 vkit vkit sampled{bit} sky130_fd_sc_hd__dfxtp_1")
        lines.append(f"cload{bit} dout{bit} 0 20f")
    return lines


def reads(cycles):
    return [(index, cycle) for index, cycle in enumerate(cycles) if cycle.kind == "read"]


def checks(cycles):
    """Control lines that sample dout after every read and count the bits that differ from the expected word."""
    lines = ["let half = vdd_level / 2", "let errors = 0", "let checked = 0"]
    for index, cycle in reads(cycles):
        at = index * PERIOD + EDGE + SAMPLE
        for bit in range(BITS):
            name = f"c{index}b{bit}"
            expected = (cycle.data >> bit) & 1
            lines.append(f"meas tran {name} find v(dout{bit}) at={at * 1e9:.4f}n")
            lines.append(f"let errors = errors + ({name} {'lt' if expected else 'gt'} half)")
            lines.append("let checked = checked + 1")
    return lines


def cell_nodes():
    return [(row, column, f"xdut.xarray.xrow{row}.xc{column}") for row in range(ROWS) for column in range(ROWS)]


def checkerboard_ic():
    """Every cell to the checkerboard and every output latch to 0, so that no node starts at mid-rail."""
    lines = ["* checkerboard in every cell, output latches at 0"]
    for row, column, cell in cell_nodes():
        one = (row + column) % 2
        lines.append(f".ic v({cell}.q)={{{one}*vdd}} v({cell}.qb)={{{1 - one}*vdd}}")
    for bit in range(BITS):
        lines.append(f".ic v(xdut.xgroup{bit}.xlatch.qi)=0")
    return lines


def smaller(name, value):
    return [f"if {value} < {name}", f"let {name} = {value}", "end"]


def larger(name, value):
    return [f"if {value} > {name}", f"let {name} = {value}", "end"]


def smallest_split(end):
    """Control lines that find the smallest |q - qb| over the array at time end."""
    lines = ["let split = vdd_level"]
    for row, column, cell in cell_nodes():
        lines.append(f"meas tran q{row}x{column} find v({cell}.q) at={end * 1e9:.1f}n")
        lines.append(f"meas tran b{row}x{column} find v({cell}.qb) at={end * 1e9:.1f}n")
        lines += smaller("split", f"abs(q{row}x{column} - b{row}x{column})")
    return lines


def write_march(folder):
    cycles = march()
    stop = len(cycles) * PERIOD
    lines = macro("* PARVIS march: checkerboard and its inverse on row 0 and column address 0, read back", "march", newton=True)
    lines += sources(cycles) + ["", f".save v(dout0) v(dout1) v(dout2) v(dout3) v(vdd)",
                                ".control", "set num_threads=1", f"tran 1n {stop * 1e9:.1f}n",
                                "rusage all", "meas tran vdd_level find v(vdd) at=1n"]
    lines += checks(cycles)
    lines += ["let bit_errors = errors", "let bits_checked = checked", "print bit_errors bits_checked", ".endc", ".end"]
    (folder / "march.sp").write_text("\n".join(lines) + "\n")
    return cycles


def read_timing(cycles, before=None):
    """Control lines for the access, the split at sae and the swing at wordline close of every read.

    Access is the clock's 50% crossing to dout's, on every bit that a read moves from the level the read before
    left. before is dout ahead of the first read, or None where it is unknown (after power-up with no initial
    conditions), in which case the first read is not timed.
    """
    lines = ["let access = 0", "let split = vdd_level", "let swing = 0"]
    dl, dlb = "v(xdut.xgroup0.xcore.dl)", "v(xdut.xgroup0.xcore.dlb)"
    first = True
    for index, cycle in reads(cycles):
        edge = index * PERIOD + EDGE
        for bit in range(BITS):
            level = (cycle.data >> bit) & 1
            if (first and before is None) or (before >> bit) & 1 == level:
                continue
            direction = "rise" if level else "fall"
            lines.append(f"meas tran a{index}b{bit} trig v(clk) val=$&half td={edge * 1e9 - 1:.4f}n rise=1 "
                         f"targ v(dout{bit}) val=$&half td={edge * 1e9:.4f}n {direction}=1")
            lines += larger("access", f"a{index}b{bit}")
        before, first = cycle.data, False
        lines.append(f"meas tran t{index}sae when v(xdut.sae)=$&half td={edge * 1e9:.4f}n rise=1")
        lines.append(f"meas tran p{index}sae find {dl} at=t{index}sae")
        lines.append(f"meas tran n{index}sae find {dlb} at=t{index}sae")
        lines += smaller("split", f"abs(p{index}sae - n{index}sae)")
        lines.append(f"meas tran t{index}close when v(xdut.rd{cycle.row})=$&half td={edge * 1e9:.4f}n fall=1")
        lines.append(f"meas tran p{index}close find {dl} at=t{index}close")
        lines.append(f"meas tran n{index}close find {dlb} at=t{index}close")
        lines += larger("swing", f"abs(p{index}close - n{index}close)")
    return lines


def write_rw(folder):
    cycles = rw()
    stop = len(cycles) * PERIOD
    ramp = "vdd vdd 0 pwl(0 0 5n {vdd})"
    lines = macro("* PARVIS rw: power-up with no initial conditions, a short pattern in both polarities", "rw", ramp, newton=True)
    probes = ["v(dout0)", "v(dout1)", "v(dout2)", "v(dout3)", "v(vdd)", "v(clk)", "v(xdut.sae)",
              "v(xdut.xgroup0.xcore.dl)", "v(xdut.xgroup0.xcore.dlb)"]
    probes += [f"v(xdut.{line}{row})" for line in ("rd", "wr") for row in range(ROWS)]
    lines += sources(cycles) + ["", ".save " + " ".join(probes), ".control", "set num_threads=1", f"tran 1n {stop * 1e9:.1f}n",
                                "rusage all", f"meas tran vdd_level find v(vdd) at={stop * 1e9 - 1:.1f}n"]
    lines += checks(cycles)

    # dout held across the write that follows a read
    for index, cycle in enumerate(cycles):
        if cycle.note == "dout held across a write":
            held = cycles[index - 1].data
            start, stop_hold = (index - 1) * PERIOD + EDGE + SAMPLE, (index + 1) * PERIOD + EDGE
            for bit in range(BITS):
                kind = "min" if (held >> bit) & 1 else "max"
                name = f"hold{index}b{bit}"
                lines.append(f"meas tran {name} {kind} v(dout{bit}) from={start * 1e9:.4f}n to={stop_hold * 1e9:.4f}n")
                lines.append(f"let errors = errors + ({name} {'lt' if kind == 'min' else 'gt'} half)")
                lines.append("let checked = checked + 1")

    # access, split at sae and swing at close; the first read after power-up follows an unknown dout
    lines += read_timing(cycles)
    # test mode: no RD or WR may open, and sae fires on the read timing
    lines.append("let line = 0")
    for index, cycle in enumerate(cycles):
        if cycle.kind != "test":
            continue
        edge = index * PERIOD + EDGE
        for line in ("rd", "wr"):
            for row in range(ROWS):
                name = f"m{index}{line}{row}"
                lines.append(f"meas tran {name} max v(xdut.{line}{row}) from={edge * 1e9:.4f}n to={stop * 1e9 - 0.5:.4f}n")
                lines += larger("line", name)
        lines.append(f"meas tran t{index}sae when v(xdut.sae)=$&half td={edge * 1e9:.4f}n rise=1")
        lines.append(f"let test_sae_ns = (t{index}sae - {edge * 1e9:.4f}e-9) * 1e9")
    last = reads(cycles)[-1][0]
    lines.append(f"let read_sae_ns = (t{last}sae - {(last * PERIOD + EDGE) * 1e9:.4f}e-9) * 1e9")
    lines += ["let bit_errors = errors", "let bits_checked = checked", "let access_ns = access * 1e9",
              "let split_mv = split * 1e3", "let swing_mv = swing * 1e3", "let test_line_pct = 100 * line / vdd_level",
              "print bit_errors bits_checked access_ns split_mv swing_mv", "print test_line_pct read_sae_ns test_sae_ns",
              ".endc", ".end"]
    (folder / "rw.sp").write_text("\n".join(lines) + "\n")
    return cycles


def supply_current(cycles, clocked, start, end, figure):
    """Cells and latches from .ic, then the mean vdd current from start to end, given only if every cell keeps its split."""
    stop = len(cycles) * PERIOD
    lines = sources(cycles, clocked) + [""] + checkerboard_ic()
    probes = ["v(vdd)", "i(vdd)"] + [f"v({cell}.q) v({cell}.qb)" for _, _, cell in cell_nodes()]
    lines += ["", ".save " + " ".join(probes), ".control", "set num_threads=1", f"tran 1n {stop * 1e9:.1f}n",
              "meas tran vdd_level find v(vdd) at=1n"]
    lines += smallest_split(stop - 0.5e-9)
    lines += [f"meas tran supply avg i(vdd) from={start * 1e9:.1f}n to={end * 1e9:.1f}n",
              "let split_v = split", "print split_v",
              "if split > 0.9 * vdd_level", f"let {figure} = -supply * 1e6", f"print {figure}", "else",
              "echo every cell split must exceed 0.9 vdd before a current is given", "end", ".endc", ".end"]
    return lines


def write_power(folder):
    cycles = alternating()
    start = PERIOD + CHANGE  # ten cycles from the first write's input change
    lines = macro("* PARVIS power: alternating write and read at 50 MHz from a checkerboard", "power")
    lines += supply_current(cycles, None, start, start + 10 * PERIOD, "idd_ua")
    (folder / "power.sp").write_text("\n".join(lines) + "\n")
    return cycles


def write_standby(folder):
    """Three idle cycles with the clock running, so that every flop holds a level, then the clock stopped low.

    The current is averaged over the last two cycles' time, from one period after the last falling clock edge.
    """
    clocked = 3
    cycles = [Cycle("idle")] * (clocked + 3)
    lines = macro("* PARVIS standby: clock stopped low, csb high, bitlines precharged", "standby")
    lines += supply_current(cycles, clocked, (clocked + 1) * PERIOD, len(cycles) * PERIOD, "leak_ua")
    (folder / "standby.sp").write_text("\n".join(lines) + "\n")
    return cycles


def main(folder="benches"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for write in (write_march, write_rw, write_power, write_standby):
        cycles = write(folder)
        print(f"{write.__name__[6:]}: {len(cycles)} cycles, {sum(4 for _ in reads(cycles))} bits read")


if __name__ == "__main__":
    main(*sys.argv[1:])
