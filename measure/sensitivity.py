"""Offset share of each device group of sense_amp: a fixed gate shift on one side, then the input offset bisected."""

import argparse
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from measure.ngspice import Session, SimulationError, measured
from measure.trim import NOMINAL, ROOT, STEP, Bench, TrimError, deck, edges

SHIFT = 10e-3
RESOLUTION = 10e-6
LEAVES = ["precharge", "colmux4", "wrdrv", "outlatch", "bitcell8t"]
KIT = "sky130A/libs.tech/combined"

# Wiring of the drawn core's switching nets (fF), from its extraction. dl and dlb already carry 3 fF in
# spice/colcore.sp, so they get the rest here.
WIRING = {"dp": 19.4, "dn": 19.5, "tail": 23.8, "outp": 9.3, "outn": 9.6, "inp": 20.3, "inn": 20.3}

# Devices on the inp side of each group; the gate of every one of them moves up by SHIFT.
GROUPS = {
    "input pair": r"XMINP\d*",
    "latch NMOS": r"XMLATP\d*",
    "latch PMOS": r"XMPLATP",
    "reset of outp": r"XMRSTOUTP",
    "reset of dp": r"XMRSTDP",
    "trim fingers": r"XMFP(\d_\d+|H)",
    "trim switches": r"XMSP(\d_\d+|H)",
    "decode NMOS": r"XMN[AB]_ENP(\d|H)",
    "decode PMOS": r"XMP[AB]_ENP(\d|H)",
}

# The same in the other leaves, on bl0, dl and outp: (leaf, devices, colcore instance). The shifted leaf goes
# in as a renamed copy that only this instance uses, so the unselected columns keep their own. A leaf with no
# instance here is shifted wherever the trim deck places it: the output latch once, the cells of column 0 all.
OUTSIDE = {
    "precharge": ("precharge", r"XMPBL", "xpre0"),
    "mux NMOS": ("colmux4", r"XMNT0", "xmux"),
    "mux PMOS": ("colmux4", r"XMPT0", "xmux"),
    "write driver NMOS": ("wrdrv", r"XMNDL[ED]", "xwrite"),
    "write driver PMOS": ("wrdrv", r"XMPDL[ED]", "xwrite"),
    "output latch NMOS": ("outlatch", r"XMNIP1", None),
    "output latch PMOS": ("outlatch", r"XMPIP1", None),
    "cell access": ("bitcell8t", r"XM(RD|WR)1", None),
}

# Groups in an extracted colcore, whose devices have no schematic names: (type, gate, source and drain nets).
EXTRACTED = {
    "input pair": ("nfet", "dl", {"xsense_dp", "xsense_tail"}),
    "latch NMOS": ("nfet", "outp", {"outn", "xsense_dp"}),
    "mux PMOS": ("pfet", "selb0", {"bl0", "dl"}),
    "mux NMOS": ("nfet", "sel0", {"bl0", "dl"}),
}

REFERENCE = NOMINAL
ENDS = (-40.0, 125.0)


class SensitivityError(RuntimeError):
    pass


def vt_sigma(kind, width, length):
    """The kit's Vt sigma (mV) of one device, W and L in um, small-device factor included for nfet_01v8."""
    area = width * length
    if kind == "nfet":
        return 3.356 / math.sqrt(area) * (0.064 / length + 0.992) * (0.245 / width + 0.965) * (0.056 / area + 0.999)
    if kind == "pfet":
        return 5.856 / math.sqrt(area)
    raise SensitivityError(f"no mismatch model for {kind}")


def devices(netlist, pattern):
    """(name, kind, W, L) of every device whose name matches, from a flat subcircuit with continuation lines."""
    joined = re.sub(r"\n\+", " ", netlist)
    found = []
    for line in joined.splitlines():
        fields = line.split()
        if not fields or not re.fullmatch(pattern, fields[0], re.I):
            continue
        kind = re.search(r"sky130_fd_pr__([np]fet)_01v8", line)
        width = re.search(r"\bW=([\d.]+)", line, re.I)
        length = re.search(r"\bL=([\d.]+)", line, re.I)
        if not (kind and width and length):
            raise SensitivityError(f"no device type, W or L in: {line[:80]}")
        found.append((fields[0], kind[1], float(width[1]), float(length[1])))
    if not found:
        raise SensitivityError(f"no device matches {pattern}")
    return found


def side_sigma(group):
    """Vt sigma (mV) of one side of a group, its parallel devices weighted by W/L."""
    weights = [width / length for _, _, width, length in group]
    spread = sum((weight * vt_sigma(kind, width, length)) ** 2
                 for weight, (_, kind, width, length) in zip(weights, group))
    return math.sqrt(spread) / sum(weights)


def shifted(netlist, pattern, shift=SHIFT):
    """The netlist with a source of shift volts in series with the gate of every matching device."""
    lines = netlist.splitlines()
    gates = set()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and re.fullmatch(pattern, fields[0], re.I):
            gates.add(fields[2])
            fields[2] = f"{fields[2]}_shifted"
            lines[index] = " ".join(fields)
    if not gates:
        raise SensitivityError(f"no device matches {pattern}")
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not ends:
        raise SensitivityError("the netlist has no .ends")
    sources = [f"vshift_{gate} {gate}_shifted {gate} {shift:g}" for gate in sorted(gates)]
    return "\n".join(lines[:ends[0]] + sources + lines[ends[0]:]) + "\n"


def wired(netlist, wiring=WIRING):
    """The netlist with a capacitor to vss on each wired node, so that the schematic loads like the drawn core."""
    ends = [index for index, line in enumerate(netlist.splitlines()) if line.lower().startswith(".ends")]
    if not ends:
        raise SensitivityError("the netlist has no .ends")
    lines = netlist.splitlines()
    caps = [f"cwire_{node} {node} vss {value:g}f" for node, value in wiring.items()]
    return "\n".join(lines[:ends[0]] + caps + lines[ends[0]:]) + "\n"


def factors(offsets, shift=SHIFT):
    """Gain from a group's Vt to the line offset. A higher gate on the inp side acts as a lower Vt."""
    base = offsets["none"]
    return {group: (base - value) / shift for group, value in offsets.items() if group != "none"}


def start_up(folder):
    """The ngspice start-up file that signoff gives a sky130 run, so that a command run alone parses alike."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def corners(path=ROOT / "signoff/parvis.limits.toml"):
    with open(path, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def model_header(corner):
    """The corner's models with mismatch off, as signoff sets them up."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    process = corner["process"]
    rescap = f"res_{corner.get('res', 'typical')}__cap_{corner.get('cap', 'typical')}"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in [f"continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
                 "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                 "continuous/models_resistors.spice", "continuous/models_capacitors.spice", f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]:
        if not (kit / name).exists():
            raise SensitivityError(f"the kit has no {kit / name}")
        lines.append(f".include {kit / name}")
    lines.append(f".temp {corner['temp']}")
    return "\n".join(lines) + "\n"


def leaf(name):
    path = ROOT / "build/xschem" / f"{name}.spice"
    if not path.exists():
        raise SensitivityError(f"{path} is missing; run make netlists")
    return path.read_text()


def redirected(text, name, instance, colcore):
    """The leaf renamed to NAME_shifted, and colcore with only that instance placing the copy."""
    copy, count = re.subn(rf"(?im)^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{name}_shifted", text)
    if count != 1:
        raise SensitivityError(f"the netlist holds {count} subcircuits named {name}")
    placed, count = re.subn(rf"(?im)^({re.escape(instance)}\s.*\s){re.escape(name)}\s*$", rf"\g<1>{name}_shifted",
                            colcore)
    if count != 1:
        raise SensitivityError(f"colcore places {name} as {instance} {count} times")
    return copy, placed


def connected(netlist, kind, gate, ends):
    """A pattern for the devices of this type with this gate between exactly these two nets, in a flat netlist."""
    names = []
    for line in re.sub(r"\n\+", " ", netlist).splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and f"__{kind}_01v8" in fields[5]:
            if fields[2] == gate and {fields[1], fields[3]} == set(ends):
                names.append(re.escape(fields[0]))
    if not names:
        raise SensitivityError(f"no {kind} with gate {gate} between {' and '.join(sorted(ends))}")
    return "|".join(names)


def flat(netlist):
    return re.search(r"(?im)^\.subckt\s+colcore\s", netlist) is not None


def cells(sense_amp, shift=None, amount=SHIFT):
    """Every leaf that the trim deck needs. shift is (leaf, devices, instance) to put a gate shift into one instance.

    A netlist that holds colcore itself, as extracted, stands in for the amplifier and colcore's SPICE level.
    """
    if flat(sense_amp):
        core = shifted(sense_amp, shift[1], amount) if shift else sense_amp
        return "\n".join([leaf("outlatch"), leaf("bitcell8t"), core])
    texts = {name: leaf(name) for name in LEAVES}
    # the trim deck takes colcore from the netlist it is given, so its SPICE level goes in here
    colcore = (ROOT / "spice/colcore.sp").read_text()
    extra = []
    if shift:
        name, pattern, instance = shift
        if name not in LEAVES:
            raise SensitivityError(f"{name} is no leaf of the trim deck")
        if instance:
            copy, colcore = redirected(shifted(texts[name], pattern, amount), name, instance, colcore)
            extra.append(copy)
        else:
            texts[name] = shifted(texts[name], pattern, amount)
    return "\n".join(list(texts.values()) + extra + [sense_amp, colcore])


def session(netlist, corner, folder, name, shift=None, amount=SHIFT):
    """An ngspice session on the trim deck with this sense_amp netlist, at the corner's models."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells(netlist, shift, amount))
    text = deck(model_header(corner) + f'.include "{folder / "cells.spice"}"\n') + ".option num_threads=1\n"
    return Session(text, name, folder)


def offset(job):
    """The offset (V) at each (vdd, temp) point, code 0, in a read, all in one session, with the ratio k of line
    to source split there."""
    group, netlist, shift, amount, corner, folder, points = job
    with session(netlist, corner, folder, "sensitivity", shift, amount) as running:
        bench = Bench(running)
        found = {point: bench.split(*point, 0, 0.0, 1.5e-3, resolution=RESOLUTION) for point in points}
        lines = {point: split.line for point, split in found.items()}
        return group, lines, {point: split.ratio for point, split in found.items()}


def point(text):
    """(vdd, temp) from text such as 1.62,-40."""
    fields = text.split(",")
    try:
        vdd, temp = (float(field) for field in fields)
    except ValueError:
        raise SensitivityError(f"no supply and temperature in {text!r}; give them as 1.62,-40") from None
    if not (1.0 <= vdd <= 2.2 and -60 <= temp <= 160):
        raise SensitivityError(f"{vdd:g} V, {temp:g} C is outside what the models cover")
    return vdd, temp


def points(corner, at=(), ends=False):
    """The conditions to run: the corner's own without --at or --ends, else the reference and the ones asked for."""
    if not at and not ends:
        return [(float(corner["vdd"]), float(corner["temp"]))]
    found = [REFERENCE] + list(at) + ([(float(corner["vdd"]), temp) for temp in ENDS] if ends else [])
    return list(dict.fromkeys(found))


def factors_at(offsets, shift=SHIFT):
    """Each group's factor at each point, from {group: {point: offset}} with "none" for the run without a shift."""
    conditions = offsets["none"].keys()
    found = {group: {} for group in offsets if group != "none"}
    for condition in conditions:
        missing = [group for group in offsets if condition not in offsets[group]]
        if missing:
            raise SensitivityError(f"no offset of {missing[0]} at {condition[0]:g} V, {condition[1]:g} C")
        for group, factor in factors({group: values[condition] for group, values in offsets.items()}, shift).items():
            found[group][condition] = factor
    return found


def drift_sigma(side, before, after):
    """Sigma (mV) of the raw offset's move between two conditions that one group brings, from its side sigma (mV)."""
    return math.sqrt(2) * side * abs(after - before)


def largest(drifts):
    """The group with the largest drift sigma, from {group: sigma}."""
    if not drifts:
        raise SensitivityError("no drift to compare")
    return max(drifts, key=lambda group: drifts[group])


def drift_table(sides, found, reference=REFERENCE):
    """Markdown rows: group, side sigma, factor at each point, drift sigma from the reference to each other point."""
    conditions = list(next(iter(found.values())))
    if reference not in conditions:
        raise SensitivityError(f"no run at the reference {reference[0]:g} V, {reference[1]:g} C")
    others = [condition for condition in conditions if condition != reference]
    label = [f"{vdd:g} V, {temp:g} C" for vdd, temp in conditions]
    rows = ["| Group | Vt sigma a side (mV) | " + " | ".join(f"Factor at {text}" for text in label)
            + "".join(f" | Drift sigma to {vdd:g} V, {temp:g} C (mV)" for vdd, temp in others) + " |",
            "|---" * (2 + len(conditions) + len(others)) + "|"]
    totals = {condition: 0.0 for condition in others}
    drifts = {condition: {} for condition in others}
    for group, factors_here in found.items():
        moves = []
        for condition in others:
            drift = drift_sigma(sides[group], factors_here[reference], factors_here[condition])
            drifts[condition][group] = drift
            totals[condition] += drift ** 2
            moves.append(f"{drift:.2f}")
        values = [f"{factors_here[condition]:+.3f}" for condition in conditions]
        rows.append(f"| {group} | {sides[group]:.2f} | " + " | ".join(values + moves) + " |")
    rows.append("| all | | " + " | ".join([""] * len(conditions) + [f"{math.sqrt(totals[c]):.2f}" for c in others]) + " |")
    for condition in others:
        rows.append(f"\nlargest drift to {condition[0]:g} V, {condition[1]:g} C: {largest(drifts[condition])}")
    return "\n".join(rows)


# (vdd, temp, code, tm) of each offset that the step figures need
STEP_POINTS = [(1.8, 27.0, 8, False), (1.8, 27.0, -8, False), (1.8, 27.0, 0, False), (1.8, 27.0, 0, True),
               (1.8, -40.0, 8, False), (1.8, -40.0, -8, False), (1.8, 125.0, 8, False), (1.8, 125.0, -8, False),
               (1.62, 27.0, 8, False), (1.62, 27.0, -8, False), (1.98, 27.0, 8, False), (1.98, 27.0, -8, False)]


def held(job):
    """The offset (V) of one (vdd, temp, code, tm) point with the split on the lines, no mismatch, and the ratio k
    of line to source split there."""
    point, netlist, corner, folder = job
    vdd, temp, code, tm = point
    with session(netlist, corner, folder, "step") as running:
        found = Bench(running).split(vdd, temp, code, 0.0, 12e-3, tm=tm, resolution=RESOLUTION)
        return point, found.line, found.ratio


def step_figures(offsets):
    """Step per LSB (mV) at each supply and temperature, and the half unit's weight in LSB at 1.8 V and 27 C."""
    steps = {}
    for vdd, temp, code, _ in STEP_POINTS:
        if code == 8:
            steps[(vdd, temp)] = (offsets[(vdd, temp, -8, False)] - offsets[(vdd, temp, 8, False)]) / 16 * 1e3
    # tm high with sign 0 puts the half unit on the inn side, which raises the offset
    half = (offsets[(1.8, 27.0, 0, True)] - offsets[(1.8, 27.0, 0, False)]) * 1e3 / steps[(1.8, 27.0)]
    return steps, half


def charge(netlist, corner, folder):
    """colcore's supply charge (fC) over one test-mode read cycle, and that of the sae driver."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells(netlist))
    text = deck(model_header(corner) + f'.include "{folder / "cells.spice"}"\n', corner["vdd"])
    vdd = corner["vdd"]
    start = edges(vdd, False)
    cycle = {f"vpreb preb_in 0 pwl({start['preb']})": f"vpreb preb_in 0 pwl({start['preb']} 11n 0 11.1n {vdd:g})",
             f"vsae sae_in 0 pwl({start['sae']})": f"vsae sae_in 0 pwl({start['sae']} 11n 0 11.1n {vdd:g})",
             ".save v(outp) v(outn) v(q)": ".save i(vsup) i(vsaedrv) v(outp) v(outn) v(q)"}
    for old, new in cycle.items():
        if old not in text:
            raise SensitivityError(f"the trim deck has no line {old}")
        text = text.replace(old, new)
    measures = (".meas tran q_core integ i(vsup) from=0.5n to=20.5n\n"
                ".meas tran q_sae integ i(vsaedrv) from=0.5n to=20.5n\n")
    text = text.replace(".end\n", measures + ".option num_threads=1\n.end\n")
    with Session(text, "charge", folder) as session:
        output = session.send(f"option temp={corner['temp']:g}", f"tran {STEP} 20.6n")
    return -measured(output, "q_core") * 1e15, -measured(output, "q_sae") * 1e15


def members(group, netlist):
    """The devices of a group on the inp side, from the sense_amp netlist or from its own leaf."""
    if flat(netlist):
        if group not in EXTRACTED:
            raise SensitivityError(f"no group {group} in an extracted colcore")
        return devices(netlist, connected(netlist, *EXTRACTED[group]))
    if group in GROUPS:
        return devices(netlist, GROUPS[group])
    if group in OUTSIDE:
        name, pattern, _ = OUTSIDE[group]
        return devices(leaf(name), pattern)
    raise SensitivityError(f"no group {group}")


def table(netlist, found):
    """Markdown rows: group, devices a side, size, Vt sigma a device, factor, offset sigma. Then the total."""
    rows = ["| Group | Devices a side | W/L (um) | Vt sigma a device (mV) | Factor | Offset sigma (mV) |",
            "|---|---|---|---|---|---|"]
    total = 0.0
    for group, factor in found.items():
        found_devices = members(group, netlist)
        share = abs(factor) * math.sqrt(2) * side_sigma(found_devices)
        total += share ** 2
        sizes = sorted({f"{width:g}/{length:g}" for _, _, width, length in found_devices})
        sigmas = sorted({f"{vt_sigma(kind, width, length):.2f}" for _, kind, width, length in found_devices})
        rows.append(f"| {group} | {len(found_devices)} | {', '.join(sizes)} | {', '.join(sigmas)} | {abs(factor):.3f} | {share:.2f} |")
    rows.append(f"| all | | | | | {math.sqrt(total):.2f} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", default=None, help="corner name (repeat); default tt")
    parser.add_argument("--netlist", default=str(ROOT / "build/xschem/sense_amp.spice"))
    parser.add_argument("--folder", default=str(ROOT / "build/sensitivity"))
    parser.add_argument("--charge", action="store_true", help="also print the charge per test-mode read")
    parser.add_argument("--steps", action="store_true", help="also print the step per LSB and the half unit")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--no-groups", action="store_true", help="skip the group factors")
    parser.add_argument("--wiring", action="store_true", help="add the drawn core's wiring to the amplifier")
    parser.add_argument("--extracted", help="an extracted colcore to run in place of the schematic")
    parser.add_argument("--at", action="append", type=point, default=[], metavar="VDD,TEMP",
                        help="run the groups at 1.8 V, 27 C and at this supply and temperature too (repeat)")
    parser.add_argument("--group", action="append", default=None,
                        help="run only this group and the run without a shift (repeat)")
    parser.add_argument("--shift", type=float, default=SHIFT * 1e3, help="gate shift (mV); default 10")
    parser.add_argument("--ends", action="store_true",
                        help="run the groups at 1.8 V, 27 C and at -40 and 125 C at the corner's supply")
    arguments = parser.parse_args(argv)

    netlist = Path(arguments.extracted or arguments.netlist).read_text()
    if arguments.extracted and (arguments.wiring or arguments.steps or arguments.charge or not flat(netlist)):
        raise SensitivityError("an extracted colcore runs alone, as a flat .subckt colcore with its own wiring")
    if arguments.wiring:
        netlist = wired(netlist)
    arguments.folder = str(Path(arguments.folder).resolve())
    start_up(Path(arguments.folder))
    known = corners()
    for name in arguments.corner or ["tt"]:
        if name not in known:
            raise SensitivityError(f"no corner {name}")
        corner = known[name]
        folder = Path(arguments.folder) / name
        conditions = points(corner, arguments.at, arguments.ends)
        print(f"## {name}, {corner['vdd']:g} V, {corner['temp']:g} C")
        if not arguments.no_groups:
            amount = arguments.shift * 1e-3
            if not 0 < amount <= 0.2:
                raise SensitivityError(f"a gate shift of {arguments.shift:g} mV is outside 0 to 200 mV")
            if arguments.extracted:
                groups = {"none": (netlist, None)}
                groups.update({group: (netlist, ("colcore", connected(netlist, *wanted), None))
                               for group, wanted in EXTRACTED.items()})
            else:
                groups = {group: (netlist if group == "none" else shifted(netlist, pattern, amount), None)
                          for group, pattern in [("none", None)] + list(GROUPS.items())}
                groups.update({group: (netlist, place) for group, place in OUTSIDE.items()})
            if arguments.group:
                unknown = [group for group in arguments.group if group not in groups]
                if unknown:
                    raise SensitivityError(f"no group {unknown[0]}")
                groups = {group: groups[group] for group in ["none"] + arguments.group}
            jobs = [(group, text, place, amount, corner, folder / re.sub(r"\W+", "_", group), conditions)
                    for group, (text, place) in groups.items()]
            with ProcessPoolExecutor(arguments.jobs) as pool:
                done = list(pool.map(offset, jobs))
            offsets = {group: values for group, values, _ in done}
            ratios = {group: values for group, _, values in done}
            found = factors_at(offsets, amount)
            for condition in conditions:
                print(f"\n### {condition[0]:g} V, {condition[1]:g} C, offset at code 0: "
                      f"{offsets['none'][condition] * 1e3:.3f} mV, k = {ratios['none'][condition]:.3f}\n")
                print(table(netlist, {group: values[condition] for group, values in found.items()}))
            if len(conditions) > 1:
                sides = {group: side_sigma(members(group, netlist)) for group in found}
                print("\n### Drift\n")
                print(drift_table(sides, found))
        if arguments.steps:
            jobs = [(point, netlist, corner, folder / "step_{}_{}_{}_{}".format(*point)) for point in STEP_POINTS]
            with ProcessPoolExecutor(arguments.jobs) as pool:
                done = list(pool.map(held, jobs))
            steps, half = step_figures({point: line for point, line, _ in done})
            ratios = {point: ratio for point, _, ratio in done}
            print("\n| Supply (V) | Temperature (C) | Step (mV/LSB) | Change from 1.8 V, 27 C at 12 mV (mV) | k at codes +8, -8 |")
            print("|---|---|---|---|---|")
            for (vdd, temp), step in steps.items():
                change = 12.0 * (step / steps[(1.8, 27.0)] - 1)
                print(f"| {vdd:g} | {temp:g} | {step:.3f} | {change:+.2f} | "
                      f"{ratios[(vdd, temp, 8, False)]:.3f}, {ratios[(vdd, temp, -8, False)]:.3f} |")
            print(f"\nhalf unit: {half:.2f} LSB")
        if arguments.charge:
            core, sae = charge(netlist, corner, folder / "charge")
            print(f"\ncharge per test-mode read: colcore {core:.1f} fC, sae driver {sae:.1f} fC")
        print()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, TrimError, SensitivityError, OSError) as failure:
        print(f"sensitivity failed: {failure}", file=sys.stderr)
        sys.exit(1)
