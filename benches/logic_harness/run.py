"""Builds the logic for cocotb and runs the cases in Icarus: run.py BUILD_FOLDER RESULT_JSON [CASE,CASE...] [RTL] [MODULE]."""

import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CASES = ROOT / "tests/cases/logic"
# the runner hands its own sys.path to the simulator's Python
sys.path[:0] = [str(CASES), str(HERE), str(ROOT)]


def main(build, result, wanted="", rtl=str(ROOT / "rtl"), module="cases"):
    runner = get_runner("icarus")
    runner.build(sources=sorted(Path(rtl).glob("*.sv")), hdl_toplevel="kosphase_ctrl", build_dir=build,
                 timescale=("1ns", "1ps"), always=True, build_args=["-g2012"])
    runner.test(hdl_toplevel="kosphase_ctrl", test_module=module, build_dir=build, test_dir=build,
                results_xml=str(Path(build) / "results.xml"),
                extra_env={"LOGIC_CASES": wanted,
                           "LOGIC_CASES_RESULT": str(result), "COCOTB_RANDOM_SEED": "1"})


if __name__ == "__main__":
    main(*sys.argv[1:])
