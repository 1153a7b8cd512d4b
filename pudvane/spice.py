"""Running ngspice from the command benches."""

import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s+\w+=.*)?\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|Undefined parameter|"
                   r"source stepping failed", re.I)


class SimulationError(RuntimeError):
    pass


def environment():
    """Paths that every command bench deck includes, from the sign-off command's variables."""
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run this bench through signoff") from None
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"{path} does not exist")
    return Path(header), Path(netlist), Path(folder)


def check(text, what):
    """Raise on any ngspice error in a log."""
    bad = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if bad:
        raise SimulationError(f"{what}: {bad[0]}")


def values(text):
    """Every 'name = number' line of a log, the last one winning."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def run(deck, folder, name, minutes=20):
    """Run a deck in batch mode and return its log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice timed out after {minutes} min") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}")
    check(text, name)
    return text


class Session:
    """An interactive ngspice that keeps one circuit, and its mismatch draw, across many analyses."""

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        self.name = name
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.ask("")

    def ask(self, commands):
        """Send commands and return the lines that they printed, raising on any error."""
        self.count += 1
        token = f"@@end{self.count}@@"
        self.process.stdin.write(f"{commands}\necho {token}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == token:
                text = "\n".join(lines)
                check(text, self.name)
                return text
            lines.append(line.rstrip("\n"))
        first = commands.splitlines()[0] if commands.strip() else "start-up"
        raise SimulationError(f"{self.name}: ngspice ended during '{first}'")

    def value(self, expression):
        found = values(self.ask(f"let probe = {expression}\nprint probe"))
        if "probe" not in found:
            raise SimulationError(f"{self.name}: no value for {expression}")
        return found["probe"]

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
