#!/usr/bin/env python3
"""Logic bench: the Icarus reset test of kosphase_ctrl, then the self-checking cases around the plant.

The reset test starts from the simulator's unknown state, once with REF stopped and once with REF running,
asserts reset, releases it and reads every output bit, every register address among them, at each check
point after the release. It prints unknown_outputs, the output bits found unknown after reset, summed over
both. The cases (tests/cases/logic, cocotb in Icarus) close the loop around model/plant.py one REF cycle
at a time; the bench prints failures, the failed checks summed over every case, and cases, the cases run.
A case that fails is listed by name with its misses; the bench fails only when it cannot run.
"""

import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = ["divide.sv", "band_search.sv", "lut_cal.sv", "sequencer.sv", "tdc_decode.sv", "integral_filter.sv", "lock_detect.sv", "regs.sv", "kosphase_ctrl.sv"]
TOP = "kosphase_ctrl_reset"
TEST_TOP = ROOT / "tests/rtl" / ("%s.sv" % TOP)
CASES = ["stopped", "running"]
RUNNER = ROOT / "benches/logic_harness/run.py"
LISTED = ROOT / "tests/cases/logic_listed_misses.txt"
OUTPUT_BITS = 103
COUNT = re.compile(r"^unknown_bits (\S+) (\S+)$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def build(folder, rtl=RTL):
    """Compile the test top with the logic in rtl; return the program's path."""
    program = Path(folder) / ("%s.vvp" % TOP)
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(program), str(TEST_TOP)]
    compiled = subprocess.run(command + [str(Path(rtl) / source) for source in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not program.exists():
        raise BenchError("the logic does not build:\n" + compiled.stdout + compiled.stderr)
    return program


def simulate(program, case):
    ran = subprocess.run(["vvp", "-n", str(program), "+case=%s" % case], capture_output=True, text=True)
    if ran.returncode != 0:
        raise BenchError("the %s case did not run:\n%s" % (case, ran.stdout + ran.stderr))
    return ran.stdout


def unknown_bits(output, case):
    """The count of unknown output bits that one case printed; a missing, doubled or garbled count raises."""
    counts = COUNT.findall(output)
    if len(counts) != 1 or counts[0][0] != case:
        raise BenchError("the %s case printed no single count:\n%s" % (case, output))
    if not re.fullmatch(r"[0-9]+", counts[0][1]) or int(counts[0][1]) > OUTPUT_BITS:
        raise BenchError("the %s case printed a garbled count %r" % (case, counts[0][1]))
    if not re.search(r"^done %s$" % case, output, re.MULTILINE):
        raise BenchError("the %s case did not finish:\n%s" % (case, output))
    named = re.findall(r"^unknown %s (\S+)$" % case, output, re.MULTILINE)
    if len(named) != int(counts[0][1]):
        raise BenchError("the %s case named %d unknown bits and counted %s" % (case, len(named), counts[0][1]))
    return int(counts[0][1]), named


def unknown_outputs(folder, rtl=RTL):
    """Unknown output bits after reset, summed over both cases, and the names of those found."""
    program = build(folder, rtl)
    total = 0
    found = []
    for case in CASES:
        count, named = unknown_bits(simulate(program, case), case)
        total += count
        found += ["%s %s" % (case, name) for name in named]
    return total, found


def case_results(path):
    """Per-case results as the cocotb module wrote them; a missing, garbled or empty file raises."""
    try:
        results = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError("the cases wrote no readable results: %s" % error)
    if not isinstance(results, list) or not results:
        raise BenchError("the cases wrote no results")
    for result in results:
        if (not isinstance(result, dict) or not isinstance(result.get("name"), str)
                or not isinstance(result.get("checks"), int) or not isinstance(result.get("failures"), int)
                or not isinstance(result.get("misses"), list) or result["failures"] != len(result["misses"])
                or not 0 <= result["failures"] <= result["checks"]):
            raise BenchError("garbled case result %r" % (result,))
    names = [result["name"] for result in results]
    if len(set(names)) != len(names):
        raise BenchError("a case was reported twice")
    return results


def run_cases(folder, rtl=RTL, wanted=""):
    """Build and run the cocotb cases; return their results. The simulator's log goes to cases.log."""
    folder = Path(folder)
    result = folder / "cases.json"
    if result.exists():
        result.unlink()
    with open(folder / "cases.log", "w") as log:
        ran = subprocess.run([sys.executable, str(RUNNER), str(folder / "cocotb"), str(result), wanted, str(rtl)],
                             stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    if ran.returncode != 0:
        raise BenchError("the cases did not run (%d); see %s" % (ran.returncode, folder / "cases.log"))
    return case_results(result)


def listed_misses(path=LISTED):
    """Cases that fail and stay in, with their reasons: a name and a reason a line, # for comments."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError("no list of listed misses: %s" % error)
    listed = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not re.fullmatch(r"[a-z0-9_+-]+", parts[0]) or parts[0] in listed:
            raise BenchError("%s line %d is not a case name and its reason: %r" % (path, number, line))
        listed[parts[0]] = parts[1].strip()
    return listed


def report(total, found, results, listed=None):
    """The bench's lines. Failed checks of a listed case count in listed_failures, every other in failures."""
    listed = listed or {}
    lines = ["unknown after reset: %s" % name for name in found]
    for result in results:
        reason = listed.get(result["name"])
        if result["failures"]:
            lines.append("case %s: %d of %d checks failed: %s%s" % (
                result["name"], result["failures"], result["checks"], "; ".join(result["misses"]),
                " (listed: %s)" % reason if reason else ""))
        elif reason:
            lines.append("listed case %s passes now" % result["name"])
    lines.append("unknown_outputs = %d" % total)
    lines.append("failures = %d" % sum(result["failures"] for result in results if result["name"] not in listed))
    lines.append("listed_failures = %d" % sum(result["failures"] for result in results if result["name"] in listed))
    lines.append("cases = %d" % len(results))
    return lines


def measure(folder, rtl):
    listed = listed_misses()
    total, found = unknown_outputs(folder, rtl)
    results = run_cases(folder, rtl)
    missing = sorted(set(listed) - set(result["name"] for result in results))
    if missing:
        raise BenchError("listed cases that were not run: %s" % ", ".join(missing))
    return report(total, found, results, listed)


def main(rtl=RTL):
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            lines = measure(folder, rtl)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                lines = measure(scratch, rtl)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


# Not niced: at niceness 10 beside the closed-loop benches its 134 s of CPU passed its 30 minutes
# (design notes, Run time at ff).
if __name__ == "__main__":
    sys.exit(main())
