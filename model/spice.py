# ------------------------------------------------------------------------------
# spice.py    Writes and runs the model's ngspice decks
# ------------------------------------------------------------------------------
"""Decks behind the corner's header and cell netlist, run one at a time."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "circuit" / "nitsar.spice"

FAILURES = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|no such vector|"
                      r"could not find|unknown subckt", re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


class Corner:
    """Header, cell netlist, run folder and supply of one signoff run."""

    def __init__(self, environment=os.environ):
        try:
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.directory = Path(environment["SIGNOFF_DIR"])
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.vref = float(environment["SIGNOFF_VREF"])
            self.temp = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run under signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        self.directory.mkdir(parents=True, exist_ok=True)
        self.cpu_seconds = 0.0

    @property
    def sample(self):
        """True in a mismatch sample, whose header takes the mismatch library sections."""
        return any(line.lower().startswith(".lib") and line.split()[-1].lower().endswith("_mismatch")
                   for line in self.header.read_text().splitlines())

    def deck(self, template, name, header=None, top_level=False, lines=()):
        """Write template's title, the includes and its body to name in the run folder."""
        text = (ROOT / template).read_text().split("\n", 1)
        if len(text) != 2 or not text[0].strip() or text[0].startswith("*"):
            raise SimulationError(f"{template}: no title line")
        title, body = text
        includes = [f".include {header or self.header}", f".include {self.netlist}"]
        if top_level:
            includes.append(f".include {TOP_LEVEL}")
        path = self.directory / name
        path.write_text("\n".join([title, *includes, *lines, body]))
        return path

    def run(self, deck, outputs):
        """Run one deck with ngspice on one thread; outputs must all appear."""
        log = deck.with_suffix(".log")
        for output in outputs:
            (self.directory / output).unlink(missing_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.directory,
                                    stdout=stream, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu_seconds += used
        text = log.read_text(errors="replace")
        failure = FAILURES.search(text)
        if result.returncode != 0 or failure:
            reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
            raise SimulationError(f"{deck.name}: {reason} (see {log})")
        for output in outputs:
            if not (self.directory / output).is_file():
                raise SimulationError(f"{deck.name}: wrote no {output} (see {log})")
        return text, used


def mismatch_header(corner, seed):
    """Copy of the corner's header with the capacitor library's mismatch section."""
    lines = []
    found = False
    for line in corner.header.read_text().splitlines():
        words = line.split()
        if line.lower().startswith(".lib") and "cornercap.lib" in line.lower():
            section = words[-1]
            if not section.endswith("_mismatch"):
                section += "_mismatch"
            line = " ".join(words[:-1] + [section])
            found = True
        if line.lower().startswith(".option") and "seed=" in line.lower():
            line = re.sub(r"seed=\S+", f"seed={seed}", line, flags=re.IGNORECASE)
        lines.append(line)
    if not found:
        raise SimulationError(f"{corner.header}: no capacitor library section")
    path = corner.directory / "header_mismatch.spice"
    path.write_text("\n".join(lines + [f".option seed={seed}", ""]))
    return path
