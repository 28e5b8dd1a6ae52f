"""Critical charge of the 8T cell and the 6T reference, from a bisected current pulse on the node that holds 1."""

import sys

from measure import ngspice
from measure.search import SearchError, bisect

# Trapezoid of 10 ps edges and 40 ps top, so 50 ps wide at half height
START = 100e-12
EDGE = 10e-12
WIDTH = 50e-12

# Stop times tried in turn while the cell is still between states
STOPS = (2e-9, 20e-9)

TOLERANCE = 0.01
FIRST_AMPLITUDE = 25e-6
DOUBLINGS = 16

CELLS = {
    "bitcell8t": "xcell bl blb 0 0 vdd 0 bitcell8t",
    "bitcell6t": "xcell bl blb 0 vdd 0 bitcell6t",
}


class Undecided(ngspice.SimulationError):
    pass


def deck(cell, amplitude, stop, prelude):
    rise, fall = START + EDGE, START + WIDTH
    return f"""* qcrit: {cell} in hold, struck on q, {amplitude:.6g} A
{prelude}
vdd vdd 0 {{vdd}}
vbl bl 0 {{vdd}}
vblb blb 0 {{vdd}}
{CELLS[cell]}
istrike xcell.q 0 pwl(0 0 {START:.6g} 0 {rise:.6g} {amplitude:.6g} {fall:.6g} {amplitude:.6g} {fall + EDGE:.6g} 0)
.ic v(xcell.q)={{vdd}} v(xcell.qb)=0
.tran 1p {stop:.6g} 0 5p
.meas tran q_end find v(xcell.q) at={0.99 * stop:.6g}
.meas tran qb_end find v(xcell.qb) at={0.99 * stop:.6g}
.meas tran supply find v(vdd) at={0.99 * stop:.6g}
"""


def flipped(text):
    """True when the cell ended holding 0 on q, False when it kept its 1. The levels must be printed by the run."""
    q, qb, supply = (ngspice.measured(text, name) for name in ("q_end", "qb_end", "supply"))
    if supply <= 0:
        raise ngspice.SimulationError(f"the run printed a supply of {supply:g} V")
    if q < 0.3 * supply and qb > 0.7 * supply:
        return True
    if q > 0.7 * supply and qb < 0.3 * supply:
        return False
    raise Undecided(f"the cell ended between states (q {q:.3g} V, qb {qb:.3g} V)")


def critical_amplitude(flips, first=FIRST_AMPLITUDE, doublings=DOUBLINGS, tolerance=TOLERANCE):
    """The pulse amplitude at the flip boundary. A bracket is found by doubling, then bisected."""
    known = {}

    def remembered(amplitude):
        if amplitude not in known:
            known[amplitude] = bool(flips(amplitude))
        return known[amplitude]

    low, high = 0.0, first
    for _ in range(doublings):
        if remembered(high):
            return bisect(remembered, low, high, tolerance)
        low, high = high, 2 * high
    raise ngspice.SimulationError(f"no flip up to {low:.3g} A")


def simulate(cell, prelude, folder):
    count = [0]

    def flips(amplitude):
        for stop in STOPS:
            count[0] += 1
            text = ngspice.run(deck(cell, amplitude, stop, prelude), f"qcrit_{cell}_{count[0]:02d}", folder)
            try:
                return flipped(text)
            except Undecided:
                if stop == STOPS[-1]:
                    raise
        raise AssertionError("unreachable")

    return critical_amplitude(flips)


def charge_fc(amplitude):
    return amplitude * WIDTH * 1e15


def main():
    try:
        prelude = ngspice.header()
        folder = ngspice.workdir()
        q8t = charge_fc(simulate("bitcell8t", prelude, folder))
        q6t = charge_fc(simulate("bitcell6t", prelude, folder))
    except (ngspice.SimulationError, SearchError) as error:
        print(f"qcrit: {error}", file=sys.stderr)
        return 1
    print(f"q8t_fc = {q8t:.4g}")
    print(f"q6t_fc = {q6t:.4g}")
    print(f"ratio = {q8t / q6t:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
