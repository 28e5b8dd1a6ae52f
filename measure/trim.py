"""Sense-amplifier trim: the controller's code search at 1.8 V and 27 C, then the residual offset held over supply and temperature."""

import os
import sys

from measure.ngspice import Session, SimulationError, header, measured

NOMINAL = (1.8, 27.0)
ENDS = [(1.62, -40.0), (1.62, 125.0), (1.98, -40.0), (1.98, 125.0)]
MAGNITUDE_BITS = 4
STEP = "20p"

# Each trial settles the lines for 1 ns, releases them at 1 ns and fires sae at 1.2 ns. The outputs are read
# at 5 ns. A decision takes about 0.15 ns at ss, but a trial within a few uV of the threshold can take well
# over 1 ns to resolve, and q must have followed it by the time it is read.
DECK = """* PARVIS sense amplifier trim bench
{header}
* bench parameters, prefixed to keep clear of names in the model files
.param tb_vs={vdd} tb_dvp=0 tb_dvn=0 tb_hold=1 tb_t0=0 tb_t1=0 tb_t2=0 tb_t3=0 tb_t4=0 tb_tm=1

* supply and trim pins, as the fuses or the controller hold them
vsup vdd 0 {{tb_vs}}
vt0 t0s 0 {{tb_vs*tb_t0}}
vt1 t1s 0 {{tb_vs*tb_t1}}
vt2 t2s 0 {{tb_vs*tb_t2}}
vt3 t3s 0 {{tb_vs*tb_t3}}
vt4 t4s 0 {{tb_vs*tb_t4}}
vtm tms 0 {{tb_vs*tb_tm}}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rtm tms tm 1k

* sense enable from the control block, 100 ps edge
vsae saes 0 pwl(0 0 1.2n 0 1.3n {{tb_vs}})
rsae saes sae 200

* data lines: precharged to the split through the precharge's on resistance, then released unless held
vpp pre_p 0 {{tb_vs-tb_dvp}}
vpn pre_n 0 {{tb_vs-tb_dvn}}
vhold hctl 0 pwl(0 1 1n 1 1.05n {{tb_hold}})
.model precharge sw vt=0.5 vh=0 ron=3k roff=1e12
spp pre_p inp hctl 0 precharge
spn pre_n inn hctl 0 precharge
* bitline, data line, mux and wire of one side (estimate)
cdlp inp 0 70f
cdln inn 0 70f

xsa inp inn sae tm t0 t1 t2 t3 t4 outp outn vdd 0 sense_amp
xlatch outp outn q vdd 0 outlatch
* wire to the latch, and the flop D pin with 20 fF of wire on dout (estimates)
cwp outp 0 2f
cwn outn 0 2f
cq q 0 22f

.save v(outp) v(outn) v(q)
.meas tran vop find v(outp) at=5n
.meas tran von find v(outn) at=5n
.meas tran vq find v(q) at=5n
.end
"""


class TrimError(RuntimeError):
    pass


def signed(sign, magnitude):
    """The code as a signed number of LSB. Sign 0 enables the fingers on the inp side, which correct a positive offset."""
    return -magnitude if sign else magnitude


def bits(code):
    """Sign and magnitude of a signed code."""
    if not -15 <= code <= 15:
        raise TrimError(f"code {code} is outside -15 to +15")
    return (1 if code < 0 else 0), abs(code)


def search(polarity):
    """The trim controller's search. polarity(sign, magnitude) is q with the lines equalized and tm high.

    The sign comes from one trial at magnitude 0 with sign 0. Each magnitude bit from the MSB down is then set and
    kept while q stays as it was in the sign trial. The half-unit finger that tm enables on the side opposite the
    sign makes each trial compare against half an LSB less, so the search rounds to the nearest code.
    """
    first = polarity(0, 0)
    sign = 1 if first else 0
    magnitude = 0
    for bit in reversed(range(MAGNITUDE_BITS)):
        trial = magnitude | (1 << bit)
        if polarity(sign, trial) == first:
            magnitude = trial
    return sign, magnitude


def threshold(decide, span=0.03, tolerance=0.01, floor=100e-6, most=40):
    """The input split (V) at which decide(split) turns from False to True.

    decide is True when the inp side wins. The search stops at a relative tolerance of the result, or at an
    absolute floor, because a purely relative stop would never end for an offset near zero.
    """
    for _ in range(4):
        low_wins, high_wins = decide(-span), decide(span)
        if low_wins and not high_wins:
            raise TrimError(f"the inp side wins at -{span * 1e3:g} mV and loses at +{span * 1e3:g} mV")
        if high_wins and not low_wins:
            break
        span *= 2
    else:
        raise TrimError(f"no decision change within +-{span * 1e3 / 2:g} mV")
    low, high = -span, span
    for _ in range(most):
        middle = 0.5 * (low + high)
        if high - low <= max(tolerance * abs(middle), floor):
            return middle
        if decide(middle):
            high = middle
        else:
            low = middle
    raise TrimError(f"no convergence in {most} steps")


class Bench:
    """One ngspice process for one corner and one mismatch sample, so every trial sees the same draw."""

    def __init__(self, session):
        self.session = session
        self.trials = 0

    def trial(self, vdd, temp, code, tm, split):
        sign, magnitude = bits(code)
        settings = {"vs": vdd, "t4": sign, "tm": 1 if tm else 0, "hold": 1 if tm else 0,
                    "dvp": max(0.0, -split), "dvn": max(0.0, split)}
        settings.update({f"t{bit}": (magnitude >> bit) & 1 for bit in range(MAGNITUDE_BITS)})
        text = self.session.send(*[f"alterparam tb_{name}={value:.9g}" for name, value in settings.items()],
                                 "reset", f"option temp={temp:g}", f"tran {STEP} 5.1n")
        self.trials += 1
        return decision(text, vdd)

    def polarity(self, sign, magnitude):
        return self.trial(*NOMINAL, signed(sign, magnitude), True, 0.0)

    def offset(self, vdd, temp, code):
        return threshold(lambda split: self.trial(vdd, temp, code, False, split))


def decision(text, vdd):
    """True when the inp side won (outn fell and q is 1), from the figures that one trial printed."""
    outp, outn, q = (measured(text, name) for name in ("vop", "von", "vq"))
    if abs(outp - outn) < 0.5 * vdd:
        raise SimulationError(f"the latch did not resolve: outp {outp:.3f} V, outn {outn:.3f} V")
    won = outp > outn
    if won != (q > 0.5 * vdd):
        raise SimulationError(f"outlatch q = {q:.3f} V disagrees with outp {outp:.3f} V and outn {outn:.3f} V")
    return won


def conditions(vdd, temp):
    """Supply and temperature at which the held code is checked: nominal, the corner's own and the four ends."""
    found = [NOMINAL, (vdd, temp)] + ENDS
    return list(dict.fromkeys((round(v, 3), round(t, 1)) for v, t in found))


def largest(residuals):
    """The supply and temperature whose residual has the largest magnitude, whatever its sign."""
    if not residuals:
        raise TrimError("no residual was measured")
    return max(residuals, key=lambda point: abs(residuals[point]))


def label(vdd, temp):
    """A figure name for a supply and temperature, such as 1v62_m40c."""
    return f"{vdd:.2f}".replace(".", "v") + ("_m" if temp < 0 else "_") + f"{abs(temp):.0f}c"


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    deck = DECK.format(header=header(), vdd=NOMINAL[0])

    with Session(deck, "trim") as session:
        bench = Bench(session)

        # code search at 1.8 V and 27 C
        sign, magnitude = search(bench.polarity)
        code = signed(sign, magnitude)

        # residual with the code held
        residuals = {point: bench.offset(*point, code) for point in conditions(vdd, temp)}
        raw = bench.offset(*NOMINAL, 0)

        # step per LSB at both temperature ends
        steps = {}
        for name, cold_or_hot in (("cold", -40.0), ("hot", 125.0)):
            plus, zero, minus = (bench.offset(vdd, cold_or_hot, c) for c in (8, 0, -8))
            steps[name] = ((minus - plus) / 16, (minus - zero) / 8, (zero - plus) / 8)

    worst = largest(residuals)
    print(f"trim_code = {code}")
    print(f"offset_raw_mv = {raw * 1e3:.4f}")
    print(f"residual_nominal_mv = {residuals[NOMINAL] * 1e3:.4f}")
    for point, value in residuals.items():
        print(f"residual_{label(*point)}_mv = {value * 1e3:.4f}")
    print(f"offset_trimmed_mv = {abs(residuals[worst]) * 1e3:.4f}")
    print(f"worst_vdd = {worst[0]:g}")
    print(f"worst_temp = {worst[1]:g}")
    for name, (mean, minus_half, plus_half) in steps.items():
        print(f"step_{name}_mv = {mean * 1e3:.4f}")
        print(f"step_{name}_minus_mv = {minus_half * 1e3:.4f}")
        print(f"step_{name}_plus_mv = {plus_half * 1e3:.4f}")
    print(f"trials = {bench.trials}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, TrimError, KeyError) as failure:
        print(f"trim bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
