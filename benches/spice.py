"""Running ngspice for the project's benches."""

import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

import run_slots

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "spice"
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner a bench runs at, from signoff's environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
        self.name = os.environ["SIGNOFF_CORNER"]
        self.process = os.environ.get("SIGNOFF_PROCESS", self.name)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])


def subcircuits(path):
    return set(name.lower() for name in SUBCKT.findall(Path(path).read_text()))


def block_includes(corner, names, replaced=()):
    """Include lines for the named blocks: the bench's own cell from signoff's netlist, the rest from spice/.

    A deck that brings its own model of a block names it in replaced; signoff's netlist is then left out
    when it holds that block.
    """
    given = subcircuits(corner.netlist)
    if given & set(name.lower() for name in replaced):
        given = set()
    lines = [".include %s" % corner.netlist] if given else []
    for name in names:
        if name.lower() in given:
            continue
        path = BLOCKS / ("%s.spice" % name)
        if not path.exists():
            raise SimulationError("block %s has no netlist at %s" % (name, path))
        lines.append(".include %s" % path)
    return "\n".join(lines)


# The kit's cell netlists carry no junction areas, so their stacks' inner nodes had only overlap
# capacitance. Each device gets our own schematics' estimate: 0.29 um of diffusion past the gate on each
# side (design notes, Junction areas of the kit cells).
DIFFUSION_UM = 0.29
CELL_DEVICE = re.compile(r"^(X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__\S+ w=([0-9.e+-]+)u l=[0-9.e+-]+u)$", re.MULTILINE)


def with_junctions(netlist):
    """A kit cell netlist with area and perimeter on each device's source and drain (widths in um)."""
    def estimate(match):
        width = float(match.group(2)) * 1e-6
        area, perimeter = width * DIFFUSION_UM, 2 * (width + DIFFUSION_UM)
        return "%s as=%.6g ad=%.6g ps=%.6g pd=%.6g" % (match.group(1), area, area, perimeter, perimeter)
    return CELL_DEVICE.sub(estimate, netlist)


def standard_cells(folder, names):
    """Copy the kit's netlists of the named standard cells into the run folder, with junction areas, and
    return the include line."""
    text = STANDARD_CELLS.read_text()
    pieces = []
    for name in names:
        match = re.search(r"^\.subckt %s .*?^\.ends" % re.escape(name), text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise SimulationError("no standard cell %s in the kit" % name)
        piece = match.group(0)
        devices = [line for line in piece.splitlines() if line.startswith("X")]
        if len(CELL_DEVICE.findall(piece)) != len(devices):
            raise SimulationError("a device line of %s is not in the kit's form" % name)
        pieces.append(with_junctions(piece))
    path = Path(folder) / "standard_cells.spice"
    path.write_text("* kit standard cells, copied for this run with estimated junction areas\n" + "\n".join(pieces) + "\n")
    return ".include %s" % path


def prepare(folder, name, deck):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    deck_path = folder / ("%s.sp" % name)
    deck_path.write_text(deck)
    return folder, deck_path, folder / ("%s.log" % name)


def problems_in(log):
    return [line for line in log.splitlines()
            if re.search(r"\berror\b|singular matrix|timestep too small|could not find|no such vector"
                         r"|measure.*failed|fatal", line, re.IGNORECASE)
            and "simulation interrupted" not in line.lower()]


def check_log(deck_path, log_path, returncode):
    log = log_path.read_text(errors="replace")
    problems = problems_in(log)
    if returncode != 0 or problems:
        tail = "\n".join(problems[:10] or log.splitlines()[-20:])
        raise SimulationError("ngspice failed on %s (exit %d):\n%s" % (deck_path, returncode, tail))
    return log


# Block benches yield the cores to the closed-loop benches' long serial decks, which set the whole run's
# time: at ff their chains ran 2 to 4 minutes longer while block benches filled the cores (design notes).
# Their figures do not depend on it.
BLOCK_BENCH_NICENESS = 10


def yield_to_closed_loop():
    os.nice(BLOCK_BENCH_NICENESS)


def run(folder, name, deck, timeout_steps=None):
    """Run one deck in batch mode in its own folder; raise on any ngspice error."""
    folder, deck_path, log_path = prepare(folder, name, deck)
    with run_slots.slot(), open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        try:
            run_slots.started(process.pid)
            process.wait()
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    return check_log(deck_path, log_path, process.returncode)


def run_dealt(folder, name, items, groups, deck_for):
    """Items dealt in turn to at most `groups` decks run side by side, one ngspice thread each: deck k in
    folder/name_k holds items k, k + groups, ... and writes point0.txt, point1.txt, ... for them. Every point
    has its own operating point, so the split gives what one deck of all of them gave. Returns the tables
    in the items' order."""
    dealt = [list(range(first, len(items), groups)) for first in range(min(groups, len(items)))]

    def run_group(number):
        own = Path(folder) / ("%s_%d" % (name, number))
        run(own, name, deck_for([items[index] for index in dealt[number]]))
        return [read_table(own / ("point%d.txt" % place)) for place in range(len(dealt[number]))]

    tables = [None] * len(items)
    with ThreadPoolExecutor(max_workers=len(dealt)) as pool:
        for indices, found in zip(dealt, pool.map(run_group, range(len(dealt)))):
            for index, table in zip(indices, found):
                tables[index] = table
    return tables


# PAUSED TRANSIENT

def pause_mark(index):
    return "paused%d" % index


def first_pause(moment):
    """Control lines that go before the deck's tran command, so that it pauses at moment."""
    return ["stop when time > %.6e" % moment]


def after_pause(index, write):
    """Control lines that go after the deck's tran command: write the record, then mark the pause."""
    return list(write) + ["shell touch %s" % pause_mark(index)]


def run_paused(folder, name, deck, pauses, write, done, final=()):
    """Run a deck whose transient pauses at each of pauses in turn, and stop at the first pause after which
    done(index) is true, or at the last; then run the final control lines.

    The deck's control block holds first_pause(pauses[0]) before its tran command and after_pause(0, write)
    after it; the later pauses are sent to ngspice in pipe mode, each once the one before is marked. A pause
    at or past the tran's stop time is its end. Returns the index of the pause that ended the run."""
    if not pauses or list(pauses) != sorted(pauses):
        raise ValueError("pauses must be a rising list, got %s" % (pauses,))
    folder, deck_path, log_path = prepare(folder, name, deck)
    for index in range(len(pauses)):
        (folder / pause_mark(index)).unlink(missing_ok=True)
    with run_slots.slot(), open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-p", deck_path.name], cwd=folder, stdin=subprocess.PIPE,
                                   stdout=log, stderr=subprocess.STDOUT, text=True)
        run_slots.started(process.pid)
        try:
            for index in range(len(pauses)):
                # ngspice waits on its input after a pause or an error, so the log is read while polling
                while True:
                    marked = (folder / pause_mark(index)).exists()
                    problems = problems_in(log_path.read_text(errors="replace"))
                    if problems:
                        raise SimulationError("ngspice failed on %s before pause %d:\n%s"
                                              % (deck_path, index, "\n".join(problems[:10])))
                    if marked:
                        break
                    if process.poll() is not None:
                        check_log(deck_path, log_path, process.returncode or 1)
                        raise SimulationError("ngspice ended before pause %d of %s" % (index, deck_path))
                    time.sleep(1.0)
                if done(index) or index == len(pauses) - 1:
                    break
                commands = ["delete all"] + first_pause(pauses[index + 1]) + ["resume"] + after_pause(index + 1, write)
                process.stdin.write("\n".join(commands) + "\n")
                process.stdin.flush()
            process.stdin.write("\n".join(list(final) + ["quit"]) + "\n")
            process.stdin.close()
            process.wait()
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    check_log(deck_path, log_path, process.returncode)
    return index


def read_figures(path):
    """Read 'name = value' lines that a deck echoed into a file."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif line.strip():
            raise SimulationError("unparsed line in %s: %r" % (path, line))
    return figures


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into a dict of arrays."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError("no data in %s" % path)
    names = lines[0].split()
    data = numpy.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise SimulationError("%s has %d columns for %d names" % (path, data.shape[1], len(names)))
    return {name: data[:, index] for index, name in enumerate(names)}


def print_figures(figures):
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
