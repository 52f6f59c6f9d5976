#!/usr/bin/env python3
"""Writes the README's results table from a signoff run's spec/table.md."""

import sys
import tomllib
from pathlib import Path

START = "<!-- results start -->"
STOP = "<!-- results stop -->"

# which run makes each row's figure, and what it simulates
SOURCES = {
    "tuning": "tuning bench, schematic",
    "loop": "settling run: 1 us or more after a 0.3 UI step, until settled, behavioural ring and divider through fitted source impedances, every other block schematic",
    "cycles": "cycles run: 5 warm-up and 10 judged REF cycles started in lock, every block schematic, DAC code, target and zero-charge point from its own runs",
    "spacing": "spacing bench: ring and all buffers with lane loads, schematic, 30 mismatch samples",
    "model": "model bench: phase-domain model from block benches at the corner (jitter an estimate from device "
             "noise and simulated sensitivities; ramps and relock through the logic in cocotb)",
    "logic": "logic bench: Icarus reset test and cocotb bench around the plant",
    "flow": "logic flow",
}

PUMP_CODE = "at the pump code of a 1.7 MHz crossover, not the one the GAIN state's rule writes"

# what a row's figure leaves out, or where it departs from the product
NOTES = {
    "relock": "leaves out the transistor ring's fast restart out of standby and the pump's slow return after "
              "cp_en; with both in it, the relock from standby fails 3 us, which no bench here runs yet (pending "
              "ring-standby-relock, relock-wake)",
    "power": "leaves out the logic, which the decks run in d_cosim; the power row with the logic is not judged "
             "yet (pending logic-power)",
    "jitter": PUMP_CODE,
    "jitter_stretch": PUMP_CODE,
    "bandwidth": PUMP_CODE,
}


def rows(table_text, limits_text):
    """The run's table lists the rows in the order of the limits file, by their about text."""
    specs = tomllib.loads(limits_text)["spec"]
    unknown = set(NOTES) - {spec["name"] for spec in specs}
    if unknown:
        raise SystemExit("notes for rows the limits do not hold: %s" % ", ".join(sorted(unknown)))
    lines = [line for line in table_text.splitlines() if line.startswith("|")][2:]
    if len(lines) != len(specs):
        raise SystemExit("the run's table has %d rows, the limits %d" % (len(lines), len(specs)))
    out = []
    for spec, line in zip(specs, lines):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] != spec["about"]:
            raise SystemExit("row %s is out of order in the run's table" % spec["name"])
        _, limit, worst, unit, where, _, _, status = cells
        bench = spec["figure"].split(".")[0]
        out.append("| %s | %s | %s %s | %s | %s | %s | %s |" % (spec["name"], limit, worst, unit, where, status,
                                                                 SOURCES.get(bench, bench),
                                                                 NOTES.get(spec["name"], "")))
    return out


def main():
    run, readme = Path(sys.argv[1]), Path(sys.argv[2])
    limits = (readme.parent / "signoff/kosphase.limits.toml").read_text()
    table = ["| Row | Limit | Worst | Where | Status | Run | Note |", "|---|---|---|---|---|---|---|"]
    table += rows((run / "spec/table.md").read_text(), limits)
    text = readme.read_text()
    if START not in text or STOP not in text:
        raise SystemExit("README has no results markers")
    before, rest = text.split(START)
    _, after = rest.split(STOP)
    readme.write_text(before + START + "\n" + "\n".join(table) + "\n" + STOP + after)


if __name__ == "__main__":
    main()
