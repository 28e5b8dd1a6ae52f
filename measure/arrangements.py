"""Trim unit arrangements of sense_amp that the design was chosen from, written as flat netlists for measure.sensitivity."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BITS = ["0", "1", "2", "3", "h"]


class ArrangementError(RuntimeError):
    pass


def nfet(name, drain, gate, source, width, length):
    return (f"X{name} {drain} {gate} {source} vss sky130_fd_pr__nfet_01v8 L={length:g} W={width:g} nf=1 "
            f"ad={width * 0.29:.4f} as={width * 0.29:.4f} pd={2 * (width + 0.29):.4f} ps={2 * (width + 0.29):.4f}")


def pfet(name, drain, gate, source, width, length):
    return (f"X{name} {drain} {gate} {source} vdd sky130_fd_pr__pfet_01v8 L={length:g} W={width:g} nf=1 "
            f"ad={width * 0.29:.4f} as={width * 0.29:.4f} pd={2 * (width + 0.29):.4f} ps={2 * (width + 0.29):.4f}")


# Every arrangement shares the pair (four 4/0.4 a side), the 1/0.5 tail, the latch and the resets of the
# present amplifier. What changes is how a trim unit reaches dp or dn.
#   fingers: W, L and count of the fingers of each bit (h is the half unit)
#   switch: n for an NMOS drain switch on the enable, p for a PMOS on the inverted enable, and its W of one unit
#   balance: an identical switch onto the other side's node, over a device like the finger with its gate at vss
#   tail_reset, node_reset: PMOS on sae that pull the tail and every unit node to vdd during the precharge
UNITS = {bit: (0.42, 0.3, 1 << int(bit)) if bit != "h" else (0.42, 0.39, 1) for bit in BITS}
ARRANGEMENTS = {
    "previous": dict(fingers=UNITS, switch=("n", 0.42), balance=False, tail_reset=False, node_reset=False),
    "tail_reset": dict(fingers=UNITS, switch=("n", 0.42), balance=False, tail_reset=True, node_reset=False),
    "nmos_balanced": dict(fingers=UNITS, switch=("n", 0.42), balance=True, tail_reset=True, node_reset=True),
    "pmos_balanced": dict(fingers=UNITS, switch=("p", 0.84), balance=True, tail_reset=True, node_reset=True),
    "pmos_balanced_wide": dict(fingers={bit: (1, 0.8, 1 << int(bit)) if bit != "h" else (1, 1.6, 1) for bit in BITS},
                               switch=("p", 0.84), balance=True, tail_reset=True, node_reset=True),
}


def core():
    lines = [".subckt sense_amp inp inn sae tm t0 t1 t2 t3 t4 outp outn vdd vss"]
    for index in range(4):
        lines += [nfet(f"MINP{index}", "dp", "inp", "tail", 4, 0.4), nfet(f"MINN{index}", "dn", "inn", "tail", 4, 0.4)]
    lines.append(nfet("MTAIL", "tail", "sae", "vss", 1, 0.5))
    for index in range(2):
        lines += [nfet(f"MLATP{index}", "outn", "outp", "dp", 2, 0.3), nfet(f"MLATN{index}", "outp", "outn", "dn", 2, 0.3)]
    lines += [pfet("MPLATP", "outn", "outp", "vdd", 1.5, 0.15), pfet("MPLATN", "outp", "outn", "vdd", 1.5, 0.15)]
    for node in ("outp", "outn", "dp", "dn"):
        lines.append(pfet(f"MRST{node.upper()}", node, "sae", "vdd", 0.84, 0.15))
    return lines


def decode(inverted):
    """Code inverters and the NOR2 enables of the present amplifier, with inverted enables where a PMOS needs them."""
    lines = []
    for pin in ("t0", "t1", "t2", "t3", "t4", "tm"):
        lines += [pfet(f"MPI{pin}", f"{pin}b", pin, "vdd", 0.42, 0.15), nfet(f"MNI{pin}", f"{pin}b", pin, "vss", 0.42, 0.15)]
    for side, sign, half_sign in (("p", "t4", "t4b"), ("n", "t4b", "t4")):
        for bit in BITS:
            enable, scale = f"en{side}{bit}", 1 if bit == "h" else 1 << int(bit)
            magnitude, select = ("tmb", half_sign) if bit == "h" else (f"t{bit}b", sign)
            lines += [pfet(f"MPA{enable}", f"{enable}_m", magnitude, "vdd", 0.84 * scale, 0.15),
                      pfet(f"MPB{enable}", enable, select, f"{enable}_m", 0.84 * scale, 0.15),
                      nfet(f"MNA{enable}", enable, magnitude, "vss", 0.42 * scale, 0.15),
                      nfet(f"MNB{enable}", enable, select, "vss", 0.42 * scale, 0.15)]
            if inverted:
                lines += [pfet(f"MPQ{enable}", f"{enable}b", enable, "vdd", 0.84 * scale, 0.15),
                          nfet(f"MNQ{enable}", f"{enable}b", enable, "vss", 0.42 * scale, 0.15)]
    return lines


def netlist(name):
    if name not in ARRANGEMENTS:
        raise ArrangementError(f"no arrangement {name}; known: {', '.join(ARRANGEMENTS)}")
    setting = ARRANGEMENTS[name]
    kind, switch_width = setting["switch"]
    lines = core()
    if setting["tail_reset"]:
        lines.append(pfet("MRSTTAIL", "tail", "sae", "vdd", 0.84, 0.15))
    for side, line, drain, other in (("p", "inp", "dp", "dn"), ("n", "inn", "dn", "dp")):
        for bit in BITS:
            width, length, count = setting["fingers"][bit]
            node, enable = f"x{side}{bit}", f"en{side}{bit}"
            gate = enable if kind == "n" else f"{enable}b"
            switch = nfet if kind == "n" else pfet
            for index in range(count):
                unit = f"{side.upper()}{bit}_{index}"
                lines += [nfet(f"MF{unit}", node, line, "tail", width, length),
                          switch(f"MS{unit}", drain, gate, node, switch_width, 0.15)]
                if setting["balance"]:
                    lines += [switch(f"MB{unit}", other, gate, f"y{side}{bit}", switch_width, 0.15),
                              nfet(f"MD{unit}", f"y{side}{bit}", "vss", "vss", width, length)]
            if setting["node_reset"]:
                lines.append(pfet(f"MRX{side.upper()}{bit}", node, "sae", "vdd", 0.42, 0.15))
                if setting["balance"]:
                    lines.append(pfet(f"MRY{side.upper()}{bit}", f"y{side}{bit}", "sae", "vdd", 0.42, 0.15))
    lines += decode(kind == "p" or setting["balance"])
    lines.append(".ends sense_amp")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", help="arrangements to write; default all")
    parser.add_argument("--folder", default=str(ROOT / "build/arrangements"))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in arguments.names or ARRANGEMENTS:
        (folder / f"{name}.spice").write_text(netlist(name))
        print(folder / f"{name}.spice")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ArrangementError as failure:
        print(f"arrangements failed: {failure}", file=sys.stderr)
        sys.exit(1)
