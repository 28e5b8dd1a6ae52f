"""Model bench: block runs give the real-number model its parameters, Icarus runs it, and the macro's transistors read the same words."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from measure import stimulus, trim
from measure.ngspice import Session, SimulationError, header, iterations, measured, run, workdir
from measure.stimulus import BITS, EDGE, PERIOD, Cycle

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "parvis.sv"

# Two words of unequal bits read alternately, so every bit rises and falls at least once. The first is written
# in the run and the second starts in the cells, to save a cycle. dout starts at 0 from the output latches'
# initial condition, so the first read is timed too.
FIRST, SECOND = (5, 1), (10, 2)
PRESET = 0b1001
CYCLES = [Cycle("idle"), Cycle("write", *FIRST, 0b0110),
          Cycle("read", *FIRST, 0b0110), Cycle("read", *SECOND, PRESET), Cycle("read", *FIRST, 0b0110)]
DOUT_BEFORE = 0b0000

# held splits of the sense runs, and the input at which the model's sense delay is quoted
SENSE_SPLITS = (0.2, 0.05)
SPLIT_REF_MV = 100.0

# the charged capacitance is taken from vdd - 0.1 V to vdd - 0.3 V on one line
LINE_STEP = (0.1, 0.3)

# the budgeted cell: its read pass this many Vt sigma weak
BUDGET_SIGMAS = 3.0


class ModelError(RuntimeError):
    pass


def nfet_sigma_mv(width, length):
    """Vt sigma (mV) of an nfet_01v8 of W and L in um, by the kit's formula with its small-device factor."""
    area = width * length
    return (3.356 / math.sqrt(area) * (0.064 / length + 0.992) * (0.245 / width + 0.965)
            * (0.056 / area + 0.999))


def read_pass(netlist_text):
    """W and L (um) of bitcell8t's read pass, the device whose gate is rd."""
    body = re.search(r"(?ims)^\.subckt\s+bitcell8t\b(.*?)^\.ends", netlist_text)
    if not body:
        raise ModelError("the netlist holds no bitcell8t")
    joined = re.sub(r"\n\+", " ", body[1])
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][:1].lower() == "x" and fields[2].lower() == "rd":
            size = dict(re.findall(r"(?i)\b([wl])\s*=\s*([0-9.eE+-]+)", line))
            size = {key.lower(): float(value) for key, value in size.items()}
            if "w" in size and "l" in size:
                return size["w"], size["l"]
    raise ModelError("bitcell8t has no device with its gate on rd and a W and L")


def fit_sense(points, reference_mv=SPLIT_REF_MV):
    """Delay at the reference input and regeneration time constant from (input mV, delay ns) pairs.

    The StrongARM's delay is taken as t = t_ref + tau ln(ref / |input|), fitted by least squares.
    """
    if len(points) < 2:
        raise ModelError("the sense fit needs two inputs at least")
    xs = [math.log(reference_mv / abs(value)) for value, _ in points]
    ts = [delay for _, delay in points]
    mean_x, mean_t = sum(xs) / len(xs), sum(ts) / len(ts)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread < 1e-6:
        raise ModelError("the sense inputs are too close to fit a time constant")
    tau = sum((x - mean_x) * (t - mean_t) for x, t in zip(xs, ts)) / spread
    return mean_t - tau * mean_x, tau


def trim_step(raw, plus, minus):
    """Step per LSB (mV, positive) and polarity from the offsets at codes 0, +8 and -8.

    The polarity is +1 when a positive code lowers the offset, as the sense amplifier's convention has it.
    """
    step = (minus - plus) / 16
    if step == 0:
        raise ModelError("codes +8 and -8 give the same offset")
    if (raw - plus) * (minus - raw) <= 0:
        raise ModelError(f"the offset at code 0 ({raw:g}) does not lie between +8 ({plus:g}) and -8 ({minus:g})")
    return abs(step), (1 if step > 0 else -1)


def percent(model, transistors):
    if not transistors > 0:
        raise ModelError(f"transistor access time {transistors} is no delay")
    return 100 * abs(model - transistors) / transistors


# Block runs

def hierarchy(top, skip=("colcore.sp",)):
    """A spice level with its includes written out, leaving out colcore, which the netlist holds extracted."""
    lines = []
    for line in Path(top).read_text().splitlines():
        found = re.match(r"(?i)^\.include\s+\"?([^\"\s]+)\"?", line)
        if found:
            name = Path(top).parent / found[1]
            if name.name not in skip:
                lines += hierarchy(name, skip).splitlines()
            continue
        lines.append(line)
    return "\n".join(lines)


def colgroup_instances(out="dout"):
    """The four column groups of parvis (colcore, its output latch and their wires) on the macro's nets."""
    lines = []
    for group in range(4):
        columns = range(4 * group, 4 * group + 4)
        bitlines = " ".join(f"bl{c}" for c in columns) + " " + " ".join(f"blb{c}" for c in columns)
        trims = " ".join(f"trim{5 * group + bit}" for bit in range(5))
        lines += [f"xcore{group} {bitlines} sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3",
                  f"+ preb wen d{group} sae tmr {trims} outp{group} outn{group} vdd 0 colcore",
                  f"xlatch{group} outp{group} outn{group} {out}{group} vdd 0 outlatch",
                  f"coutp{group} outp{group} 0 1.5f", f"coutn{group} outn{group} 0 1.5f"]
    return lines


CONTROL = """* PARVIS model bench: ctrl and rowdec timing of one read, with row 5 and the four column groups as their load
{header}
.include "{root}/spice/ctrl.sp"
.include "{root}/spice/rowdec.sp"
.include "{root}/spice/row16.sp"
.options klu method=gear bypass=1 acct

vdd vdd 0 {{vdd}}
vkit vkit 0 {{vdd}}
xctrl clk csb web tm addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ ra2 ra3 ra4 ra5 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ d0 d1 d2 d3 preb rden wren wen sae tmr vdd 0 ctrl
xrows ra2 ra3 ra4 ra5 rden wren
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 vdd 0 rowdec
xrow {bitlines} rd5 wr5 vdd 0 row16
{wires}
{groups}
{dout_loads}

* control lines across the four groups, as in parvis (estimates)
{control_wires}

{inputs}

{cells_ic}
.ic v(xlatch0.qi)=0 v(xlatch1.qi)=0 v(xlatch2.qi)=0 v(xlatch3.qi)=0

.save v(clk) v(ra2) v(rd5) v(sae) v(vdd)
.control
set num_threads=1
tran 1n {stop}n
rusage traniter
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level / 2
meas tran tclk when v(clk)=half rise=1 td={before}n
meas tran taddr when v(ra2)=half rise=1 td={before}n
meas tran trd when v(rd5)=half rise=1 td={before}n
meas tran tsae when v(sae)=half rise=1 td={before}n
meas tran tclose when v(rd5)=half fall=1 td={before}n
let t_clock_ns = (taddr - tclk) * 1e9
let t_decode_ns = (trd - taddr) * 1e9
let t_window_ns = (tsae - trd) * 1e9
let t_close_ns = (tclose - tsae) * 1e9
print t_clock_ns t_decode_ns t_window_ns t_close_ns
.endc
.end
"""


def control_deck(header_text):
    cycles = [Cycle("idle"), Cycle("read", *FIRST, 0)]
    columns = range(16)
    bitlines = " ".join(f"bl{c}" for c in columns) + " " + " ".join(f"blb{c}" for c in columns)
    wires = "* bitline wires, as in array16x16 (estimates)\n" + "\n".join(
        f"c{name}{c} {name}{c} 0 9.6f" for c in columns for name in ("bl", "blb"))
    control_wires = "\n".join(f"c{net} {net} 0 7.7f" for net in
                              ["preb", "wen", "sae", "tmr"] + [f"sel{i}" for i in range(4)] + [f"selb{i}" for i in range(4)])
    dout_loads = "\n".join(f"cload{bit} dout{bit} 0 20f" for bit in range(BITS))
    cells = "\n".join(f".ic v(xrow.xc{c}.q)={{{c % 2}*vdd}} v(xrow.xc{c}.qb)={{{1 - c % 2}*vdd}}" for c in columns)
    edge = PERIOD + EDGE
    return CONTROL.format(header=header_text, root=ROOT, bitlines=bitlines, wires=wires,
                          groups="\n".join(colgroup_instances()), dout_loads=dout_loads, control_wires=control_wires,
                          inputs="\n".join(stimulus.sources(cycles)), cells_ic=cells,
                          stop=f"{len(cycles) * PERIOD * 1e9:.1f}", before=f"{(edge - 1e-9) * 1e9:.4f}")


CELL = """* PARVIS model bench: read current of one cell, RD at vdd and at vdd less the read pass's budgeted Vt shift
{header}
.options acct
vsup vdd 0 {vdd}
vwr wr 0 0
vrd rd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xcell bl blb rd wr vdd 0 bitcell8t
vrdw rdw 0 {weak}
vblw blw 0 {vdd}
vblbw blbw 0 {vdd}
xweak blw blbw rdw wr vdd 0 bitcell8t
.ic v(xcell.q)=0 v(xcell.qb)={vdd} v(xweak.q)=0 v(xweak.qb)={vdd}
.save i(vbl) i(vblw) v(xcell.q) v(xweak.q)
.control
set num_threads=1
tran 10p 2n
rusage traniter
meas tran cell find i(vbl) at=2n
meas tran weak find i(vblw) at=2n
meas tran cell_q find v(xcell.q) at=2n
meas tran weak_q find v(xweak.q) at=2n
let i_cell_ua = -cell * 1e6
let i_budget_ua = -weak * 1e6
print i_cell_ua i_budget_ua cell_q weak_q
.endc
.end
"""


def cell_deck(header_text, vdd, shift_mv):
    return CELL.format(header=header_text, vdd=f"{vdd:g}", weak=f"{vdd - shift_mv * 1e-3:.6g}")


SENSE = """* PARVIS model bench: colcore's sense and latch delays at two held splits of each sign, and its line capacitance
{header}
.include "{root}/spice/ctrl.sp"
.include "{root}/spice/row16.sp"
.options acct

vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* control edges through ctrl's own drivers, timed as the trim bench times a read
vpreb preb_in 0 pwl({preb})
xpreb preb_in preb vdrv 0 preb_driver
vsae sae_in 0 pwl({sae})
vsaeoff saeoff_in 0 {vdd}

* column 0 selected, write driver off, code 0, test mode off
{selects}
xlow desel_in low vdrv 0 ctrl_inv

* split devices, as in the trim bench: held from the release until 0.5 ns before sae
vforce force_in 0 pwl({force})
xforce force_in forceb vdrv 0 ctrl_inv
* The capacitance core keeps its split device on and steps its source once the precharge has let go.
vforcec forcec_in 0 pwl(0 0 1.5n 0 1.6n {vdd})
xforcec forcec_in forcecb vdrv 0 ctrl_inv
vsplitc splitc 0 pwl(0 {line_high} 2n {line_high} 2.5n {line_low})

* The read core's cell opens through a row driver, on a row of 16 cells, while sae stays low.
vrden rden_in 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0)
xrden rden_in rden vdrv 0 ctrl_inv wn=3 wp=4
crden rden 0 9.6f
xrowdrv low low rden low rd_read wr_read vdd 0 rowdrv
xrow_read bl0_read bl1_read bl2_read bl3_read {far_bitlines} blb0_read blb1_read blb2_read blb3_read {far_bitlines_b}
+ rd_read wr_read vdd 0 row16
crd_read rd_read 0 7.7f
* The cell holds 1, so blb0 falls and the split dl - dlb is positive.
.ic v(xrow_read.xc0.q)={vdd} v(xrow_read.xc0.qb)=0
{far_wires}

{cores}

.save v(sae_rise) v(sae_fall) v(xcore_rise.dl) v(xcore_rise.dlb) v(xcore_fall.dl) v(xcore_fall.dlb)
+ v(outn_rise) v(outp_fall) v(q_rise) v(q_fall) v(blb0_line) i(vsplitc) v(rd_read) v(xcore_read.dl) v(xcore_read.dlb)
.end
"""

CORE = """* {name}
xsae_{name} {sae_in} sae_{name} vdrv 0 sae_driver
csae_{name} sae_{name} 0 7.7f
xcore_{name} bl0_{name} bl1_{name} bl2_{name} bl3_{name} blb0_{name} blb1_{name} blb2_{name} blb3_{name}
+ sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 preb wen d sae_{name} low low low low low low
+ outp_{name} outn_{name} vdd 0 colcore
xlatch_{name} outp_{name} outn_{name} q_{name} vdd 0 outlatch
coutp_{name} outp_{name} 0 1.5f
coutn_{name} outn_{name} 0 1.5f
* dout: a kit flop's D pin and 20 fF of wire, as in the macro benches
vkit_{name} vkit_{name} 0 {vdd}
xload_{name} low q_{name} 0 0 vkit_{name} vkit_{name} sampled_{name} sky130_fd_sc_hd__dfxtp_1
cq_{name} q_{name} 0 20f
.ic v(xlatch_{name}.qi)={start}
{cells}
{wires}
{split}"""


def core(name, vdd, sae_in, start, split, cells=16):
    rows = range(cells)
    cells = "\n".join(f"xcell_{name}{row} bl0_{name} blb0_{name} 0 0 vdd 0 bitcell8t" for row in rows)
    cells += "\n" + "\n".join(f".ic v(xcell_{name}{row}.{'qb' if row % 2 else 'q'})=0" for row in rows)
    wires = "\n".join(f"c{line}{c}_{name} {line}{c}_{name} 0 9.6f" for c in range(4) for line in ("bl", "blb"))
    return CORE.format(name=name, vdd=vdd, sae_in=sae_in, start=start, cells=cells, wires=wires, split=split)


def split_devices(name, gate, source_p, source_n):
    lines = []
    for line, source in (("bl0", source_p), ("blb0", source_n)):
        if source is None:
            continue
        lines.append(f"x{line}dev_{name} {line}_{name} {gate} {source} vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 "
                     "ad=0.2436 as=0.2436 pd=2.26 ps=2.26")
    return "\n".join(lines)


def sense_deck(header_text, vdd):
    """Three colcores: one whose inp side wins (q rises), one whose inn side wins (q falls), and one that holds sae low."""
    points = trim.edges(vdd, True)
    cores = [
        core("rise", vdd, "sae_in", 0, "vsplitrp splitrp 0 {0}\nvsplitrn splitrn 0 {0}\n".format(vdd)
             + split_devices("rise", "forceb", "splitrp", "splitrn")),
        core("fall", vdd, "sae_in", vdd, "vsplitfp splitfp 0 {0}\nvsplitfn splitfn 0 {0}\n".format(vdd)
             + split_devices("fall", "forceb", "splitfp", "splitfn")),
        core("line", vdd, "saeoff_in", vdd, split_devices("line", "forcecb", None, "splitc")),
        core("read", vdd, "saeoff_in", vdd, "", cells=15),
    ]
    far = range(4, 16)
    high, low = (vdd - step for step in LINE_STEP)
    return SENSE.format(header=header_text, root=ROOT, vdd=vdd, selects=trim.SELECTS.format(vdd=vdd),
                        preb=points["preb"], sae=points["sae"],
                        force=points["force"], line_high=f"{high:.6g}", line_low=f"{low:.6g}", cores="\n\n".join(cores),
                        far_bitlines=" ".join(f"far{c}" for c in far), far_bitlines_b=" ".join(f"farb{c}" for c in far),
                        far_wires="\n".join(f"c{name}{c} {name}{c} 0 9.6f" for c in far for name in ("far", "farb")))


SENSE_MEASURES = """meas tran tsae_rise when v(sae_rise)={half} rise=1
meas tran tsae_fall when v(sae_fall)={half} rise=1
meas tran splitp_rise find v(xcore_rise.dl) at=tsae_rise
meas tran splitn_rise find v(xcore_rise.dlb) at=tsae_rise
meas tran splitp_fall find v(xcore_fall.dl) at=tsae_fall
meas tran splitn_fall find v(xcore_fall.dlb) at=tsae_fall
meas tran tout_rise when v(outn_rise)={half} fall=1 td=2n
meas tran tout_fall when v(outp_fall)={half} fall=1 td=2n
meas tran tq_rise when v(q_rise)={half} rise=1 td=2n
meas tran tq_fall when v(q_fall)={half} fall=1 td=2n
meas tran line_before find v(blb0_line) at=1.9n
meas tran line_after find v(blb0_line) at=3.4n
meas tran line_charge integ i(vsplitc) from=1.9n to=3.4n
meas tran end_rise find v(q_rise) at=5.9n
meas tran end_fall find v(q_fall) at=5.9n
meas tran trd_read when v(rd_read)={half} rise=1
let tread_half = trd_read + {window_half}
let tread_end = trd_read + {window}
meas tran read_p1 find v(xcore_read.dl) at=tread_half
meas tran read_n1 find v(xcore_read.dlb) at=tread_half
meas tran read_p2 find v(xcore_read.dl) at=tread_end
meas tran read_n2 find v(xcore_read.dlb) at=tread_end"""


def line_slope(window_ns, first_mv, second_mv):
    """Slope (mV/ns) of the data-line split in a read, and its lag (ns) behind RD at 50%, from the split at half
    the window and at its end, extrapolated back along the slope to zero."""
    if not 0 < first_mv < second_mv:
        raise ModelError(f"the read core's split does not grow: {first_mv:g} then {second_mv:g} mV")
    slope = (second_mv - first_mv) / (window_ns / 2)
    return slope, window_ns - second_mv / slope


def same_split(model_mv, lines_mv, tolerance=0.005):
    """The model's split at sae, checked against the read core's data-line split at the same moment."""
    if not lines_mv > 0:
        raise ModelError(f"the read core's data-line split at sae is {lines_mv:g} mV")
    if abs(model_mv - lines_mv) > tolerance * lines_mv:
        raise ModelError(f"the model's split at sae ({model_mv:g} mV) is not the data-line split ({lines_mv:g} mV)")
    return model_mv


def seen_capacitance(current_ua, slope_mv_ns):
    """Capacitance (fF) that a current (uA) sees when it moves a line at this slope (mV/ns)."""
    if not slope_mv_ns > 0:
        raise ModelError(f"a split slope of {slope_mv_ns:g} mV/ns gives no capacitance")
    return 1e3 * current_ua / slope_mv_ns


def sense_runs(session, vdd, raw_mv, window_ns):
    """Sense and latch delays at each held split of both signs, and the line capacitance, from the sense deck."""
    half = f"{vdd / 2:.6g}"
    points, rise_latch, fall_latch, capacitances, slopes, lags, at_sae = [], [], [], [], [], [], []
    for split in SENSE_SPLITS:
        text = session.send(f"alter vsplitrn dc={vdd - split:.6g}", f"alter vsplitfp dc={vdd - split:.6g}",
                            "tran 20p 6n", "rusage traniter",
                            *SENSE_MEASURES.format(half=half, window=f"{window_ns:.6g}e-9",
                                                   window_half=f"{window_ns / 2:.6g}e-9").splitlines())
        value = {name: measured(text, name) for name in (
            "tsae_rise", "tsae_fall", "splitp_rise", "splitn_rise", "splitp_fall", "splitn_fall", "tout_rise",
            "tout_fall", "tq_rise", "tq_fall", "line_before", "line_after", "line_charge", "end_rise", "end_fall",
            "read_p1", "read_n1", "read_p2", "read_n2")}
        if not (value["end_rise"] > 0.8 * vdd and value["end_fall"] < 0.2 * vdd):
            raise ModelError(f"the sense runs at {split * 1e3:g} mV did not read 1 and 0")
        for sign in ("rise", "fall"):
            held = (value[f"splitp_{sign}"] - value[f"splitn_{sign}"]) * 1e3
            points.append((held - raw_mv, (value[f"tout_{sign}"] - value[f"tsae_{sign}"]) * 1e9))
        rise_latch.append((value["tq_rise"] - value["tout_rise"]) * 1e9)
        fall_latch.append((value["tq_fall"] - value["tout_fall"]) * 1e9)
        moved = value["line_before"] - value["line_after"]
        if moved < 0.5 * (LINE_STEP[1] - LINE_STEP[0]):
            raise ModelError(f"the capacitance line moved {moved * 1e3:.1f} mV, not {(LINE_STEP[1] - LINE_STEP[0]) * 1e3:g}")
        capacitances.append(abs(value["line_charge"]) / moved * 1e15)
        slope, lag = line_slope(window_ns, (value["read_p1"] - value["read_n1"]) * 1e3,
                                (value["read_p2"] - value["read_n2"]) * 1e3)
        slopes.append(slope)
        lags.append(lag)
        at_sae.append((value["read_p2"] - value["read_n2"]) * 1e3)
    sense, tau = fit_sense(points)
    return {"t_sense_ns": sense, "tau_sense_ns": tau,
            "t_latch_rise_ns": sum(rise_latch) / len(rise_latch), "t_latch_fall_ns": sum(fall_latch) / len(fall_latch),
            "c_charge_ff": sum(capacitances) / len(capacitances), "split_slope_mv_ns": sum(slopes) / len(slopes),
            "t_lag_ns": sum(lags) / len(lags), "split_sae_mv": sum(at_sae) / len(at_sae), "sense_points": points,
            "iterations": iterations(text)}


def offsets(session, vdd, temp):
    """Offset at codes 0, +8 and -8 in a read at the corner, by the trim bench's own trials and bisection, with the
    ratio k of line to source split at code 0."""
    bench = trim.Bench(session)

    def offset(code, guess, width, resolution):
        return bench.offset(vdd, temp, code, guess, width, resolution=resolution)

    # Offsets are data-line splits at sae. The step is about 1 to 3.5 mV an LSB on the lines over the corners,
    # so +8 starts from a wide bracket and -8 from the mirror of +8. A third of a millivolt at each end of the
    # 16 to 56 mV between them puts the step within 2%.
    found = bench.split(vdd, temp, 0, 0.0, 1.5e-3, resolution=trim.RESOLUTION)
    raw = found.line
    plus = offset(8, raw - 8 * 2e-3, 8e-3, 0.3e-3)
    minus = offset(-8, 2 * raw - plus, 1.5e-3, 0.3e-3)
    text = session.send("rusage traniter")
    return raw * 1e3, plus * 1e3, minus * 1e3, found.ratio, bench.trials, iterations(text)


# The macro on transistors

def macro_deck(header_text):
    lines = stimulus.macro("* PARVIS model bench: two words written and read in both polarities on the whole macro",
                           "model", newton=True)
    include = lines.index(".include ../spice/parvis.sp")
    lines[include:include + 1] = [header_text.rstrip(), hierarchy(ROOT / "spice" / "parvis.sp")]
    lines = [line for line in lines if not line.startswith("* Written by")]
    lines[lines.index(".options klu method=gear bypass=1 vntol=1e-4 abstol=1e-10")] += " acct"
    stop = len(CYCLES) * PERIOD
    probes = [f"v(dout{bit})" for bit in range(BITS)] + ["v(vdd)", "v(clk)", "v(xdut.sae)", "v(xdut.xgroup0.xcore.dl)",
                                                         "v(xdut.xgroup0.xcore.dlb)"]
    probes += sorted({f"v(xdut.rd{cycle.row})" for cycle in CYCLES if cycle.kind == "read"})
    lines += stimulus.sources(CYCLES) + [""] + preset_ic()
    lines += ["", ".save " + " ".join(probes), ".control", "set num_threads=1", f"tran 1n {stop * 1e9:.1f}n",
              "rusage traniter", "meas tran vdd_level find v(vdd) at=1n", "let half = vdd_level / 2"]
    lines += stimulus.checks(CYCLES)
    lines += stimulus.read_timing(CYCLES, DOUT_BEFORE)
    lines += ["let bit_errors = errors", "let access_ns = access * 1e9", "let split_mv = split * 1e3",
              "print bit_errors access_ns split_mv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def preset_ic():
    """The checkerboard in every cell and 0 in every output latch, with the second word in its cells."""
    row, column = SECOND
    lines = []
    for line in stimulus.checkerboard_ic():
        for bit in range(BITS):
            cell = f"xdut.xarray.xrow{row}.xc{4 * bit + column}"
            if line.startswith(f".ic v({cell}.q)="):
                one = (PRESET >> bit) & 1
                line = f".ic v({cell}.q)={{{one}*vdd}} v({cell}.qb)={{{1 - one}*vdd}}"
        lines.append(line)
    return lines


# The model in Icarus

def icarus_bench(parameters, budget_ua):
    """A bench that drives the model with the macro deck's cycles and prints each dout change and the splits."""
    overrides = ", ".join(f".{name}({value:.6g})" if isinstance(value, float) else f".{name}({value})"
                          for name, value in parameters.items())
    budget = {**parameters, "I_CELL_UA": budget_ua}
    budget_overrides = ", ".join(f".{name}({value:.6g})" if isinstance(value, float) else f".{name}({value})"
                                 for name, value in budget.items())
    steps = []
    for index, cycle in enumerate(CYCLES):
        pins = cycle.pins()
        address = sum(pins[f"addr{i}"] << i for i in range(6))
        data = sum(pins[f"din{i}"] << i for i in range(BITS))
        steps += [f"        #({index * PERIOD * 1e9:.4f} - $realtime);",
                  f"        csb = {pins['csb']}; web = {pins['web']}; tm = {pins['tm']}; addr = {address}; din = {data};",
                  f"        #({(index * PERIOD + EDGE) * 1e9:.4f} - $realtime) clk = 1;",
                  f"        $display(\"edge {index} %0.6f\", $realtime);",
                  f"        #({PERIOD / 2 * 1e9:.4f}) clk = 0;"]
    return f"""`timescale 1ns / 1ps
module model_bench;
    logic clk = 0, csb = 1, web = 1, tm = 0;
    logic [5:0] addr = 0;
    logic [3:0] din = 0;
    logic [19:0] trim = 0;
    wire [3:0] dout, dout_budget;

    parvis #({overrides}) nominal (.clk, .csb, .web, .tm, .addr, .din, .trim, .dout);
    parvis #({budget_overrides}) budget (.clk, .csb, .web, .tm, .addr, .din, .trim, .dout(dout_budget));

    initial begin
        nominal.memory[{SECOND[0] * 4 + SECOND[1]}] = 4'd{PRESET};
        budget.memory[{SECOND[0] * 4 + SECOND[1]}] = 4'd{PRESET};
    end

    always @(dout) $display("dout %b %0.6f", dout, $realtime);

    initial begin
{chr(10).join(steps)}
        #({PERIOD / 2 * 1e9:.4f});
        $display("model_split_mv = %0.4f", nominal.split_mv);
        $display("split_budget_mv = %0.4f", budget.split_mv);
        $finish;
    end
endmodule
"""


def run_model(parameters, budget_ua, folder):
    bench = folder / "model_bench.sv"
    bench.write_text(icarus_bench(parameters, budget_ua))
    binary = folder / "model_bench.vvp"
    for command in (["iverilog", "-g2012", "-o", str(binary), str(bench), str(MODEL)], ["vvp", "-n", str(binary)]):
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
        (folder / f"{Path(command[0]).name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise ModelError(f"{command[0]} exit {done.returncode}: {(done.stdout + done.stderr).strip()[-400:]}")
    return done.stdout


def model_access(text, cycles=CYCLES, before=DOUT_BEFORE):
    """Worst access (ns) in the model's output, timed as the rw bench times the transistors.

    Each read's bits that differ from the level the read before left are timed from the read's clock edge to the
    last change of that bit within the cycle, which must land on the expected level.
    """
    edges, changes = {}, []
    for line in text.splitlines():
        if found := re.fullmatch(r"edge (\d+) ([0-9.]+)", line.strip()):
            edges[int(found[1])] = float(found[2])
        elif found := re.fullmatch(r"dout ([01xzXZ]{4}) ([0-9.]+)", line.strip()):
            changes.append((float(found[2]), found[1].lower()))
    worst = None
    level = before
    for index, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        if index not in edges:
            raise ModelError(f"the model's output has no clock edge for cycle {index}")
        edge = edges[index]
        window = [(time, word) for time, word in changes if edge < time <= edge + PERIOD * 1e9]
        final = ([word for time, word in changes if time <= edge + PERIOD * 1e9] or ["xxxx"])[-1]
        for bit in range(BITS):
            expected = str((cycle.data >> bit) & 1)
            if final[BITS - 1 - bit] != expected:
                raise ModelError(f"the model reads dout{bit} = {final[BITS - 1 - bit]} in cycle {index}, not {expected}")
            if (level >> bit) & 1 == int(expected):
                continue
            away = [time for time, word in window if word[BITS - 1 - bit] != expected]
            settle = [time for time, word in window if word[BITS - 1 - bit] == expected and (not away or time > max(away))]
            if not settle:
                raise ModelError(f"the model's dout{bit} does not move after the edge of cycle {index}")
            worst = max(worst or 0.0, settle[0] - edge)
        level = cycle.data
    if worst is None:
        raise ModelError("no read moved a bit")
    return worst


# Bench

def parameters_from(blocks):
    raw = blocks["offset_raw_mv"]
    return {"T_CLOCK_NS": blocks["t_clock_ns"], "T_DECODE_NS": blocks["t_decode_ns"],
            "T_WINDOW_NS": blocks["t_window_ns"], "T_LAG_NS": blocks["t_lag_ns"], "I_CELL_UA": blocks["i_cell_ua"],
            "C_LINE_FF": blocks["c_line_ff"],
            "T_SENSE_NS": blocks["t_sense_ns"], "SPLIT_REF_MV": SPLIT_REF_MV, "TAU_SENSE_NS": blocks["tau_sense_ns"],
            "T_LATCH_RISE_NS": blocks["t_latch_rise_ns"], "T_LATCH_FALL_NS": blocks["t_latch_fall_ns"],
            "STEP_MV": blocks["step_mv"], "TRIM_POLARITY": blocks["trim_polarity"],
            "OFFSET0_MV": raw, "OFFSET1_MV": raw, "OFFSET2_MV": raw, "OFFSET3_MV": raw}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    folder = workdir()
    header_text = header()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    blocks, cost = {}, {}

    # ctrl and rowdec
    text = run(control_deck(header_text), "control")
    for name in ("t_clock_ns", "t_decode_ns", "t_window_ns", "t_close_ns"):
        blocks[name] = measured(text, name)
    cost["control"] = iterations(text)

    # bitcell8t, nominal and with the read pass's budgeted Vt shift. RD lowered by the shift gives the read pass
    # the gate drive of a device whose Vt is that much higher, leaving out the change of its body effect.
    width, length = read_pass(netlist)
    shift = BUDGET_SIGMAS * nfet_sigma_mv(width, length)
    text = run(cell_deck(header_text, vdd, shift), "cell")
    blocks["i_cell_ua"], blocks["i_budget_ua"] = measured(text, "i_cell_ua"), measured(text, "i_budget_ua")
    if not (measured(text, "cell_q") < 0.2 * vdd and measured(text, "weak_q") < 0.2 * vdd):
        raise ModelError("a cell under read lost its 0")
    blocks["read_pass_shift_mv"] = shift
    cost["cell"] = iterations(text)

    # colcore: offsets at codes 0, +8 and -8 as the trim bench reads them
    with Session(trim.deck(header_text, vdd), "trim") as session:
        raw, plus, minus, ratio, trials, cost["trim"] = offsets(session, vdd, temp)
    blocks["offset_raw_mv"], blocks["offset_plus8_mv"], blocks["offset_minus8_mv"] = raw, plus, minus
    blocks["trim_ratio_k"] = ratio
    blocks["step_mv"], blocks["trim_polarity"] = trim_step(raw, plus, minus)
    blocks["trim_trials"] = trials

    # colcore and outlatch: sense and latch delays, line capacitance
    with Session(sense_deck(header_text, vdd), "sense") as session:
        sense = sense_runs(session, vdd, raw, blocks["t_window_ns"])
    cost["sense"] = sense.pop("iterations")
    points = sense.pop("sense_points")
    blocks.update(sense)

    # The cell's current in a read is below its static figure (the far line sags and the near one falls), so
    # the model takes the capacitance that the static current sees at the split's own slope. The charged
    # capacitance is printed beside it.
    blocks["c_line_ff"] = seen_capacitance(blocks["i_cell_ua"], blocks["split_slope_mv_ns"])

    # the model
    parameters = parameters_from(blocks)
    text = run_model(parameters, blocks["i_budget_ua"], folder)
    access_model = model_access(text)
    split_model, split_budget = measured(text, "model_split_mv"), measured(text, "split_budget_mv")

    # The read budget's 60 mV is dl - dlb as sae crosses half of vdd, which is what the read core gives for the
    # nominal cell, and the budgeted split is that split scaled by the weak cell's current.
    same_split(split_model, blocks["split_sae_mv"])

    # the macro
    text = run(macro_deck(header_text), "macro")
    cost["macro"] = iterations(text)
    access_transistors = measured(text, "access_ns")
    errors = measured(text, "bit_errors")

    for name, value in blocks.items():
        print(f"{name} = {value:.6g}")
    for number, (value, delay) in enumerate(points):
        print(f"sense_input{number}_mv = {value:.4f}")
        print(f"sense_delay{number}_ns = {delay:.4f}")
    print(f"model_access_ns = {access_model:.4f}")
    print(f"transistor_access_ns = {access_transistors:.4f}")
    print(f"model_minus_transistor_ns = {access_model - access_transistors:.4f}")
    print(f"access_error_pct = {percent(access_model, access_transistors):.3f}")
    print(f"model_split_mv = {split_model:.3f}")
    print(f"split_budget_mv = {split_budget:.3f}")
    print(f"transistor_split_mv = {measured(text, 'split_mv'):.3f}")
    print(f"transistor_bit_errors = {errors:g}")
    for name, count in cost.items():
        print(f"iterations_{name} = {count}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    if errors != 0:
        raise ModelError(f"the macro read {errors:g} bits wrong")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ModelError, trim.TrimError, KeyError, OSError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
