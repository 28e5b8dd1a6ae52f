"""Trim controller RTL in Icarus through d_cosim against colcore, compared with the trim bench's search."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from measure import trim
from measure.ngspice import Session, SimulationError, header, iterations, measured, run, workdir

ROOT = trim.ROOT
RTL = ROOT / "rtl" / "trim_ctrl.sv"
TOP = ROOT / "benches" / "cosim" / "cosim_top.sv"
PERIOD = 20e-9
MOST_CYCLES = 30
OUTPUT_DELAY = 200e-12
EDGE = 100e-12

# Lines of the trim deck that the co-simulation drives in its own way, each of which must be found exactly once
REPLACED = ("vpreb", "vsae", "vt0", "vt1", "vt2", "vt3", "vt4", "vtm")

# The first clock edge at T samples start, and every edge after it runs one test-mode read. preb and sae keep the
# trim bench's timing from the edge (release at 1 ns, sae at 2.1 ns at the driver inputs). At the falling edge
# the precharge comes back and sae falls 1 ns later, while outlatch holds q for the next edge to sample.
COSIM = """
* clock, reset and start into the RTL
vclk clk_a 0 pulse(0 {vdd} {period} {edge} {edge} {half_high} {period})
vrst rst_a 0 pwl(0 0 {release} 0 {release_end} {vdd})
vstart start_a 0 pwl(0 0 {release} 0 {release_end} {vdd} {start_end} {vdd} {start_fall} 0)

* one test-mode read a cycle through ctrl's own drivers
vpreb preb_in 0 pulse({vdd} 0 {preb_at} {edge} {edge} {preb_width} {period})
vsae sae_in 0 pulse({vdd} 0 {sae_at} {edge} {edge} {sae_width} {period})

* The pin drivers invert, so the bridges take the complement of tm and the code. The input bridges get 1 ps
* instead of their default 1 ns, which would move the controller's edge past the release of the precharge.
ain [clk_a rst_a start_a q] [clk rst_n start sa_pol0] tologic
artl [clk rst_n start sa_pol0] [tm_d code4 code3 code2 code1 code0 done fail0] controller
apins [~tm_d ~code4 ~code3 ~code2 ~code1 ~code0] [tm_in t4_in t3_in t2_in t1_in t0_in] tovolt
aflags [done fail0] [done_a fail_a] tovolt
alate [done] [done_late] slow
rdone done_a 0 1meg
rfail fail_a 0 1meg
rlate done_late 0 1meg

.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={delay}
.model tologic adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p
.model tovolt dac_bridge out_low=0 out_high={vdd} out_undef={half} t_rise={edge} t_fall={edge}
.model slow dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n

.options acct
.control
set num_threads=1
save v(done_a) v(done_late) v(fail_a) v(t0) v(t1) v(t2) v(t3) v(t4) v(tm) v(q)
option temp={temp}
stop when v(done_late) > {late}
tran {step} {stop}
let last = length(time) - 1
let end_ns = time[last] * 1e9
let cosim_t0 = v(t0)[last]
let cosim_t1 = v(t1)[last]
let cosim_t2 = v(t2)[last]
let cosim_t3 = v(t3)[last]
let cosim_t4 = v(t4)[last]
let cosim_fail = v(fail_a)[last]
print end_ns cosim_t0 cosim_t1 cosim_t2 cosim_t3 cosim_t4 cosim_fail
meas tran done_s when v(done_a)={half} rise=1
eprint clk sa_pol0 tm_d code4 code3 code2 code1 code0 done
{draws}
rusage traniter tranpoints
quit
.endc
"""


class CosimError(RuntimeError):
    pass


def transient_deck(header_text, vvp, draws):
    """The trim deck with its code, test-mode and control sources taken over by the RTL and a clock."""
    kept = []
    found = {name: 0 for name in REPLACED}
    vdd, temp = trim.NOMINAL
    for line in trim.deck(header_text).splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word in found:
            found[word] += 1
            continue
        if word in (".save", ".meas", ".end"):
            continue
        kept.append(line)
    missing = [name for name, count in found.items() if count != 1]
    if missing:
        raise CosimError(f"the trim deck has no single line for {', '.join(missing)}")

    period = PERIOD
    timing = {
        "vdd": f"{vdd:g}", "half": f"{vdd / 2:g}", "late": f"{0.95 * vdd:g}", "period": f"{period:g}",
        "edge": f"{EDGE:g}", "half_high": f"{period / 2 - EDGE:g}",
        "release": f"{period / 2:g}", "release_end": f"{period / 2 + EDGE:g}",
        "start_end": f"{1.5 * period:g}", "start_fall": f"{1.5 * period + EDGE:g}",
        "preb_at": f"{period + 1e-9:g}", "preb_width": f"{period / 2 - 1e-9 - EDGE:g}",
        "sae_at": f"{period + 2.1e-9:g}", "sae_width": f"{period / 2 - 1.1e-9 - EDGE:g}",
        "delay": f"{OUTPUT_DELAY:g}", "vvp": vvp, "step": trim.STEP, "temp": f"{temp:g}",
        "stop": f"{(MOST_CYCLES + 1.5) * period:g}", "draws": "\n".join(f"print {name}" for name in draws),
    }
    return "\n".join(kept) + COSIM.format(**timing) + ".end\n"


def compile_rtl(folder, rtl=RTL):
    """iverilog's .vvp of the bench's top and the controller, in the run's folder."""
    for source in (TOP, rtl):
        if not source.is_file():
            raise CosimError(f"no RTL at {source}")
    target = Path(folder) / "trim_ctrl.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "cosim_top", "-o", str(target), str(TOP), str(rtl)],
                          cwd=folder, capture_output=True, text=True, timeout=120)
    (Path(folder) / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise CosimError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:2000]}")
    return target.name


KIT_DEVICE = re.compile(r"(?im)^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\b")


def kit_devices(netlist_text, cell):
    """The body of a subcircuit and its kit transistors (name, drain, gate, source, bulk, model)."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", netlist_text)
    if not body:
        raise CosimError(f"the netlist has no subcircuit {cell}")
    return body[0], KIT_DEVICE.findall(body[0])


def probes(netlist_text):
    """delvto of the amplifier's input and finger devices (gate on the data lines) and of every outlatch device.

    outlatch is the deck's last instance, so its draws also show that nothing before it took a random number
    in one deck and not in the other.
    """
    body, devices = kit_devices(netlist_text, "colcore")
    chosen = [("xcore", device) for device in devices if device[2].lower() in ("dl", "dlb")]

    # colcore's schematic holds the amplifier as a subcircuit
    if not chosen and (instance := re.search(r"(?im)^(x\S+)\s.*\ssense_amp\s*$", body)):
        chosen = [(f"xcore.{instance[1].lower()}", device) for device in kit_devices(netlist_text, "sense_amp")[1]
                  if device[2].lower() in ("inp", "inn")]

    chosen += [("xlatch", device) for device in kit_devices(netlist_text, "outlatch")[1]]
    found = [f"@m.{path}.{device[0].lower()}.m{device[5].lower()}[delvto]" for path, device in chosen]
    if len(found) < 8:
        raise CosimError(f"only {len(found)} devices to compare the draws on")
    return found


def draws(text, names):
    """The printed value of each probe, by name."""
    return {name: measured(text, name) for name in names}


def code_from_pins(levels, vdd):
    """The signed code that colcore's t0..t4 hold. Every pin must sit near a rail."""
    bits = []
    for pin in range(5):
        level = levels[pin]
        if abs(level) < 0.1 * vdd:
            bits.append(0)
        elif abs(level - vdd) < 0.1 * vdd:
            bits.append(1)
        else:
            raise CosimError(f"t{pin} at {level:.3f} V is at neither rail")
    magnitude = sum(bit << pin for pin, bit in enumerate(bits[:4]))
    return trim.signed(bits[4], magnitude)


def cycles_to_done(done_s, period=PERIOD, delay=OUTPUT_DELAY):
    """Clock cycles from the edge that took start (the first, at one period) to the edge that raised done."""
    count = (done_s - delay) / period - 1
    if not math.isfinite(count) or abs(count - round(count)) > 0.1 or round(count) < 1:
        raise CosimError(f"done at {done_s * 1e9:.3f} ns is not just after a clock edge")
    return int(round(count))


def rtl_result(text, vdd):
    """The RTL's code for group 0 and its cycles to done, from what the transient printed."""
    stop_ns = measured(text, "end_ns")
    if stop_ns >= (MOST_CYCLES + 1.5) * PERIOD * 1e9 * 0.999:
        raise CosimError(f"the RTL did not raise done within {MOST_CYCLES} cycles")
    done_s = measured(text, "done_s")
    levels = [measured(text, f"cosim_t{pin}") for pin in range(5)]
    return code_from_pins(levels, vdd), cycles_to_done(done_s), measured(text, "cosim_fail") > vdd / 2


EVENT = re.compile(r"(?m)^\s*([0-9][0-9.eE+-]*)((?:\s+[01UXZuxz][a-z]?){9})\s*$")


def decisions(text):
    """The code and sa_pol0 of each read that the RTL judged, as it held and took them at the edges after start.

    A judged read is one whose edge changed tm, the code or done. The rows are eprint's table of clk, sa_pol0, tm,
    code4..code0 and done, one row an event. The RTL answers an edge after its output delay, so the row of the edge
    still holds what the RTL held before it.
    """
    edges = []
    clock = None
    for time, states in EVENT.findall(text):
        clk, sa_pol, *outputs = (state[0] for state in states.split())
        if clk == "1" and clock == "0":
            edges.append([float(time), sa_pol, outputs, outputs])
        elif edges:
            edges[-1][3] = outputs
        clock = clk
    if len(edges) < 2:
        raise CosimError("the transient printed no clock edges after the start edge")

    taken = []
    for time, sa_pol, before, after in edges[1:]:
        if before != after:
            if sa_pol not in ("0", "1") or any(bit not in ("0", "1") for bit in before[1:6]):
                raise CosimError(f"sa_pol0 or the code is unknown at the edge at {time * 1e9:.3f} ns")
            sign, *magnitude = (int(bit) for bit in before[1:6])
            taken.append((trim.signed(sign, int("".join(map(str, magnitude)), 2)), int(sa_pol)))
    return taken


def first_apart(search_trials, rtl_trials):
    """The first trial (from 1) in which the code tried or the polarity read differs, or 0 when none does."""
    for index, (search_trial, rtl_trial) in enumerate(zip(search_trials, rtl_trials), start=1):
        if search_trial != rtl_trial:
            return index
    if len(search_trials) != len(rtl_trials):
        return min(len(search_trials), len(rtl_trials)) + 1
    return 0


def listing(trials):
    return " ".join(f"{code:+d}:{polarity}" for code, polarity in trials)


def compare(rtl_code, search_code):
    for code in (rtl_code, search_code):
        if not isinstance(code, int) or not -15 <= code <= 15:
            raise CosimError(f"{code!r} is no trim code")
    return int(rtl_code != search_code)


def mismatched(first, second):
    """Probes whose draws differ between the two decks (none may)."""
    if set(first) != set(second):
        raise CosimError("the two decks printed different probes")
    return [name for name in first if first[name] != second[name]]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    vdd = trim.NOMINAL[0]
    folder = workdir()
    names = probes(Path(os.environ["SIGNOFF_NETLIST"]).read_text())

    start = cpu_seconds()
    vvp = compile_rtl(folder)
    compile_cpu = cpu_seconds() - start

    # trim bench's search on its own deck
    start = cpu_seconds()
    with Session(trim.deck(header()), "search") as session:
        bench = trim.Bench(session)
        search_trials = []

        def polarity(sign, magnitude):
            won = bench.polarity(sign, magnitude)
            search_trials.append((trim.signed(sign, magnitude), int(won)))
            return won

        search_code = trim.signed(*trim.search(polarity))
        text = session.send(*[f"print {name}" for name in names], "rusage traniter tranpoints")
        search_draws = draws(text, names)
        search_iterations = iterations(text)
    search_cpu = cpu_seconds() - start

    # RTL against colcore
    start = cpu_seconds()
    text = run(transient_deck(header(), vvp, names), "cosim", folder)
    rtl_code, cycles, fail = rtl_result(text, vdd)
    rtl_trials = decisions(text)
    cosim_draws = draws(text, names)
    cosim_iterations = iterations(text)
    cosim_cpu = cpu_seconds() - start + compile_cpu

    differ = mismatched(search_draws, cosim_draws)
    if differ:
        raise CosimError(f"the decks drew differently, first at {differ[0]}")

    (folder / "trials.txt").write_text(f"search {listing(search_trials)}\nrtl    {listing(rtl_trials)}\n")

    probe = names[0]
    print(f"codes_differ = {compare(rtl_code, search_code)}")
    print(f"rtl_code = {rtl_code}")
    print(f"search_code = {search_code}")
    print(f"code_difference = {rtl_code - search_code}")
    print(f"rtl_fail = {int(fail)}")
    print(f"first_trial_apart = {first_apart(search_trials, rtl_trials)}")
    print(f"cycles_to_done = {cycles}")
    print(f"search_runs = {bench.trials}")
    print(f"draws_compared = {len(names)}")
    print(f"probe_delvto_search_mv = {search_draws[probe] * 1e3:.6f}")
    print(f"probe_delvto_cosim_mv = {cosim_draws[probe] * 1e3:.6f}")
    print(f"search_iterations = {search_iterations}")
    print(f"cosim_iterations = {cosim_iterations}")
    print(f"search_cpu_s = {search_cpu:.1f}")
    print(f"cosim_cpu_s = {cosim_cpu:.1f}")
    print(f"cpu_s = {search_cpu + cosim_cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, CosimError, trim.TrimError, KeyError, OSError, subprocess.SubprocessError) as failure:
        print(f"cosim bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
