"""Running one ngspice deck and reading the figures that it prints."""

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)
FAILURE = re.compile(r"(?m)^(Error\b.*|.*\bfailed!?$|.*singular matrix.*|.*[Tt]imestep too small.*|.*simulation\(s\) aborted.*)")


class SimulationError(RuntimeError):
    pass


def header():
    """The corner's models, temperature and vdd, and the cells under test, as signoff hands them to a command bench."""
    paths = [os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")]
    if not all(paths):
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run this through signoff")
    return "".join(f'.include "{path}"\n' for path in paths)


def workdir():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(deck, name, folder=None, timeout=900):
    """Run the deck in batch mode and return what it printed. Any error or failed measure raises."""
    folder = Path(folder) if folder else workdir()
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or (bad := FAILURE.search(text)):
        reason = bad[0] if done.returncode == 0 else f"exit {done.returncode}"
        raise SimulationError(f"{path}: {reason}")
    return text


def figures(text):
    """Every 'name = number' line, the last value of each name winning."""
    return {name.lower(): float(value) for name, value in FIGURE.findall(text)}


def figure(text, name):
    found = figures(text)
    if name.lower() not in found:
        raise SimulationError(f"the run printed no figure {name}")
    return found[name.lower()]


class Session:
    """One ngspice process in pipe mode, so that a mismatch sample keeps its draw from one trial to the next.

    Each call to send() runs a batch of control lines and returns what they printed. A batch that prints an
    error or a failed measure raises, and so does a process that stops answering.
    """

    MARK = "@@signoff_session_done@@"

    def __init__(self, deck, name, folder=None, timeout=300):
        folder = Path(folder) if folder else workdir()
        path = folder / f"{name}.sp"
        path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
        self.log = (folder / f"{name}.log").open("w")
        self.timeout = timeout
        self.name = str(path)
        # stdbuf keeps ngspice's output line-buffered on a pipe; without it a batch can sit unread in its buffer.
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "-eL", "ngspice", "-p", path.name], cwd=folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.send("")

    def send(self, *lines):
        import select

        commands = "".join(f"{line}\n" for line in lines if line)
        try:
            self.process.stdin.write(commands + f"echo {self.MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError as failure:
            raise SimulationError(f"{self.name}: ngspice has stopped") from failure
        # Read the raw pipe: select() can't see what a buffered reader already holds.
        received = b""
        end = f"\n{self.MARK}\n".encode()
        for _ in range(10_000_000):
            if end in received:
                break
            ready, _, _ = select.select([self.process.stdout], [], [], self.timeout)
            if not ready:
                raise SimulationError(f"{self.name}: no answer in {self.timeout} s")
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                raise SimulationError(f"{self.name}: ngspice exited while running {lines}")
            received += chunk
        else:
            raise SimulationError(f"{self.name}: no end of output")
        output = received[:received.index(end) + 1].decode(errors="replace")
        self.log.write(commands + output)
        self.log.flush()
        if bad := FAILURE.search(output):
            raise SimulationError(f"{self.name}: {bad[0]}")
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def measured(text, name):
    """The last value printed as 'name = value', which must be a whole number, so a cut or garbled line raises."""
    lines = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not lines:
        raise SimulationError(f"the run printed no figure {name}")
    try:
        value = float(lines[-1])
    except ValueError:
        value = float("nan")
    if value != value or value in (float("inf"), float("-inf")):
        raise SimulationError(f"the run printed {name} = {lines[-1]}, which is no number")
    return value


def iterations(text):
    """The last transient iteration count that ngspice's rusage printed."""
    counts = re.findall(r"(?m)^Transient iterations\s*=\s*(\d+)", text)
    if not counts:
        raise SimulationError("ngspice printed no transient iteration count")
    return int(counts[-1])
