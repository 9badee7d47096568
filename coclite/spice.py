"""ngspice runs of the project's benches under the sign-off tool.

The sign-off tool hands a command bench the corner's model header and the
cells' netlists. A bench deck is expanded here with its project includes
inlined, followed by the header, the cells and any extra lines, and run
in the point's own folder.
"""

import os
import re
import subprocess
from pathlib import Path

from . import rates

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NGSPICE_MINUTES = 30

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted"
                   r"|no such vector|undefined parameter|unknown subckt",
                   re.IGNORECASE)
# a figure line whose value ngspice left empty or not a number (an unset vector, a failed meas)
UNNUMBERED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")
# When gmin and source stepping fail, ngspice goes on from a short transient from power-up,
# which can leave the offset loop far from settled. A deck that wants that start says so
# on a comment line of its own, "* transient op intended" and the reason.
TRANSIENT_START = re.compile(r"\bTransient op started\b", re.IGNORECASE)
TRANSIENT_INTENDED = re.compile(r"^\s*\*\s*transient op intended\b", re.IGNORECASE | re.MULTILINE)
NODE_LINE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
PARAM_LINE = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no usable result."""


class Point:
    """One corner, sample and parameter point, as the sign-off tool gives it."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.corner = environ.get("SIGNOFF_CORNER", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        self.params = header_params(self.header.read_text())

    @property
    def rate(self):
        """The point's line rate; a header without rate leaves the deck's default of 0."""
        try:
            return rates.rate(self.params.get("rate", "0"))
        except ValueError as error:
            raise SimulationError(f"header: {error}") from error


def header_params(text):
    """The .param values of a header as strings; the last one of a name wins."""
    found = {}
    for line in text.splitlines():
        match = PARAM_LINE.match(line)
        if match:
            found.update((name.lower(), value) for name, value in ASSIGNMENT.findall(match.group(1)))
    return found


def inline(path, seen=()):
    """Lines of a project file with its relative includes inlined."""
    path = Path(path).resolve()
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            lines.extend(inline(path.parent / match.group(1), seen + (path,)))
        else:
            lines.append(line)
    return lines


def deck(bench, point, extra=()):
    """A runnable deck: the bench body, then header, cells and extra lines."""
    body = inline(BENCHES / f"{bench}.sp")
    title, body = body[0], body[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    lines = [title, *body,
             f".include {point.header}",
             f".include {point.netlist}",
             *extra, ".end"]
    return "\n".join(lines) + "\n"


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        if not (kit / name).is_file():
            raise SimulationError(f"{kit / name} is missing")
        lines.append(f"osdi {kit / name}")
    return "\n".join(lines) + "\n"


# Source stepping sometimes fails on a point where a slightly different shunt on every
# node lets it through, so a failed operating point is tried again with these.
SHUNT = re.compile(r"^(\s*\.option\b.*\brshunt=)(\S+)", re.IGNORECASE | re.MULTILINE)
SHUNT_RETRIES = ("1e10", "1e11")
OP_FAILED = re.compile(r"source stepping failed|\bTransient op started\b", re.IGNORECASE)


def attempt(text, folder, name, minutes):
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                capture_output=True, text=True,
                                timeout=minutes * 60)
    except subprocess.TimeoutExpired as timeout:
        raise SimulationError(f"{name}: ngspice ran out of time") from timeout
    return result.returncode, result.stdout + result.stderr


def shunt_retries(text):
    """The deck again with each other shunt value; none where the deck has no shunt."""
    match = SHUNT.search(text)
    if not match:
        return []
    return [SHUNT.sub(lambda found: found.group(1) + value, text, count=1)
            for value in SHUNT_RETRIES if value != match.group(2)]


def run(text, folder, name, minutes=NGSPICE_MINUTES):
    """Run a deck in folder and return its printed figures and the log text.

    A deck whose operating point fails by source stepping is run again with
    the other shunt values, and the log keeps every attempt.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    intended = bool(TRANSIENT_INTENDED.search(text))
    returncode, log = attempt(text, folder, name, minutes)
    earlier = []
    if not intended:
        for retry in shunt_retries(text):
            if not OP_FAILED.search(log):
                break
            earlier.append(log)
            returncode, log = attempt(retry, folder, name, minutes)
    record = "".join(f"{old}\n* operating point failed; run again with another shunt\n"
                     for old in earlier) + log
    (folder / f"{name}.log").write_text(record)
    bad = failures(log, transient_start=intended)
    if returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed: " + "; ".join(bad[:3] or
                              [f"exit {returncode}"]))
    return figures(log), log


def failures(log, transient_start=False):
    """Log lines that show a failed run: an error, a figure printed without a number,
    or an operating point that ngspice took from a transient the deck did not ask for."""
    return [line for line in log.splitlines()
            if ERROR.search(line) or (UNNUMBERED.match(line) and not FIGURE.match(line))
            or (not transient_start and TRANSIENT_START.search(line))]


def node_voltages(path):
    """Node voltages of an op written by 'print all'; branch currents and device
    internals, whose names hold '#', are left out."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    found = {}
    for line in path.read_text().splitlines():
        match = NODE_LINE.match(line)
        if match and "#" not in match.group(1):
            found[match.group(1).lower()] = float(match.group(2))
    if not found:
        raise SimulationError(f"{path.name} holds no node voltage")
    return found


def nodeset_lines(voltages):
    """.nodeset lines that start an operating point from known node voltages."""
    return [f".nodeset v({node})={value:.10g}" for node, value in sorted(voltages.items())]


def figures(log):
    """Values printed as 'name = number'; the last one of a name wins."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_table(path, columns):
    """Columns of an ngspice wrdata file as lists of floats."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise SimulationError(f"{path.name}: a row has {len(fields)} columns, not {columns}")
        rows.append([float(field) for field in fields])
    if len(rows) < 3:
        raise SimulationError(f"{path.name} holds too few rows")
    return [list(column) for column in zip(*rows)]
