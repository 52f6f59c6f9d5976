#!/usr/bin/env python3
"""Draws the tuning curves and the lock transient from the typical-corner runs of `make loop` or of a whole run.

python3 doc/plots.py build/signoff            (the runs of make loop)
python3 doc/plots.py build/signoff/kosphase   (a whole signoff run)
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

HERE = Path(__file__).resolve().parent


def tuning(folder):
    table = numpy.loadtxt(folder / "tuning_table.txt", skiprows=1, ndmin=2)
    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=100)
    for band in numpy.unique(table[:, 0]):
        rows = table[table[:, 0] == band]
        rows = rows[numpy.argsort(rows[:, 1])]
        axes.plot(rows[:, 1], rows[:, 2] / 1e6, marker=".", linewidth=0.8, color="tab:blue")
    axes.axhspan(600, 800, color="tab:green", alpha=0.12, label="600 to 800 MHz")
    axes.set_xlabel("DAC code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Ring tuning, schematic, tt (tuning bench)", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(HERE / "tuning_tt.png")


def lock(folder):
    table = numpy.loadtxt(folder / "lock_transient.txt", ndmin=2)
    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=100)
    axes.plot(table[:, 0] * 1e6, table[:, 1] / 1.25e-9, marker=".", linewidth=0.8)
    axes.axhspan(-0.05, 0.05, color="tab:green", alpha=0.15, label="lock row, 0.05 UI")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("FB - REF at the PFD (UI of 1.25 ns)")
    axes.set_title("Settling from 0.3 UI, tt (loop bench, behavioural ring and divider)", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "lock_tt.png")


def typical(runs, *benches):
    """The tt folder of the first of benches that ran, in a whole run or in a signoff sim run."""
    for bench in benches:
        for folder in (runs / "spec" / bench / "tt", runs / ("kosphase.sim.%s" % bench) / "spec" / bench / "tt"):
            if folder.is_dir():
                return folder
    raise SystemExit("no tt run of %s under %s" % (" or ".join(benches), runs))


def main():
    runs = Path(sys.argv[1])
    tuning(typical(runs, "tuning", "dac"))
    lock(typical(runs, "loop"))


if __name__ == "__main__":
    main()
