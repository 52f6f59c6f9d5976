#!/usr/bin/env python3
"""Phase spacing under mismatch: ring fed by bias, band bank and DAC, eight phase buffers, 40 lane and tap buffers."""

import os
import sys

import numpy

import measure
import spice
import tuning

PHASES = 8
LANES = 4
TARGET = 800e6
TOP_CODE = 4095
BAND = 8
BAND_STEP = 4
PROBE_CODES = (1024, 3072)
PROBE_STOP = 4.5e-9
PROBE_FIRST = 2
PROBE_CYCLES = 1
PROBE_MAX_STEP = 50e-12
SETTLE = 4e-9
STOP = 11e-9
MAX_STEP = 20e-12
FREQUENCY_TOLERANCE = 0.05


def lane_names():
    return ["lane%d_%d" % (lane, k) for lane in range(LANES) for k in range(PHASES)]


def code_sources():
    """Sources for band0..3, therm1..63 and bin0..5 from the deck's parameters band and code (rounded, clamped)."""
    lines = [".param band_int = {floor(band + 0.5)}",
             ".param code_int = {min(max(floor(code + 0.5), 0), %d)}" % TOP_CODE]
    for bit in range(4):
        lines.append("Vband%d band%d vss dc {vdd*(floor(band_int/%d) - 2*floor(band_int/%d))}"
                     % (bit, bit, 1 << bit, 2 << bit))
    for k in range(1, 64):
        lines.append("Vtherm%d therm%d vss dc {vdd*(floor(code_int/64) >= %d ? 1 : 0)}" % (k, k, k))
    for bit in range(6):
        lines.append("Vbin%d bin%d vss dc {vdd*(floor(code_int/%d) - 2*floor(code_int/%d))}"
                     % (bit, bit, 1 << bit, 2 << bit))
    return lines


def probe_lines(probes, level):
    """Control lines: the ring's frequency at each probe code, and in chosen the code for TARGET."""
    lines = []
    for index, code in enumerate(probes):
        lines += ["alterparam code = %d" % code,
                  "reset",
                  "tran 5p %g 0 %g" % (PROBE_STOP, PROBE_MAX_STEP),
                  "meas tran span%d trig v(lane0_0) val=%g rise=%d targ v(lane0_0) val=%g rise=%d"
                  % (index, level, PROBE_FIRST, level, PROBE_FIRST + PROBE_CYCLES),
                  "let rate = %d / span%d" % (PROBE_CYCLES, index),
                  "set f%d = \"$&rate\"" % index,
                  "destroy all"]
    c0, c1 = probes
    lines += ["let target = %g" % TARGET,
              "let f0 = $f0",
              "let f1 = $f1",
              "let chosen = %d + %d * (target - f0) / (f1 - f0)" % (c0, c1 - c0)]
    return lines


def deck(corner, vectors, band=BAND, probes=PROBE_CODES):
    """The sample's deck: short runs at two DAC codes, the code for 800 MHz from them, then the measured run.

    Everything happens in one ngspice session so that one mismatch draw serves the probes and the
    measurement; the code is set by alterparam and reset, which keep the draw.
    """
    level = corner.vdd / 2
    lines = ["* ring, phase, lane and tap buffers with their loads, fed by bias, band bank and DAC",
             ".include %s" % corner.header,
             spice.block_includes(corner, ["ring", "bias", "band_bank", "dac", "phase_buffer", "lane_buffer"]),
             ".param band = %d" % band,
             ".param code = %d" % probes[0],
             "vdd vdd 0 {vdd}",
             "vss vss 0 0"] + tuning.tail_feed() + [
             "Xring tail vss vdd ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 ring"]
    lines += code_sources()
    for k in range(PHASES):
        lines.append("Xpre%d vdd vss ring%d ring%d phase%d phase_buffer" % (k, k, (k + 4) % PHASES, k))
        lines.append("Cwire_phase%d phase%d vss 15f $ 150 um of met2 to five buffers" % (k, k))
        lines.append("Xtap%d vdd vss phase%d tap%d lane_buffer" % (k, k, k))
        lines.append("Cwire_tap%d tap%d vss 10f $ 100 um of met2 to the TDC" % (k, k))
        lines.append("Xtap_load%d tap%d vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ TDC and divider inputs" % (k, k))
        for lane in range(LANES):
            lines.append("Xlane%d_%d vdd vss phase%d lane%d_%d lane_buffer" % (lane, k, k, lane, k))
            lines.append("Xload%d_%d lane%d_%d vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load"
                         % (lane, k, lane, k))
    lines.append(".ic v(ring0)=0 v(ring4)=0.8")
    lines += [".control", "option klu", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    # probes: frequency of lane 0 phase 0 over PROBE_CYCLES periods at two codes, then the code for the
    # target by linear interpolation; when that code is off the DAC's range, the same again BAND_STEP bands
    # lower or higher (the band bank's own mismatch moves a sample's frequency by a few percent)
    lines += ["let band_now = %d" % band]
    lines += probe_lines(probes, level)
    lines += ["let band_next = band_now",
              "if chosen < 0",
              "let band_next = band_now - %d" % BAND_STEP,
              "end",
              "if chosen > %d" % TOP_CODE,
              "let band_next = band_now + %d" % BAND_STEP,
              "end",
              "if band_next <> band_now",
              "let band_now = band_next",
              "alterparam band = $&band_now"]
    lines += probe_lines(probes, level)
    lines += ["end",
              "echo f0 = $f0 > probes.txt",
              "echo f1 = $f1 >> probes.txt",
              "echo band = $&band_now >> probes.txt",
              "echo chosen = $&chosen >> probes.txt",
              "alterparam code = $&chosen",
              "reset",
              "tran 5p %g 0 %g" % (STOP, MAX_STEP),
              "wrdata measured.txt %s" % " ".join("v(%s)" % name for name in vectors),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rising_edges(table, name, level, settle):
    time = table["time"]
    edges = measure.crossings(time, table["v(%s)" % name], level, "rise")
    return edges[edges >= settle]


def spacing_deviations(trains, cycles_needed=3):
    """Mean deviation of each spacing from a period over eight, and the period, from eight rising-edge trains.

    trains[k] holds the rising edges of phase k, which rises k/8 of a period after phase 0. Spacing k runs
    from phase k to phase k + 1 (phase 7 to the next edge of phase 0). Each spacing is averaged over every
    whole cycle, which takes the simulator's interpolation error down; the mismatch it measures is static.
    Raises ValueError when a train is short or uneven or the phases are out of order.
    """
    if len(trains) != PHASES:
        raise ValueError("need %d edge trains, got %d" % (PHASES, len(trains)))
    trains = [measure._edges(train, "phase %d edges" % k, cycles_needed + 1) for k, train in enumerate(trains)]
    periods = numpy.concatenate([numpy.diff(train) for train in trains])
    period = float(numpy.mean(periods))
    if numpy.ptp(periods) > 0.02 * period:
        raise ValueError("periods not steady: %.4g to %.4g s" % (periods.min(), periods.max()))
    sums = numpy.zeros(PHASES)
    counts = numpy.zeros(PHASES)
    for k in range(PHASES):
        following = trains[(k + 1) % PHASES]
        for start in trains[k]:
            later = following[following > start]
            if not later.size:
                continue
            gap = later[0] - start
            if gap > 0.5 * period:
                raise ValueError("phase %d does not follow phase %d within half a period (%.4g s)"
                                 % ((k + 1) % PHASES, k, gap))
            sums[k] += gap
            counts[k] += 1
    if numpy.any(counts < cycles_needed):
        raise ValueError("too few whole cycles: %s" % counts)
    return sums / counts - period / PHASES, period


def error_pct(trains):
    """Worst spacing's deviation from a period over eight, in percent of the period."""
    deviations, period = spacing_deviations(trains)
    return 100 * float(numpy.max(numpy.abs(deviations))) / period


def ring_frequency(table, vdd, settle):
    """Frequency from phase 0 of every lane after settling; None when the ring does not run steadily."""
    try:
        rates = [measure.frequency(rising_edges(table, "lane%d_0" % lane, vdd / 2, settle)) for lane in range(LANES)]
    except ValueError:
        return None
    return float(numpy.mean(rates))


def crossing_edges(table, name, other, settle):
    """Times where v(name) rises through v(other), after settling."""
    difference = table["v(%s)" % name] - table["v(%s)" % other]
    edges = measure.crossings(table["time"], difference, 0.0, "rise")
    return edges[edges >= settle]


def ring_error(table, settle=SETTLE):
    """error_pct at the ring's own crossings, ring k rising through ring k + 4: the ring's share alone."""
    return error_pct([crossing_edges(table, "ring%d" % k, "ring%d" % ((k + PHASES // 2) % PHASES), settle)
                      for k in range(PHASES)])


def phase_error(table, vdd, settle=SETTLE):
    """error_pct at the phase buffers' outputs, before the lane buffers."""
    return error_pct([rising_edges(table, "phase%d" % k, vdd / 2, settle) for k in range(PHASES)])


def lane_errors(table, vdd, settle=SETTLE):
    """error_pct of each lane, from the rising edges of its eight phases at half the supply."""
    return [error_pct([rising_edges(table, "lane%d_%d" % (lane, k), vdd / 2, settle) for k in range(PHASES)])
            for lane in range(LANES)]


def main():
    corner = spice.Corner()
    if not corner.seed:
        raise spice.SimulationError("no mismatch seed: the spacing bench runs one mismatch sample a run")
    before = os.times()
    folder = corner.folder / "sample"
    inner = ["phase%d" % k for k in range(PHASES)] + ["ring%d" % k for k in range(PHASES)]
    spice.run(folder, "spacing", deck(corner, lane_names() + inner))
    after = os.times()
    probes = spice.read_figures(folder / "probes.txt")
    table = spice.read_table(folder / "measured.txt")
    rate = ring_frequency(table, corner.vdd, SETTLE)
    if rate is None or abs(rate / TARGET - 1) > FREQUENCY_TOLERANCE:
        raise spice.SimulationError("ring at %s Hz, not within %g%% of %g Hz (probes %s)"
                                    % (rate, 100 * FREQUENCY_TOLERANCE, TARGET, probes))
    errors = lane_errors(table, corner.vdd)
    spice.print_figures({
        "error_pct": max(errors),
        "lane0_error_pct": errors[0],
        "phase_error_pct": phase_error(table, corner.vdd),
        "ring_error_pct": ring_error(table),
        "frequency_mhz": rate / 1e6,
        "band": probes["band"],
        "code": min(max(round(probes["chosen"]), 0), TOP_CODE),
        "cpu_s": after.children_user + after.children_system - before.children_user - before.children_system,
    })


if __name__ == "__main__":
    try:
        spice.yield_to_closed_loop()
        main()
    except (spice.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
