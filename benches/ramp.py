#!/usr/bin/env python3
"""Temperature ramps and relock from standby, through the logic in Verilator or Icarus (cocotb) around
model/plant.py.

Per corner, two runs side by side, one REF cycle a step with the logic clocked every cycle: a cold start at
-40 C, lock, a ramp at 10 C/ms to 125 C, standby, 20 C down, relock; and the same from 125 C down to -40 C,
with 20 C up.
Temperature moves the ring's frequency by the plant's temperature_per_c; the TDC's step, the pump, the
DAC step and the band ladder are held. Prints ramp_peak_ui (the largest |FB - REF| at the PFD through both
ramps, in 1.25 ns UI), ramp_unlocks (falls of the lock output through both ramps), relock_us (the longer of
the two, from the last REF edge in standby to the first with lock high) and the ramp's cycles a second.
python3 benches/ramp.py CORNER [CYCLES] runs a ramp cut to CYCLES, whose figures are named partial.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/logic"
HARNESS = ROOT / "benches/logic_harness"
TOP = "kosphase_ctrl"
# the model bench's own limit of side-by-side runs
BUILD_JOBS = 3
OUTPUT_PERIOD = 1.25e-9
REFERENCE_HZ = 50e6
CORNERS = ("tt", "ss", "ff")
DIRECTIONS = (("up", "down"), ("down", "up"))
MEASURED = ("dac_hz_per_code", "ring_hz_per_amp", "pump_unit_amp")


class BenchError(RuntimeError):
    pass


def peak_ui(error_s, period=OUTPUT_PERIOD):
    """Largest |phase error| of a record, in UI of period."""
    values = numpy.asarray(error_s, dtype=float)
    if values.ndim != 1 or values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise BenchError("phase error record empty, not a list, or not finite")
    return float(numpy.max(numpy.abs(values))) / period


def bits(values, name):
    values = numpy.asarray(values)
    if values.ndim != 1 or values.size == 0 or not numpy.all((values == 0) | (values == 1)):
        raise BenchError("%s record empty or not of 0 and 1" % name)
    return values.astype(int)


def unlock_count(lock):
    """Falls of the lock output in a record that starts from lock; a first sample low counts as a fall."""
    lock = bits(lock, "lock")
    return int(numpy.sum(numpy.diff(numpy.concatenate([[1], lock])) == -1))


def relock_cycles(standby, lock):
    """REF cycles from the last sample in standby to the first with lock high after it; None if lock never
    rises. The record must hold one standby stretch that ends, with lock low when it ends."""
    standby, lock = bits(standby, "standby"), bits(lock, "lock")
    if standby.size != lock.size:
        raise BenchError("standby and lock records of %d and %d samples" % (standby.size, lock.size))
    falls = numpy.flatnonzero(numpy.diff(standby) == -1)
    rises = numpy.flatnonzero(numpy.diff(standby) == 1)
    if falls.size != 1 or rises.size > 1 or (rises.size and rises[0] > falls[0]):
        raise BenchError("the standby record holds no single stretch that ends")
    last = int(falls[0])
    if lock[last + 1]:
        raise BenchError("lock high on leaving standby")
    after = numpy.flatnonzero(lock[last + 1:])
    return None if after.size == 0 else int(after[0]) + 1


def load(path, keys):
    try:
        with numpy.load(path) as record:
            return {key: record[key] for key in keys}
    except (OSError, KeyError, ValueError) as error:
        raise BenchError("record %s unreadable: %s" % (path, error))


# cocotb 2.1 runs Verilator 5.036 or later
VERILATOR_LEAST = (5, 36)


def verilator_version(text):
    """(major, minor) from ``verilator --version``, or None where the text is not one."""
    match = re.match(r"Verilator (\d+)\.(\d+)", text.strip())
    return (int(match.group(1)), int(match.group(2))) if match else None


def simulator():
    """Verilator where a version that cocotb runs is installed, else Icarus: the same logic, and the same
    records, six times faster."""
    path = shutil.which("verilator")
    if not path:
        return "icarus"
    result = subprocess.run([path, "--version"], capture_output=True, text=True)
    version = verilator_version(result.stdout) if result.returncode == 0 else None
    return "verilator" if version and version >= VERILATOR_LEAST else "icarus"


def build(name, folder):
    """Compile the logic for cocotb with the named simulator, at most BUILD_JOBS compilers at once."""
    import cocotb_tools.runner
    from cocotb_tools.runner import get_runner
    cocotb_tools.runner.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    # Verilator stops at its lint warnings by default; linting the logic is the flow's job
    arguments = ["-g2012"] if name == "icarus" else ["-Wno-fatal"]
    get_runner(name).build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel=TOP, build_dir=folder,
                           timescale=("1ns", "1ps"), always=True, build_args=arguments)


def run(name, folder, result):
    """One ramp run (ramp_cases) on a compiled logic; its settings come in the environment."""
    from cocotb_tools.runner import get_runner
    # the runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(path) for path in (CASES, HARNESS, ROOT) if str(path) not in sys.path]
    get_runner(name).test(hdl_toplevel=TOP, hdl_toplevel_lang="verilog", test_module="ramp_cases", build_dir=folder,
                          test_dir=str(folder), results_xml=str(result),
                          extra_env={"COCOTB_RANDOM_SEED": "1"})


def child(arguments, log_path, environment=None):
    log = open(log_path, "w")
    return log, subprocess.Popen([sys.executable, str(Path(__file__).resolve())] + arguments, stdout=log,
                                 stderr=subprocess.STDOUT, env=environment)


def simulate(corner, folder, cycles=None, measured=None):
    """Both runs at a corner, side by side as two simulations of one build, with the plant's set for it and
    the measured figures in place of its own; returns the runs' summaries and the simulator's name. The logs
    are build.log and ramp_DIRECTION.log."""
    if corner not in CORNERS:
        raise BenchError("no plant set for corner %r" % corner)
    measured = dict(measured or {})
    if set(measured) - set(MEASURED) or not all(math.isfinite(value) and value > 0 for value in measured.values()):
        raise BenchError("measured plant figures %r not of %s" % (measured, ", ".join(MEASURED)))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = simulator()
    compiled = folder / ("logic_%s" % name)
    log, process = child(["--build", name, str(compiled)], folder / "build.log")
    code = process.wait()
    log.close()
    if code != 0:
        raise BenchError("the logic did not build in %s (%d); see %s" % (name, code, folder / "build.log"))

    started = []
    for ramp, _ in DIRECTIONS:
        summary = folder / ("ramp_%s_%s.json" % (corner, ramp))
        summary.unlink(missing_ok=True)
        environment = dict(os.environ, RAMP_CORNER=corner, RAMP_FOLDER=str(folder), RAMP_DIRECTION=ramp,
                           RAMP_CYCLES=str(cycles or ""), RAMP_PARAMETERS=json.dumps(measured))
        log, process = child(["--run", name, str(compiled), str(folder / ("results_%s.xml" % ramp))],
                             folder / ("ramp_%s.log" % ramp), environment)
        started.append((ramp, summary, log, process))
    codes = [process.wait() for _, _, _, process in started]
    runs = []
    for (ramp, summary, log, _), code in zip(started, codes):
        log.close()
        if code != 0:
            raise BenchError("the %s ramp did not run (%d); see %s" % (ramp, code, folder / ("ramp_%s.log" % ramp)))
        try:
            run_summary = json.loads(summary.read_text())
        except (OSError, ValueError) as error:
            raise BenchError("the %s ramp wrote no readable summary: %s" % (ramp, error))
        if not isinstance(run_summary, dict):
            raise BenchError("the %s ramp wrote %r" % (ramp, run_summary))
        runs.append(run_summary)
    return runs, name


def figures(corner, folder, runs):
    """The rows' figures and notes from the runs' summaries and records."""
    folder = Path(folder)
    found = {"peak": [], "unlocks": 0, "relock": [], "cycles": 0, "cpu": 0.0, "partial": False}
    notes = []
    for run, (ramp, shift) in zip(runs, DIRECTIONS):
        if "failed" in run:
            raise BenchError("%s ramp at %s: %s" % (ramp, corner, run["failed"]))
        record = load(folder / ("ramp_%s_%s.npz" % (corner, ramp)), ("error_s", "lock"))
        if record["error_s"].size != run["ramp_cycles"]:
            raise BenchError("%s ramp record of %d cycles, summary %d" % (ramp, record["error_s"].size,
                                                                          run["ramp_cycles"]))
        found["peak"].append(peak_ui(record["error_s"]))
        found["unlocks"] += unlock_count(record["lock"])
        found["cycles"] += run["ramp_cycles"]
        found["cpu"] += run["ramp_cpu_s"]
        found["partial"] = found["partial"] or run["ramp_cycles"] < run["ramp_cycles_full"]
        notes.append("%s ramp %g to %g C: cold lock in %d cycles at band %d code %d, %d ramp cycles of %d, "
                     "band %d code %d at the end, peak %.4f UI, %d unlocks"
                     % (ramp, run["start_c"], run["reached_c"], run["cold_cycles"], run["band"], run["code"],
                        run["ramp_cycles"], run["ramp_cycles_full"], run["end_band"], run["end_code"],
                        found["peak"][-1], unlock_count(record["lock"])))
        record = load(folder / ("relock_%s_%s.npz" % (corner, shift)), ("standby", "lock"))
        cycles = relock_cycles(record["standby"], record["lock"])
        if cycles is None:
            cycles = record["lock"].size
            notes.append("%s shift of 20 C: no relock within %d cycles" % (shift, cycles))
        else:
            notes.append("%s shift of 20 C: relock in %d REF cycles" % (shift, cycles))
        found["relock"].append(cycles / REFERENCE_HZ * 1e6)
    suffix = "_partial" if found["partial"] else ""
    values = {"ramp_peak%s_ui" % suffix: max(found["peak"]), "ramp_unlocks%s" % suffix: found["unlocks"],
              "relock_us": max(found["relock"]), "ramp_cycles_per_s": found["cycles"] / found["cpu"]}
    return values, notes


def measure(corner, folder, cycles=None, measured=None):
    runs, name = simulate(corner, folder, cycles, measured)
    values, notes = figures(corner, folder, runs)
    return values, ["logic simulated in %s" % name] + notes


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "--build":
        build(*arguments[1:])
        return 0
    if len(arguments) == 4 and arguments[0] == "--run":
        run(*arguments[1:])
        return 0
    if not 1 <= len(arguments) <= 2:
        print("usage: ramp.py CORNER [CYCLES]", file=sys.stderr)
        return 2
    cycles = int(arguments[1]) if len(arguments) == 2 else None
    try:
        with tempfile.TemporaryDirectory() as scratch:
            values, notes = measure(arguments[0], os.environ.get("SIGNOFF_DIR") or scratch, cycles)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1
    print("\n".join(notes))
    for name, value in values.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
