#!/usr/bin/env python3
"""Logic bench: the Icarus reset test of kosphase_ctrl, once with REF stopped and once with REF running.

Each case starts from the simulator's unknown state, asserts reset, releases it and reads every output
bit, every register address among them, at each check point after the release. It prints
unknown_outputs, the output bits found unknown after reset, summed over both cases.
"""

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


def main(rtl=RTL):
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            total, found = unknown_outputs(folder, rtl)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                total, found = unknown_outputs(scratch, rtl)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1
    for name in found:
        print("unknown after reset: %s" % name)
    print("unknown_outputs = %d" % total)
    return 0


if __name__ == "__main__":
    sys.exit(main())
