#!/usr/bin/env python3
import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

HERE = Path(__file__).resolve().parent
SPEC = importlib.util.spec_from_file_location("phase_noise", HERE.parent / "model" / "noise.py")
noise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise)

SOURCES = ["ring", "pump", "dac", "band_bank", "bias", "sigma_delta", "tdc", "reference_buffer"]


def draw(run, output, ratio=16):
    """Phase noise by source at one divide ratio from the model bench's phase_noise.npz."""
    data = numpy.load(run / "phase_noise.npz")
    frequencies = data["frequencies"]
    carrier = ratio * 50e6
    corner = str(data["corner"])
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    total = numpy.zeros_like(frequencies)
    for name in SOURCES:
        key = "n%d_%s" % (ratio, name)
        if key not in data:
            raise KeyError("%s has no %s" % (run, key))
        density = data[key]
        total += density
        jitter = noise.integrated_jitter(frequencies, density, frequencies[0], frequencies[-1]) * 1e12
        axes.semilogx(frequencies, noise.phase_noise_dbc(frequencies, density + 1e-60, carrier), linewidth=1,
                      label="%s, %.2f ps" % (name.replace("_", " "), jitter))
    jitter = noise.integrated_jitter(frequencies, total, frequencies[0], frequencies[-1]) * 1e12
    axes.semilogx(frequencies, noise.phase_noise_dbc(frequencies, total, carrier), color="black", linewidth=1.6,
                  label="sum, %.2f ps rms" % jitter)
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise by source at %d MHz, %s: an ESTIMATE from device noise (.noise) and\n"
                   "simulated sensitivities (charge kicks, block fits), model bench, schematic, 10 kHz to 25 MHz"
                   % (carrier / 1e6, corner), fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: plot_phase_noise.py RUN_FOLDER (the model bench's folder at one corner)")
    draw(Path(sys.argv[1]), HERE / "phase_noise.png")
