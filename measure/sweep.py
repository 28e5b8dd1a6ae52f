"""Pull-up sweep of bitcell8t, run by hand from the project's root after `make netlists`."""

import argparse
import os
import re
import sys
from pathlib import Path

from measure import ngspice, qcrit, snm

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sweep"

CORNERS = {
    "ss": ("ss", 1.62, 125, "high"),
    "ff": ("ff", 1.98, 125, "low"),
    "sf_cold": ("sf", 1.62, -40, "typ"),
    "sf_hot": ("sf", 1.62, 125, "typ"),
}

WIDTHS = (0.42, 0.6, 0.84, 1.0, 1.25, 1.5, 1.75, 2.0, 2.25)
LENGTHS = (0.15, 0.18, 0.2, 0.25)

# Pessimistic write: the pass device on the written side 40 mV high in Vt, the pull-up that fights it 40 mV low
SHIFT = 0.04


def section(path, name):
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner):
    """The kit's models for one corner, written out so that ngspice skips its slow .lib parse."""
    process, vdd, temp, passives = CORNERS[corner]
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    lines = list(section(kit / "sky130.lib.spice", process))
    if passives != "typ":
        text = "\n".join(lines).replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        lines = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}").split("\n")
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    path = OUT / f"header_{corner}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def variant(width, length, pessimistic=False):
    """bitcell8t with both pull-ups at width and length; pessimistic shifts the q side as in a bad write."""
    text = (ROOT / "build" / "xschem" / "bitcell8t.spice").read_text()
    for name in ("XMPU1", "XMPU2"):
        text, found = re.subn(rf"(?m)^({name} .*?)\bL=\S+ W=\S+", rf"\g<1>L={length} W={width}", text)
        if found != 1:
            raise ngspice.SimulationError(f"no {name} with L and W in the bitcell8t netlist")
    if pessimistic:
        text = text.replace("XMWR1 bl wr q vss", "XMWR1 bl wr_shifted q vss")
        text = text.replace("XMPU1 q qb vdd vdd", "XMPU1 q qb_shifted vdd vdd")
        shifts = f"vshift_wr wr wr_shifted {SHIFT}\nvshift_pu qb qb_shifted {SHIFT}\n"
        text = text.replace("\n.ends", "\n" + shifts + ".ends")
        if "wr_shifted q" not in text or "qb_shifted vdd" not in text:
            raise ngspice.SimulationError("the bitcell8t netlist has other device lines than the sweep expects")
    tag = f"w{width:g}_l{length:g}" + ("_pessimistic" if pessimistic else "")
    path = OUT / f"bitcell8t_{tag}.spice"
    path.write_text(text)
    return path, tag


def prelude(corner, *netlists):
    return "".join(f'.include "{path}"\n' for path in (header(corner), *netlists))


def qcrit_fc(cell, netlist, folder):
    return qcrit.charge_fc(qcrit.simulate(cell, prelude("ss", netlist), folder))


def butterfly(netlist, corner, folder):
    """Read and half-select SNM in mV from the snm bench's deck at one corner, nominal."""
    folder.mkdir(parents=True, exist_ok=True)
    title, body = (ROOT / "benches" / "snm.sp").read_text().split("\n", 1)
    ngspice.run(f"{title}\n{prelude(corner, netlist)}{body}", "snm", folder)
    return {condition: 1000 * snm.condition_snm(folder, condition) for condition in ("read", "hs")}


def leakage_na(netlist, folder):
    deck = f"""* cell leakage in hold, bitlines at vdd
{prelude("ff", netlist)}
vdd vdd 0 {{vdd}}
vbl bl 0 {{vdd}}
vblb blb 0 {{vdd}}
xcell bl blb 0 0 vdd 0 bitcell8t
.nodeset v(xcell.q)={{vdd}} v(xcell.qb)=0
.control
op
let leak_na = -(i(vdd) + i(vbl) + i(vblb)) * 1e9
let split = v(xcell.q) - v(xcell.qb)
print leak_na split
.endc
"""
    text = ngspice.run(deck, "leakage", folder)
    if ngspice.figure(text, "split") < 1.5:
        raise ngspice.SimulationError(f"{folder}: the leakage cell did not hold its state")
    return ngspice.figure(text, "leak_na")


def write_margin_mv(netlist, folder, name):
    """The bitline level at which the cell flips on a slow ramp, RD and WR high, at sf, 1.62 V and -40 C."""
    deck = f"""* static write margin: bl ramps slowly down with RD and WR high
{prelude("sf_cold", netlist)}
vdd vdd 0 {{vdd}}
vbl bl 0 pwl(0 {{vdd}} 1n {{vdd}} 201n -0.5)
vblb blb 0 {{vdd}}
vrd rd 0 {{vdd}}
vwr wr 0 {{vdd}}
xcell bl blb rd wr vdd 0 bitcell8t
.ic v(xcell.q)={{vdd}} v(xcell.qb)=0
.tran 0.1n 201n 0 0.2n
.meas tran q_end find v(xcell.q) at=200n
.meas tran flip_bl find v(bl) when v(xcell.q)=v(xcell.qb)
"""
    try:
        text = ngspice.run(deck, name, folder)
    except ngspice.SimulationError:
        return None
    return 1000 * ngspice.figure(text, "flip_bl")


def point(width, length, q6t):
    netlist, tag = variant(width, length)
    worst, _ = variant(width, length, pessimistic=True)
    folder = OUT / tag
    folder.mkdir(parents=True, exist_ok=True)
    q8t = qcrit_fc("bitcell8t", netlist, folder)
    margins = [butterfly(netlist, corner, folder / corner) for corner in ("sf_cold", "sf_hot")]
    return {
        "width": width,
        "length": length,
        "q8t": q8t,
        "ratio": q8t / q6t,
        "read": min(margin["read"] for margin in margins),
        "hs": min(margin["hs"] for margin in margins),
        "leak": leakage_na(netlist, folder),
        "write": write_margin_mv(netlist, folder, "write"),
        "write_worst": write_margin_mv(worst, folder, "write_pessimistic"),
    }


def table(rows, q6t):
    def level(value):
        return "no flip" if value is None else f"{value:.0f}"

    lines = [
        f"6T reference Qcrit at ss: {q6t:.2f} fC",
        "",
        "| PU W (um) | PU L (um) | Qcrit 8T (fC) | ratio | read SNM (mV) | HS SNM (mV) | cell leakage (nA) | 256 cells (uA) | write bl (mV) | pessimistic write bl (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row['width']:g} | {row['length']:g} | {row['q8t']:.2f} | {row['ratio']:.2f} | {row['read']:.0f} | {row['hs']:.0f} "
            f"| {row['leak']:.2f} | {256 * row['leak'] / 1000:.2f} | {level(row['write'])} | {level(row['write_worst'])} |"
        )
    return "\n".join(lines) + "\n"


def numbers(text):
    return tuple(float(word) for word in text.split(","))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--widths", type=numbers, default=WIDTHS)
    parser.add_argument("--lengths", type=numbers, default=LENGTHS)
    arguments = parser.parse_args(argv)

    # ngspice settings as signoff gives them: one thread, and the kit's HSPICE compatibility
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    os.environ["SPICE_USERINIT_DIR"] = str(OUT)
    reference = OUT / "reference"
    reference.mkdir(exist_ok=True)
    try:
        q6t = qcrit_fc("bitcell6t", ROOT / "build" / "xschem" / "bitcell6t.spice", reference)
        rows = []
        for length in arguments.lengths:
            for width in arguments.widths:
                rows.append(point(width, length, q6t))
                print(f"done W {width:g} L {length:g}", file=sys.stderr)
    except (ngspice.SimulationError, snm.CurveError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    text = table(rows, q6t)
    (OUT / "table.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
