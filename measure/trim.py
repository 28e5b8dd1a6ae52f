"""Sense-amplifier trim on colcore: the controller's code search in test mode, then the residual offset held over supply and temperature."""

import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

from measure.ngspice import Session, SimulationError, header, measured

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = (1.8, 27.0)
ENDS = [(1.62, -40.0), (1.62, 125.0), (1.98, -40.0), (1.98, 125.0)]
MAGNITUDE_BITS = 4
# Every step is held to STEP, idle precharge included. On tt sample 2, offsets bisected to 0.02 mV moved by at
# most 0.03 mV from a 20 ps step to 40 ps and 0.06 mV to 60 ps, for 47% and 60% fewer iterations.
STEP = "50p"
STOP = 5.6e-9
LATE = (9.5e-9, 9.6e-9)
READ_AT = 5.5e-9
PERIOD = 20e-9
RESOLUTION = 0.2e-3
FINE = 0.06e-3
LSB_GUESS = 0.85e-3
CELLS = 16

# The amplifier decides on the data lines, so every offset is the split dl - dlb as sae starts to rise (10% of
# vdd), before the tail conducts. What the lines do after that is the amplifier's own kickback and belongs to its
# offset. The split source reaches the lines at only 0.55 to 0.70 of its value by then, so each bisection runs on
# the source and the line split of its trials is fitted; this ratio guesses the source bracket until a fit exists.
LINE_NODES = ("xcore.dl", "xcore.dlb")
SAE_START = 0.1
RATIO_GUESS = 0.63

# The second read's threshold is bracketed this tightly around its guess, since it sits near the read from rest.
HISTORY_WIDTH = 0.3e-3
HISTORY_RESOLUTION = 0.08e-3

# Bit weights cost nine bisections a sample, so they run at these corners and on the samples with steps only.
WEIGHT_CORNERS = ("tt",)
WEIGHT_RESOLUTION = 0.08e-3

# Steps per LSB cost four offsets a temperature end, so they run on one sample in four.
STEP_SAMPLES = 4

# Timing of one trial, as in a read at tt: preb releases the lines at 1 ns and sae rises about 1.2 ns later.
# In a read the split device pulls the selected bitlines towards vdd - dv from the release until 1.7 ns, and
# the lines then float for 0.5 ns before sae. The outputs are read 3.3 ns after sae.
DECK = """* PARVIS sense amplifier trim bench on colcore
{header}
.include "{root}/spice/ctrl.sp"

* colcore supply, and the drivers on their own so that colcore's charge can be read
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vsaedrv vsaedrv 0 {vdd}

* control edges through ctrl's own drivers, 100 ps at their inputs
vpreb preb_in 0 pwl({preb})
xpreb preb_in preb vdrv 0 preb_driver
vsae sae_in 0 pwl({sae})
xsae sae_in sae vsaedrv 0 sae_driver
* sae wire across the four groups (estimate)
csae sae 0 7.7f

* column 0 selected, write driver off
* Selects, data and test mode hold still through a trial, so small inverters stand in for coldec and the flops.
{selects}

* test mode and code, as the trim controller or the fuses hold them
vt0 t0_in 0 {vdd}
vt1 t1_in 0 {vdd}
vt2 t2_in 0 {vdd}
vt3 t3_in 0 {vdd}
vt4 t4_in 0 {vdd}
vtm tm_in 0 0
xt0 t0_in t0 vdrv 0 ctrl_inv
xt1 t1_in t1 vdrv 0 ctrl_inv
xt2 t2_in t2 vdrv 0 ctrl_inv
xt3 t3_in t3 vdrv 0 ctrl_inv
xt4 t4_in t4 vdrv 0 ctrl_inv
xtm tm_in tm vdrv 0 ctrl_inv

* split device: a PMOS on each selected bitline that pulls it to vdd - dv after the release (read only)
vsplitp splitp 0 {vdd}
vsplitn splitn 0 {vdd}
vforce force_in 0 pwl({force})
xforce force_in forceb vdrv 0 ctrl_inv
xsplitp bl0 forceb splitp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsplitn blb0 forceb splitn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xcore bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ preb wen d sae tm t0 t1 t2 t3 t4 outp outn vdd 0 colcore

* one column of cells holding a checkerboard, RD and WR low; the other columns carry their wire only
{cells}
* bitline wires, 64 um at 0.15 fF/um (estimate)
cbl0 bl0 0 9.6f
cblb0 blb0 0 9.6f
cbl1 bl1 0 9.6f
cblb1 blb1 0 9.6f
cbl2 bl2 0 9.6f
cblb2 blb2 0 9.6f
cbl3 bl3 0 9.6f
cblb3 blb3 0 9.6f

* output latch on 10 um of wire, and the flop D pin with 20 fF of wire on dout (estimates)
xlatch outp outn q vdd 0 outlatch
cwp outp 0 1.5f
cwn outn 0 1.5f
cq q 0 22f

.save v(outp) v(outn) v(q) v(sae) v({line_p}) v({line_n})
.end
"""


# Column 0 selected and the write driver off, through ctrl's drivers from fixed levels
SELECTS = """vsel sel_in 0 0
vdesel desel_in 0 {vdd}
xsel0 sel_in sel0 vdrv 0 ctrl_inv wn=1.5 wp=3
xselb0 desel_in selb0 vdrv 0 ctrl_inv wn=1.5 wp=3
xsel1 desel_in sel1 vdrv 0 ctrl_inv wn=1.5 wp=3
xselb1 sel_in selb1 vdrv 0 ctrl_inv wn=1.5 wp=3
xsel2 desel_in sel2 vdrv 0 ctrl_inv wn=1.5 wp=3
xselb2 sel_in selb2 vdrv 0 ctrl_inv wn=1.5 wp=3
xsel3 desel_in sel3 vdrv 0 ctrl_inv wn=1.5 wp=3
xselb3 sel_in selb3 vdrv 0 ctrl_inv wn=1.5 wp=3
xwen desel_in wen vdrv 0 wen_driver
xd desel_in d vdrv 0 ctrl_inv"""


class TrimError(RuntimeError):
    pass


class Undecided(SimulationError):
    """A trial that printed its figures but has no consistent winner yet."""


def column(count=CELLS):
    """Cell instances on bl0 and blb0 with RD and WR low, and their alternating data."""
    lines = [f"xcell{row} bl0 blb0 0 0 vdd 0 bitcell8t" for row in range(count)]
    lines += [f".ic v(xcell{row}.{'qb' if row % 2 else 'q'})=0" for row in range(count)]
    return "\n".join(lines)


def edges(vdd, force, reads=1):
    """PWL points of preb, sae and the split device's gate at this supply.

    With reads above 1 the read repeats every PERIOD, as at 50 MHz: the precharge returns 10 ns after each
    release and sae falls 1 ns later, as at the falling clock edge, and the last read is the one judged. The split
    device pulls the lines apart in every read, so a read offset in the second read follows a read of the same split.
    """
    on = vdd if force else 0.0
    preb, sae, split = [f"0 {vdd:g}"], [f"0 {vdd:g}"], ["0 0"]
    for read in range(reads):
        start = read * PERIOD * 1e9
        if read:
            preb.append(f"{start - 10:g}n 0 {start - 9.9:g}n {vdd:g}")
            sae.append(f"{start - 9:g}n 0 {start - 8.9:g}n {vdd:g}")
        preb.append(f"{start + 1:g}n {vdd:g} {start + 1.1:g}n 0")
        sae.append(f"{start + 2.1:g}n {vdd:g} {start + 2.2:g}n 0")
        split.append(f"{start + 1:.1f}n 0 {start + 1.1:.1f}n {on:g} {start + 1.6:.1f}n {on:g} {start + 1.7:.1f}n 0")
    return {"preb": " ".join(preb), "sae": " ".join(sae), "force": " ".join(split)}


def deck(header_text, vdd=NOMINAL[0]):
    return DECK.format(header=header_text, root=ROOT, vdd=vdd, cells=column(), selects=SELECTS.format(vdd=vdd),
                       line_p=LINE_NODES[0], line_n=LINE_NODES[1], **edges(vdd, False))


def settings(vdd, code, tm, split, force=None, reads=1):
    """ngspice alter commands that set up one trial. A read (tm low) puts the split on the bitlines."""
    force = not tm if force is None else force
    sign, magnitude = bits(code)
    levels = {f"vt{bit}": (magnitude >> bit) & 1 for bit in range(MAGNITUDE_BITS)}
    levels.update({"vt4": sign, "vtm": 1 if tm else 0})
    # the pin drivers invert
    commands = [f"alter {source} dc={vdd * (1 - level):.9g}" for source, level in levels.items()]
    commands += [f"alter {source} dc={vdd:.9g}" for source in ("vsup", "vdrv", "vsaedrv", "vdesel")]
    commands += [f"alter vsplitp dc={vdd - max(0.0, -split):.9g}", f"alter vsplitn dc={vdd - max(0.0, split):.9g}"]
    commands += [f"alter @v{name}[pwl] = [ {points} ]" for name, points in edges(vdd, force, reads).items()]
    return commands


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
    sign makes each trial compare against half an LSB less, so with an exact half unit and binary bits the search rounds
    to the nearest code.
    """
    first = polarity(0, 0)
    sign = 1 if first else 0
    magnitude = 0
    for bit in reversed(range(MAGNITUDE_BITS)):
        trial = magnitude | (1 << bit)
        if polarity(sign, trial) == first:
            magnitude = trial
    return sign, magnitude


def threshold(decide, guess=0.0, width=2e-3, resolution=RESOLUTION, widest=0.2, most=40):
    """The input split (V) at which decide(split) turns from False to True, to within resolution.

    decide is True when the inp side wins. The bracket starts at guess +- width, from what is already known of
    the offset, and only a side that misses is widened, so a good guess costs two trials and the halvings.
    """
    low, high = guess - width, guess + width
    low_wins, high_wins = decide(low), decide(high)
    step = width
    while low_wins or not high_wins:
        if low_wins and not high_wins:
            raise TrimError(f"the inp side wins at {low * 1e3:g} mV and loses at {high * 1e3:g} mV")
        step *= 2
        if step > widest:
            raise TrimError(f"no decision change between {low * 1e3:g} and {high * 1e3:g} mV")
        if low_wins:
            high, low = low, low - step
            low_wins = decide(low)
        else:
            low, high = high, high + step
            high_wins = decide(high)
    for _ in range(most):
        if high - low <= resolution * (1 + 1e-9):
            return 0.5 * (low + high)
        middle = 0.5 * (low + high)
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
        self.line = None
        self.fits = {}
        self.splits = []

    def trial(self, vdd, temp, code, tm, split, force=None, reads=1):
        """True when the inp side wins. The data-line split at sae is left in self.line (V)."""
        # alter rather than alterparam, since a reset rebuilds every device's binned model and costs more than the run
        later = (reads - 1) * PERIOD
        self.line = None
        text = self.session.send(*settings(vdd, code, tm, split, force, reads), f"option temp={temp:g}",
                                 f"tran {STEP} {nanoseconds(STOP + later)}", *outputs(READ_AT + later, vdd, reads))
        self.trials += 1
        try:
            won = decision(text, vdd)
            self.line = line_split(text)
            return won
        except Undecided:
            pass

        # A split within a few uV of the threshold can take several ns to resolve at ss and 125 C, so an
        # undecided trial runs again to a later read before it counts as a failure. Near zero input the
        # outputs can also fall together for about 1 ns before they part, which leaves q still moving at
        # the first read, so a q that disagrees with outp and outn is read again as well.
        read, stop = LATE
        text = self.session.send(f"tran {STEP} {nanoseconds(stop + later)}", *outputs(read + later, vdd, reads))
        self.trials += 1
        won = decision(text, vdd)
        self.line = line_split(text)
        return won

    def polarity(self, sign, magnitude):
        # The controller's judged read follows a read one cycle earlier, which leaves the amplifier's tail lower
        # than a read from rest does, and that moves the decision by about 1 mV. Two reads match it.
        return self.trial(*NOMINAL, signed(sign, magnitude), True, 0.0, reads=2)

    def split(self, vdd, temp, code, guess=0.0, width=2e-3, reads=1, tm=False, resolution=RESOLUTION):
        """The data-line split at sae (V) at which the decision turns, with its source split and ratio.

        guess, width and resolution are line splits. They become source splits through the last fit at this
        supply and temperature, so a bracket is as tight on the lines at every corner.
        """
        intercept, ratio = self.fits.get((vdd, temp), (0.0, RATIO_GUESS))
        pairs = []

        def decide(source):
            won = self.trial(vdd, temp, code, tm, source, True, reads)
            pairs.append((source, self.line))
            return won

        source = threshold(decide, (guess - intercept) / ratio, width / ratio, resolution / ratio)
        found = settled(pairs, source)
        self.fits[(vdd, temp)] = (found.line - found.ratio * source, found.ratio)
        self.splits.append(((vdd, temp, code, reads, tm), found))
        return found

    def offset(self, vdd, temp, code, guess=0.0, width=2e-3, reads=1, tm=False, resolution=RESOLUTION):
        """The offset (V) as the data-line split at sae, guess, width and resolution on the lines too."""
        return self.split(vdd, temp, code, guess, width, reads, tm, resolution).line


def outputs(time, vdd=NOMINAL[0], reads=1):
    """Measures of the outputs at one time (s), and of the data-line split as sae of the last read starts to rise."""
    found = [f"meas tran {name} find v({node}) at={nanoseconds(time)}"
             for name, node in (("vop", "outp"), ("von", "outn"), ("vq", "q"))]
    return found + [f"let line_split_v = v({LINE_NODES[0]}) - v({LINE_NODES[1]})",
                    f"meas tran line_split find line_split_v when v(sae)={SAE_START * vdd:.6g} rise={reads}"]


class Split(NamedTuple):
    line: float
    source: float
    ratio: float


def line_split(text):
    """The data-line split (V) that one trial printed."""
    return measured(text, "line_split")


def settled(pairs, source):
    """The line split at a source split, and the ratio k of line to source split, fitted to (source, line) trials.

    Every trial of a bisection adds a pair, so the fit rests on the bracket's ends as well as on the trials
    next to the threshold. A ratio that is not positive means that the lines did not follow the source.
    """
    if any(line is None or not math.isfinite(line) for _, line in pairs):
        raise TrimError("a trial has no line split")
    sources = [point for point, _ in pairs]
    if len(set(sources)) < 2:
        raise TrimError("a line-split fit needs trials at two source splits")
    middle = sum(sources) / len(sources)
    level = sum(line for _, line in pairs) / len(pairs)
    spread = sum((point - middle) ** 2 for point in sources)
    ratio = sum((point - middle) * (line - level) for point, line in pairs) / spread
    if not ratio > 0:
        raise TrimError(f"the line split does not follow the source (ratio {ratio:g})")
    return Split(level + ratio * (source - middle), source, ratio)


def nanoseconds(time):
    return f"{time * 1e9:.6g}n"


def decision(text, vdd):
    """True when the inp side won (outn fell and q is 1), from the figures that one trial printed."""
    outp, outn, q = (measured(text, name) for name in ("vop", "von", "vq"))
    if abs(outp - outn) < 0.5 * vdd:
        raise Undecided(f"the latch did not resolve: outp {outp:.3f} V, outn {outn:.3f} V")
    won = outp > outn
    if won != (q > 0.5 * vdd):
        raise Undecided(f"outlatch q = {q:.3f} V disagrees with outp {outp:.3f} V and outn {outn:.3f} V")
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


def finite(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimError(f"{what} is {value!r}, which is no number")
    return value


def worse(rest, second):
    """The residual of larger magnitude of a read from rest and the second of two reads. A tie keeps rest."""
    return second if abs(finite(second, "the second read's residual")) > abs(finite(rest, "the residual from rest")) else rest


def judged(rest, second):
    """The worse of the two histories at each supply and temperature that has both, the read from rest elsewhere.

    A two-read trial costs four single reads, so the second read runs at 1.8 V and 27 C only.
    """
    if not second or not set(second) <= set(rest):
        raise TrimError(f"residuals from rest at {sorted(rest)} but after a read at {sorted(second)}")
    return {point: worse(rest[point], second[point]) if point in second else finite(rest[point], "a residual")
            for point in rest}


def weight_codes():
    return [sign * (1 << bit) for bit in range(MAGNITUDE_BITS) for sign in (1, -1)]


def weights(offsets):
    """Each bit's weight as a fraction of its binary share, and the mean LSB (V), from offsets by code.

    A code c moves the offset by -c LSB, so (offset(0) - offset(c)) / c is one LSB from either side. The mean
    of the eight is the sample's LSB. A bit that pulls the wrong way gets a negative weight.
    """
    missing = [code for code in [0] + weight_codes() if code not in offsets]
    if missing:
        raise TrimError(f"no offset at code {missing[0]}")
    zero = finite(offsets[0], "the offset at code 0")
    steps = {code: (zero - finite(offsets[code], f"the offset at code {code}")) / code for code in weight_codes()}
    lsb = sum(steps.values()) / len(steps)
    if lsb <= 0:
        raise TrimError(f"the mean LSB is {lsb * 1e3:g} mV, so the code does not correct the offset")
    return {code: step / lsb for code, step in steps.items()}, lsb


def weight_error(found):
    """The worst deviation of a weight from 1, in percent."""
    if len(found) != len(weight_codes()):
        raise TrimError(f"{len(found)} bit weights, not {len(weight_codes())}")
    return 100 * max(abs(finite(value, "a bit weight") - 1) for value in found.values())


def half_unit(tested, zero, lsb):
    """The half unit's weight in LSB. tm high with sign 0 puts it on the inn side, which raises the offset."""
    return (finite(tested, "the offset with tm high") - finite(zero, "the offset at code 0")) / lsb


def weights_wanted(corner):
    return corner in WEIGHT_CORNERS


def label(vdd, temp):
    """A figure name for a supply and temperature, such as 1v62_m40c."""
    return f"{vdd:.2f}".replace(".", "v") + ("_m" if temp < 0 else "_") + f"{abs(temp):.0f}c"


def steps_wanted(seed):
    return int(seed) % STEP_SAMPLES == 1


def raw_points(points, worst, every):
    """Where the raw offset is measured besides 1.8 V and 27 C: every condition, or the worst one alone."""
    if every:
        return [point for point in points if point != NOMINAL]
    return [] if worst == NOMINAL else [worst]


def drift(raws):
    """The largest change of the raw offset from 1.8 V and 27 C, with its sign, and where it is."""
    if NOMINAL not in raws:
        raise TrimError("no raw offset at 1.8 V and 27 C")
    others = {point: finite(value, "a raw offset") - raws[NOMINAL] for point, value in raws.items() if point != NOMINAL}
    if not others:
        return 0.0, NOMINAL
    point = largest(others)
    return others[point], point


def terms(residuals, rest, raws, nominal):
    """The worst residual as the sum of the landing at 1.8 V and 27 C, the read history, the raw offset's drift
    and the drift of the code's correction, all in V."""
    worst = largest(residuals)
    if worst not in raws or NOMINAL not in raws:
        raise TrimError(f"no raw offset at {worst}")
    history_term = residuals[worst] - rest[worst]
    raw_term = raws[worst] - raws[NOMINAL]
    return {"landing": nominal, "history": history_term, "raw_drift": raw_term,
            "correction_drift": rest[worst] - nominal - raw_term}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    seed = os.environ.get("SIGNOFF_SEED", "1")
    corner = os.environ["SIGNOFF_CORNER"]
    points = conditions(vdd, temp)

    with Session(deck(header()), "trim") as session:
        bench = Bench(session)

        # code search in test mode at 1.8 V and 27 C
        sign, magnitude = search(bench.polarity)
        code = signed(sign, magnitude)

        # residual with the code held, from rest and in the second of two reads, bracketed from what is known
        found = bench.split(*NOMINAL, code, 0.0, LSB_GUESS, resolution=FINE)
        nominal = found.line
        after = bench.offset(*NOMINAL, code, nominal, 2 * HISTORY_WIDTH, reads=2, resolution=HISTORY_RESOLUTION)
        raw = bench.offset(*NOMINAL, 0, nominal + code * LSB_GUESS, 2e-3, resolution=FINE)
        lsb = (raw - nominal) / code if code else LSB_GUESS
        rest, second, ratios = {NOMINAL: nominal}, {NOMINAL: after}, {NOMINAL: found.ratio}
        for point in points[1:]:
            found = bench.split(*point, code, nominal, 1e-3)
            rest[point], ratios[point] = found.line, found.ratio

        # raw offset at every condition on the samples with steps, and where the residual is worst on the others
        raws = {NOMINAL: raw}
        for point in raw_points(points, largest(judged(rest, second)), steps_wanted(seed)):
            raws[point] = bench.offset(*point, 0, rest[point] + code * lsb, 1e-3)

        # bit weights and half unit from rest at 1.8 V and 27 C
        offsets = {}
        if weights_wanted(corner) and steps_wanted(seed):
            offsets[0] = raw
            estimate = lsb if code else LSB_GUESS
            for step_code in weight_codes():
                offsets[step_code] = bench.offset(*NOMINAL, step_code, raw - step_code * estimate, 1.5e-3,
                                                  resolution=WEIGHT_RESOLUTION)
                done = [(raw - offsets[known]) / known for known in offsets if known]
                estimate = max(sum(done) / len(done), 0.15e-3)
            tested = bench.offset(*NOMINAL, 0, raw + 0.5 * estimate, 1.5e-3, tm=True, resolution=WEIGHT_RESOLUTION)

        # step per LSB at both temperature ends, from the raw offset there where it is known
        steps = {}
        if steps_wanted(seed):
            for name, cold_or_hot in (("cold", -40.0), ("hot", 125.0)):
                end = (round(vdd, 3), cold_or_hot)
                zero = raws[end] if end in raws else bench.offset(*end, 0, raw, 2e-3)
                plus = bench.offset(*end, 8, zero - 8 * lsb, 2e-3)
                minus = bench.offset(*end, -8, zero + 8 * lsb, 2e-3)
                steps[name] = ((minus - plus) / 16, (minus - zero) / 8, (zero - plus) / 8)

    residuals = judged(rest, second)
    worst = largest(residuals)
    print(f"trim_code = {code}")
    print(f"offset_raw_mv = {raw * 1e3:.4f}")
    for point, value in raws.items():
        print(f"raw_{label(*point)}_mv = {value * 1e3:.4f}")
    # the drift is printed where the raw offset ran at every condition
    if len(raws) == len(points):
        change, moved = drift(raws)
        print(f"offset_drift_mv = {change * 1e3:.4f}")
        print(f"offset_drift_vdd = {moved[0]:g}")
        print(f"offset_drift_temp = {moved[1]:g}")
    print(f"residual_nominal_mv = {nominal * 1e3:.4f}")
    print(f"residual_nominal_second_mv = {after * 1e3:.4f}")
    for point in rest:
        print(f"residual_{label(*point)}_mv = {rest[point] * 1e3:.4f}")
    for point, ratio in ratios.items():
        print(f"k_{label(*point)} = {ratio:.4f}")
    print(f"offset_trimmed_mv = {abs(residuals[worst]) * 1e3:.4f}")
    print(f"worst_vdd = {worst[0]:g}")
    print(f"worst_temp = {worst[1]:g}")
    print(f"worst_reads = {1 if residuals[worst] == rest[worst] else 2}")
    for name, value in terms(residuals, rest, raws, nominal).items():
        print(f"worst_{name}_mv = {value * 1e3:.4f}")
    if code:
        print(f"lsb_nominal_mv = {lsb * 1e3:.4f}")
    print(f"history_mv = {(after - nominal) * 1e3:.4f}")
    if offsets:
        found, lsb_mean = weights(offsets)
        for step_code, value in found.items():
            print(f"weight_bit{abs(step_code).bit_length() - 1}_{'plus' if step_code > 0 else 'minus'} = {value:.4f}")
        print(f"bit_weight_error_pct = {weight_error(found):.2f}")
        print(f"lsb_mean_mv = {lsb_mean * 1e3:.4f}")
        print(f"half_unit_lsb = {half_unit(tested, raw, lsb_mean):.4f}")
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
