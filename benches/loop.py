#!/usr/bin/env python3
"""Settling run: behavioural ring and divider fitted at this corner, every other block on transistors, the logic in d_cosim."""

import copy
import fcntl
import hashlib
import pickle
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy

import behavioural
import closed_loop
import divider as divider_bench
import measure
import pfd as pfd_bench
import phase_model
import reference as reference_bench
import ring as ring_bench
import run_slots
import spice
import tdc as tdc_bench
import tuning as tuning_bench

TARGET = closed_loop.RATIO * closed_loop.REFERENCE
CROSSOVER = 1.7e6
# an eighth of the crossover: with the logic's 2.5 REF cycles from reading to DAC, f_c / 4 leaves 71 degrees
# and a 0.3 UI step overshoots by 20%, f_c / 8 leaves 78 degrees and 11% (model, tt)
ZERO = CROSSOVER / 8
PUMP_UNIT = 74.3e-6
STEP_UI = 0.3
# the ring draws 1.88 to 2.13 mA at 800 MHz over the corners (ring bench); its fit spans 0.8 to 1.25 of this
OPERATING_CURRENT = 2.0e-3
# the ring phase is held until after the second REF edge
FIRST_EDGE = 21e-9
RELEASE = 43e-9
# the model comparison's window, a microsecond from the step's first REF edge
COMPARISON_WINDOW = 1.0e-6
# count limit of the settling run, 55 REF cycles from the first edge: two pauses past the comparison window.
# At 75 cycles the tt run still crept and the whole CI ran past its time (design notes, Run time).
STOP = FIRST_EDGE + 55 * closed_loop.REFERENCE_PERIOD
# the target run reads TARGET_EDGES REF edges, the first TARGET_SKIPPED left out while sel settles; five
# readings gave the target of nine to 0.004 steps (scratch run, tt)
TARGET_EDGES = 7
TARGET_SKIPPED = 2
TARGET_SPAN = 3.0
# worst error over the last LAST_CYCLES is the lock row; its two halves show whether it still falls
LAST_CYCLES = 20
# Once the lock row's window holds LAST_CYCLES released cycles and the model comparison's window is whole,
# the settling run pauses every PAUSE_CYCLES REF cycles and ends at the first pause where it has settled, or
# at STOP. The later half no larger than the earlier holds all along a falling tail, so the tail must also
# have stopped falling: its halves within SETTLED_DROP. At rest the error repeats a pattern of a few cycles
# whose worst differs by a fraction of a picosecond from window to window, so the later half may exceed the
# earlier by SETTLED_RISE.
# A rest that still creeps keeps its worst within both bounds, so the halves' means must also agree
# within SETTLED_MEAN either way.
PAUSE_CYCLES = 5
SETTLED_DROP = 0.01 * closed_loop.UNIT_INTERVAL
SETTLED_RISE = 1e-12
SETTLED_MEAN = 1e-12
# the rest point is the mean error of the last REST_CYCLES cycles
REST_CYCLES = 10
# device bypass and charge tolerance from the A/B runs against a tenth of the tolerance (design notes). The
# far flag's kit flip-flops fail Newton at 48 to 50 ps steps at ff -40 C; 45 ps halved the iterations of
# 40 ns copies of the ff deck but not the CPU of a whole ff settling run, and cost tt 16% (Run time at ff)
STEP_CAP = 45e-12
BYPASS = 0
TOLERANCE = "chgtol=1e-13"
# the settling and target runs' tolerances, from the A/B runs of the settling deck at tt and ff against a
# twentieth of the relative tolerance: 5 and 21% less CPU, the error after eight cycles as near the
# reference as with TOLERANCE (design notes)
SETTLE_TOLERANCE = "chgtol=1e-12 vntol=1e-5 abstol=1e-11 reltol=2e-3"
BLOCKS = ["bias", "band_bank", "dac", "cp", "pfd", "arbiter", "phase_buffer", "lane_buffer", "tdc", "ref_buffer",
          "far_flag"]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# FITS

def fit_ring(corner, operating_current):
    """Frequency and tail current against tail voltage near the operating point, the tail's capacitance
    from a current step, the ring node's transition time and source resistance, with the top netlist's
    buffers and loads on every phase."""
    currents = operating_current * numpy.geomspace(0.8, 1.25, 7)
    folder = corner.folder / "ring_fit"
    step = 0.1 * operating_current
    step_folder = folder / "step"

    def sweep():
        return spice.run_dealt(folder, "sweep", currents, FIT_GROUPS,
                               lambda chosen: ring_bench.deck(corner, chosen, False, extra_vectors=" v(tap0)",
                                                              stop=FIT_STOP, loads=ring_bench.top_loads))

    def step_run():
        source = ["Itail 0 tail pwl(0 %g 8n %g 8.05n %g)"
                  % (operating_current, operating_current, operating_current + step)]
        spice.run(step_folder, "step", ring_bench.deck(corner, [operating_current], False, source=source,
                                                       stop=16e-9, altered=None, loads=ring_bench.top_loads))
        return spice.read_table(step_folder / "point0.txt")

    found = side_by_side({"sweep": sweep, "step": step_run})
    tables = found["sweep"]
    rows = []
    for index, current in enumerate(currents):
        table = tables[index]
        point = ring_bench.ring_frequency(table)
        if point is None:
            raise spice.SimulationError("the ring did not settle at %g A" % current)
        rows.append((current,) + tuple(point))
    current, frequency, tail = (numpy.array(column) for column in zip(*rows))

    # ring node phase 0 to tap 0, and the node's 20 to 80% rise time, at the operating point
    table = tables[3]
    time, node, tap = table["time"], table["v(ph0)"], table["v(tap0)"]
    late = time > time[-1] / 2
    high = numpy.percentile(node[late], 98)
    low = numpy.percentile(node[late], 2)
    node_edges = measure.crossings(time[late], node[late], (high + low) / 2)
    tap_edges = measure.crossings(time[late], tap[late], corner.vdd / 2)
    delays = [tap_edges[tap_edges > edge][0] - edge for edge in node_edges[:-2]]
    rise_low = measure.crossings(time[late], node[late], low + 0.2 * (high - low))
    rise_high = measure.crossings(time[late], node[late], low + 0.8 * (high - low))
    rise = numpy.mean([rise_high[rise_high > edge][0] - edge for edge in rise_low[:-2]])
    resistance = behavioural.source_resistance(rise, current[3], frequency[3], high - low)

    # tail step of 10% at the operating point
    table = found["step"]
    time, volts = table["time"], table["v(tail)"]
    cycle = 1 / numpy.interp(operating_current, current, frequency)
    before = numpy.mean(volts[(time > 8e-9 - 3 * cycle) & (time < 8e-9)])
    after = numpy.mean(volts[time > 16e-9 - 3 * cycle])
    tail_resistance = (after - before) / step
    # the tail voltage's first-order settling: area between the final value and the response
    window = time > 8.05e-9
    area = numpy.trapezoid(after - volts[window], time[window])
    tau = max(area / (after - before), 1e-12)
    capacitance = tau / tail_resistance
    fit = behavioural.RingFit(tail, current, frequency, capacitance, rise, source_resistance=resistance)
    return fit, float(numpy.mean(delays))


# frequency and tail voltage from 10 to 20 ns of the ring bench's 10 to 30 ns: 0.001% and 0.08 mV apart
# (scratch run, tt)
FIT_STOP = 20e-9
FIT_GROUPS = 3
PROBE_BANDS = (0, 8, 14)
MIDDLE_CODE = 2048


def bracketing_bands(bands, frequencies, target):
    """The two even bands on either side of the band whose mid-code frequency is target, from mid-code
    frequencies at a few probe bands; the band that holds target nearest its middle is one of them."""
    bands = numpy.asarray(bands, dtype=float)
    frequencies = numpy.asarray(frequencies, dtype=float)
    if bands.size < 2 or bands.shape != frequencies.shape or not numpy.all(numpy.isfinite(frequencies)):
        raise spice.SimulationError("probe frequencies missing or garbled: %s at bands %s" % (frequencies, bands))
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise spice.SimulationError("frequency does not rise with the band: %s" % frequencies)
    where = float(numpy.interp(target, frequencies, bands))
    lower = min(max(2 * int(where // 2), 0), 12)
    return [lower, lower + 2]


def operating_point(corner):
    """Band and code for 800 MHz from the transistor bias, band bank and DAC, and the DAC gain there.
    Mid-code probes place the target among the bands; both ends of the two even bands around it follow."""
    probes = tuning_bench.simulate(corner, "probes", [(band, MIDDLE_CODE, corner.temp, tuning_bench.STOP,
                                                       tuning_bench.BAND_MAX_STEP) for band in PROBE_BANDS])
    bands = bracketing_bands(PROBE_BANDS, probes, TARGET)
    ends = [(band, code, corner.temp, tuning_bench.STOP, tuning_bench.BAND_MAX_STEP) for band in bands for code in (0, 4095)]
    found = tuning_bench.simulate(corner, "bands", ends)
    low = numpy.array(found[0::2])
    high = numpy.array(found[1::2])
    holding = [index for index in range(len(bands)) if low[index] < TARGET < high[index]]
    if not holding:
        raise spice.SimulationError("no band holds 800 MHz: %s .. %s" % (low, high))
    index = min(holding, key=lambda i: abs((TARGET - low[i]) / (high[i] - low[i]) - 0.5))
    band = bands[index]
    guess = int(round(4095 * (TARGET - low[index]) / (high[index] - low[index])))
    codes = [max(guess - 128, 0), min(guess + 128, 4095)]
    found = tuning_bench.simulate(corner, "codes", [(band, code, corner.temp, tuning_bench.STOP, tuning_bench.MAX_STEP)
                                                        for code in codes])
    gain = (found[1] - found[0]) / (codes[1] - codes[0])
    code = int(round(codes[0] + (TARGET - found[0]) / gain))
    return band, min(max(code, 0), 4095), gain


def fitted_code(corner, band, code, gain, current, tail_volts):
    """DAC code at which bias, band bank and DAC deliver the fitted ring's 800 MHz current into its
    800 MHz tail voltage, from two operating points. The tuning bench's code sets the transistor ring to
    800 MHz, but the behavioural ring's fit differs from it by up to a percent, which the proportional
    path alone would hold with more than half a ring period of static error."""
    therm = " ".join("therm%d" % cell for cell in range(1, 64))
    binary = " ".join("bin%d" % bit for bit in range(6))
    codes = [max(code - 64, 0), min(code + 64, 4095)]
    found = []
    for index, trial in enumerate(codes):
        levels = tuning_bench.bits(band, trial)
        lines = ["* tail current at a fixed tail voltage",
                 ".include %s" % corner.header,
                 spice.block_includes(corner, ["bias", "band_bank", "dac", "cp"]),
                 "vdd vdd 0 {vdd}", "vss vss 0 0", "Vtail tail 0 %.6f" % tail_volts,
                 "Xbias vdd vss vss ib_band ib_dac ib_cp bias",
                 "Xband vdd vss tail band0 band1 band2 band3 ib_band band_bank",
                 "Xdac vdd vss tail %s %s ib_dac dac" % (therm, binary),
                 "Xpump vdd vss tail vss vdd vss vdd ib_cp vdd vdd vdd vdd cp"]
        lines += ["V%s %s 0 %g" % (name, name, corner.vdd * value) for name, value in levels.items()]
        lines += [".control", "op", "echo \"current = $&i(Vtail)\" > current.txt", ".endc", ".end"]
        folder = corner.folder / ("fitted_code%d" % index)
        spice.run(folder, "current", "\n".join(lines) + "\n")
        found.append(spice.read_figures(folder / "current.txt")["current"])
    slope = (found[1] - found[0]) / (codes[1] - codes[0])
    return int(min(max(round(codes[0] + (current - found[0]) / slope), 0), 4095))


# the step of each sample varies by 0.06 ps rms (TDC bench, tt): six give the mean to about 0.03 ps
STEP_SAMPLES = 6
EDGE_FIT_STOP = 9e-9
# fb of the edge fit rises this long into the run, after its window has opened
EDGE_FIT_FEEDBACK = 5e-9


def edge_fit_deck(corner, folder, fit, current, tail_volts, feedback_edge, window_edge):
    """The behavioural ring into the top netlist's phase buffers, lanes and taps, and the behavioural divider
    into the divider bench's loads: a kit flop's clock and 10 fF on fb, a kit gate on window."""
    lines = ["* behavioural ring and divider into the transistor loads",
             ".include %s" % corner.header,
             spice.block_includes(corner, ["phase_buffer", "lane_buffer"], replaced=("ring", "divider")),
             spice.standard_cells(folder, ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1"]),
             behavioural.ring_subcircuit(fit, closed_loop.RATIO, 0.0, 0.0),
             behavioural.divider_subcircuit(closed_loop.RATIO, EDGE_FIT_FEEDBACK, feedback_edge, 0.0,
                                            window_edge=window_edge),
             "vdd vdd 0 {vdd}", "vss vss 0 0",
             "Itail 0 tail dc %.6e" % current,
             "Xring tail vss vdd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring"]
    for k in range(8):
        lines.append("Xphase%d vdd vss ph%d ph%d buffered%d phase_buffer" % (k, k, (k + 4) % 8, k))
        lines += ring_bench.top_loads(k)
    lines += ["Xdivider vdd vss tap0 vss vss vss vss vdd fb fb_slow window divider",
              "Xfeedback_load fb vdd vdd vss vss vdd vdd feedback_q sky130_fd_sc_hd__dfrtp_1",
              "Cwire_fb fb vss 10f",
              "Xwindow_load window vss vss vdd vdd window_b sky130_fd_sc_hd__inv_1",
              ".ic v(tail)=%.6f" % tail_volts]
    vectors = "v(xring.source0) v(ph0) v(tap0) v(xdivider.fb_source) v(fb) v(xdivider.window_source) v(window)"
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "tran 1p %g 0 2p" % EDGE_FIT_STOP, "wrdata edges.txt %s" % vectors, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rise_and_lag(time, node, source, low, high, start=0.0):
    """Mean 20 to 80% rise of a node swinging from low to high after start, and the mean delay of its
    mid-swing crossings after its source's."""
    keep = time >= start
    time, node, source = time[keep], node[keep], source[keep]
    span = high - low
    lows = measure.crossings(time, node, low + 0.2 * span)
    highs = measure.crossings(time, node, low + 0.8 * span)
    rises = [highs[highs > edge][0] - edge for edge in lows if numpy.any(highs > edge)]
    middles = measure.crossings(time, node, low + 0.5 * span)
    sources = measure.crossings(time, source, low + 0.5 * span)
    lags = [edge - sources[sources < edge][-1] for edge in middles if numpy.any(sources < edge)]
    if not rises or not lags:
        raise spice.SimulationError("no rising edge to fit after %g s" % start)
    return float(numpy.mean(rises)), float(numpy.mean(lags))


def edge_fit_errors(table, vdd, tail_volts, edges, node_to_tap):
    """Rises and lags of the ring node, fb and window in the edge fit's run, and each rise's error against
    the transistor's; the ring node's also the node to tap delay's error."""
    time = table["time"]
    ring_rise, ring_lag = rise_and_lag(time, table["v(ph0)"], table["v(xring.source0)"], 0.0, tail_volts, 3e-9)
    tap = measure.crossings(time, table["v(tap0)"], vdd / 2)
    middles = measure.crossings(time[time > 3e-9], table["v(ph0)"][time > 3e-9], tail_volts / 2)
    delays = [tap[tap > edge][0] - edge for edge in middles if numpy.any(tap > edge)]
    if not delays:
        raise spice.SimulationError("no tap edge after a ring node edge in the edge fit")
    feedback_rise, feedback_lag = rise_and_lag(time, table["v(fb)"], table["v(xdivider.fb_source)"], 0.0, vdd)
    window_rise, _ = rise_and_lag(time, table["v(window)"], table["v(xdivider.window_source)"], 0.0, vdd)
    found = {"ring": ring_rise, "feedback": feedback_rise, "window": window_rise}
    errors = {name: found[name] / edges[name] - 1 for name in found}
    errors["node_to_tap"] = float(numpy.mean(delays)) - node_to_tap
    lags = {"ring": ring_lag, "feedback": feedback_lag, "node_to_tap": float(numpy.mean(delays))}
    return found, lags, errors


def fit_edges(corner, fit, current, tail_volts, feedback_edge, window_edge, node_to_tap):
    """Source edges of the behavioural ring and divider for the transistor rises into the same loads: one
    run at the transistor rises, each source edge corrected in quadrature for what its load added, and a
    second run whose errors are the fit's. Returns the source edges, the lags of ring node and fb after
    their sources with the behavioural ring's node to tap delay, and the errors."""
    targets = {"ring": fit.transition, "feedback": feedback_edge, "window": window_edge}
    sources = dict(targets)
    for attempt in ("first", "fitted"):
        folder = corner.folder / "edge_fit" / attempt
        folder.mkdir(parents=True, exist_ok=True)
        fit.edge = sources["ring"]
        spice.run(folder, "edges", edge_fit_deck(corner, folder, fit, current, tail_volts, sources["feedback"],
                                                 sources["window"]))
        found, lags, errors = edge_fit_errors(spice.read_table(folder / "edges.txt"), corner.vdd, tail_volts,
                                              targets, node_to_tap)
        if attempt == "first":
            sources = {name: float(numpy.sqrt(max(targets[name] ** 2 - (found[name] ** 2 - sources[name] ** 2),
                                                  (targets[name] / 4) ** 2))) for name in targets}
    return sources, lags, errors


def fine_step(corner):
    """The line's mean step at 800 MHz from STEP_SAMPLES samples."""
    return tdc_bench.line_step(corner, TARGET, STEP_SAMPLES, "tdc_loop")


# SETTLING RUN

def settling_deck(corner, folder, setup, writes, theta_start, stop, walk=None, step_cap=STEP_CAP, bypass=BYPASS,
                  tolerance=SETTLE_TOLERANCE, pause=None, extra_vectors=(), guess=(), operating_point=False):
    """The settling run's deck. The logic's lines start at their preset levels, so the bias lines of the
    pump, DAC and band bank are at their settled voltages from the operating point on. With pause, the
    transient pauses there and writes the REF and FB record (spice.run_paused), and the whole record is
    left to the run's final lines (settling_record). guess holds .nodeset lines; with operating_point the
    deck only writes every node at its transient's operating point (operating_guess)."""
    fit = setup["fit"]
    texts = [(spice.BLOCKS / (block + ".spice")).read_text() for block in BLOCKS]
    models = [spice.standard_cells(folder, closed_loop.used_standard_cells(texts))]
    # with a walk the ring's phase is never released and moves at that rate through the run
    release = RELEASE if walk is None else stop + 1
    models.append(behavioural.ring_subcircuit(fit, closed_loop.RATIO, theta_start, release, walk=walk or 0.0))
    models.append(behavioural.divider_subcircuit(closed_loop.RATIO, setup["divider_delay"],
                                                 setup["feedback_source_edge"], FIRST_EDGE - 1e-9,
                                                 window_edge=setup["window_source_edge"]))
    vectors = settling_record(extra_vectors).split()[2:]
    control = ["option klu", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    if operating_point:
        control += ["tran 5p %g" % GUESS_STOP, "wrdata %s all" % GUESS_FILE]
    elif pause is None:
        control += ["save %s" % " ".join(vectors), "tran 5p %g 0 %g" % (stop, step_cap), settling_record(extra_vectors)]
    else:
        control += ["save %s" % " ".join(vectors)] + spice.first_pause(pause) + ["tran 5p %g 0 %g" % (stop, step_cap)] + spice.after_pause(0, PAUSE_WRITE)
    extra = closed_loop.reference_source(FIRST_EDGE) + closed_loop.start_conditions(writes, corner.vdd)
    extra.append(".options bypass=%d %s" % (bypass, tolerance))
    extra += list(guess)
    blocks = spice.block_includes(corner, BLOCKS, replaced=("ring", "divider"))
    return closed_loop.deck("kosphase settling run", corner, blocks, models, extra, control, writes=writes)


# OPERATING POINT GUESS

# The ff decks' operating point needs gmin stepping (about 120 s): with every node's value from a run of
# the same deck it takes under 50 Newton iterations (design notes). The transient's operating point is
# taken, since a plain op ignores the .ic lines.
GUESS_STOP = 20e-12
GUESS_FILE = "operating_point.txt"
# behavioural sources and the logic's bridge outputs, which their own elements set
GUESS_SKIPPED = re.compile(r"(_logic$|_source$|^vdd$|^vss$|xring\.source)")


def read_operating_point(path):
    """Node voltages at the first time point of a wrdata table of every vector (branch currents left out)."""
    lines = Path(path).read_text().split("\n")
    if len(lines) < 2:
        raise spice.SimulationError("%s has no operating point" % path)
    names, values = lines[0].split(), lines[1].split()
    if len(names) != len(values) or not names:
        raise spice.SimulationError("%s: %d names for %d values" % (path, len(names), len(values)))
    try:
        numbers = [float(value) for value in values]
    except ValueError:
        raise spice.SimulationError("%s: unreadable first row" % path)
    return {name: number for name, number in zip(names, numbers) if name != "time" and "#" not in name}


def nodeset_lines(nodes, deck, per_line=6):
    """.nodeset lines for the nodes, less those the deck holds with .ic and those its sources set."""
    held = set()
    for line in deck.splitlines():
        if line.lower().startswith(".ic"):
            held.update(name.lower() for name in re.findall(r"v\(([^)]+)\)", line))
    items = ["v(%s)=%.6g" % (name, value) for name, value in nodes.items()
             if name.lower() not in held and not GUESS_SKIPPED.search(name)]
    return [".nodeset " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]


def operating_guess(corner, folder, setup, writes, theta_start, walk=None):
    """.nodeset lines for a settling deck from its operating point, run in a folder of its own that holds
    the logic and presets."""
    deck = settling_deck(corner, folder, setup, writes, theta_start, STOP, walk=walk, operating_point=True)
    spice.run(folder, "guess", deck)
    return nodeset_lines(read_operating_point(folder / GUESS_FILE), deck)


SETTLING_VECTORS = ["v(ref)", "v(xtop.fb)", "v(xtop.tail)", "v(ring_phase)", "v(xtop.up)", "v(xtop.dn)", "i(vsupply)"]
PAUSE_WRITE = ["wrdata edges.txt v(ref) v(xtop.fb)"]


def settling_record(extra_vectors=()):
    return "wrdata settle.txt %s" % " ".join(SETTLING_VECTORS + ["v(%s)" % name for name in closed_loop.THERM
                                                                  + closed_loop.BIN + closed_loop.SEL
                                                                  + closed_loop.COARSE + closed_loop.FINE]
                                             + list(extra_vectors))


def settling_pauses(first_edge, release, stop, window=COMPARISON_WINDOW, period=closed_loop.REFERENCE_PERIOD,
                    last=LAST_CYCLES, every=PAUSE_CYCLES):
    """Pause moments: half a REF period after the later of the edge that completes `last` edges after the
    release and the last edge inside the comparison window from first_edge, then every `every` REF periods,
    and the run's stop as the last."""
    if not first_edge < release < stop or period <= 0 or window < 0 or last < 1 or every < 1:
        raise ValueError("pauses need first_edge < release < stop, a window and a positive period, last and every")
    released = int(numpy.floor((release - first_edge) / period)) + 1
    compared = int(numpy.ceil(window / period - 1e-9)) - 1
    first = first_edge + max(released + last - 1, compared) * period + period / 2
    if first >= stop:
        raise ValueError("the first pause at %g s is past the stop at %g s" % (first, stop))
    moments = [float(moment) for moment in numpy.arange(first, stop - period / 4, every * period)]
    return moments + [stop]


def has_settled(edges, errors, release, last=LAST_CYCLES, drop=SETTLED_DROP, rise=SETTLED_RISE, mean=SETTLED_MEAN):
    """True once the last `last` errors after the release exist, the worst of their later half is at most
    rise above the earlier half's and at most drop below it, and the two halves' means are within mean."""
    edges = numpy.asarray(edges, dtype=float)
    errors = numpy.asarray(errors, dtype=float)
    if edges.shape != errors.shape or edges.ndim != 1:
        raise ValueError("edges and errors must be rows of one length")
    released = errors[edges > release]
    if released.size < last:
        return False
    earlier, later = settling_halves(released, last)
    means = numpy.mean(released[-last:-last // 2]), numpy.mean(released[-last // 2:])
    return bool(later <= earlier + rise and earlier - later <= drop and abs(means[1] - means[0]) <= mean)


def rest_from(errors, zero, cycles=REST_CYCLES):
    """Mean of the last `cycles` errors less zero, the arbiter's zero from the PFD bench."""
    errors = numpy.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < cycles or not numpy.all(numpy.isfinite(errors[-cycles:])):
        raise ValueError("need %d finite errors, got %s" % (cycles, errors.shape))
    if not numpy.isfinite(zero):
        raise ValueError("the arbiter's zero is not a number: %r" % zero)
    return float(numpy.mean(errors[-cycles:]) - zero)


def code_of(table, vdd):
    therm = sum((table["v(%s)" % name] > vdd / 2).astype(int) for name in closed_loop.THERM)
    binary = sum((table["v(%s)" % name] > vdd / 2).astype(int) << bit for bit, name in enumerate(closed_loop.BIN))
    return therm * 64 + binary


def readings(table, vdd, lut, period):
    """TDC readings at each REF edge, decoded as the logic does: LUT[sel] + count of fine ones, mod P."""
    time = table["time"]
    edges = measure.crossings(time, table["v(ref)"], vdd / 2)
    edges = edges[edges + 5e-9 < time[-1]]
    if edges.size == 0:
        raise spice.SimulationError("no REF edge has a TDC reading")
    for name in closed_loop.SEL + closed_loop.FINE:
        if not numpy.all(numpy.isfinite(table["v(%s)" % name])):
            raise ValueError("v(%s) holds NaN or infinity" % name)
    values = []
    for edge in edges:
        sample = numpy.searchsorted(time, edge + 5e-9)
        selected = sum(int(table["v(%s)" % name][numpy.searchsorted(time, edge - 0.2e-9)] > vdd / 2) << bit
                       for bit, name in enumerate(closed_loop.SEL))
        fine = sum(int(table["v(%s)" % name][sample] > vdd / 2) for name in closed_loop.FINE)
        values.append((lut[selected] + fine) % period)
    return edges, numpy.array(values)


def wrapped_mean(values, period):
    """Mean of readings that may wrap: differences from the first, wrapped to half a period, added back."""
    first = values[0]
    differences = (values - first + period / 2) % period - period / 2
    return (first + numpy.mean(differences)) % period


def settling_halves(errors, last):
    """Worst |error| over the first and the second half of the last `last` errors. A settled run has the
    second no larger than the first."""
    errors = numpy.asarray(errors, dtype=float)
    if last < 2 or last % 2:
        raise ValueError("last must be an even number of at least 2")
    if errors.ndim != 1 or errors.size < last or not numpy.all(numpy.isfinite(errors)):
        raise ValueError("need %d finite errors, got %s" % (last, errors.shape))
    window = numpy.abs(errors[-last:])
    return float(numpy.max(window[:last // 2])), float(numpy.max(window[last // 2:]))


def step_mismatch_pct(setup, edges, errors):
    """The model's response to the same step against the settling run's, over a microsecond from the first
    REF edge; the ring's phase is held until its release, as in the run."""
    # the pump's current as the PFD bench's charge sweep gives it at this corner, not its nominal unit
    parameters = replace(phase_model.setup_parameters(setup, ratio=closed_loop.RATIO, pump_unit=PUMP_UNIT),
                         pump_amp=setup["pump_slope"])
    mismatch, _, _ = phase_model.phase_loop.compare_with_run(parameters, edges, errors, step_edge_s=FIRST_EDGE,
                                                              window_s=1e-6, held_s=RELEASE - FIRST_EDGE)
    return mismatch


def in_folder(corner, name):
    """A copy of the corner that works in a folder of its own, so that block benches can run side by side."""
    own = copy.copy(corner)
    own.folder = corner.folder / name
    own.folder.mkdir(parents=True, exist_ok=True)
    return own


def side_by_side(jobs):
    """Run independent block benches at once, one ngspice thread each; the first failure is raised."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def block_presets(corner):
    """Block benches at this corner and the presets that need no zero-charge point."""
    found = side_by_side({
        "operating_point": lambda: operating_point(in_folder(corner, "presets_tuning")),
        "ring": lambda: fit_ring(in_folder(corner, "presets_ring"), OPERATING_CURRENT),
        "step": lambda: fine_step(in_folder(corner, "presets_tdc")),
        "divider": lambda: divider_bench.feedback_timing(in_folder(corner, "presets_divider")),
        "reference": lambda: reference_bench.delay(in_folder(corner, "presets_reference"))})
    band, code, dac_gain = found["operating_point"]
    fit, node_to_tap = found["ring"]
    current_error, frequency_error = fit.worst_fit_error()
    if max(current_error, frequency_error) > 0.01:
        raise spice.SimulationError("the ring fit misses by %.1f%% in current, %.1f%% in frequency"
                                    % (100 * current_error, 100 * frequency_error))
    slope = (numpy.polyval(numpy.polyder(fit.frequency_fit), fit.tail_volts)
             / numpy.polyval(numpy.polyder(fit.current_fit), fit.tail_volts))
    ring_gain = float(numpy.interp(TARGET, fit.frequency, slope))
    # charge pump for the crossover, at whose code the zero-charge point is measured
    pump = 2 * numpy.pi * closed_loop.RATIO * CROSSOVER / ring_gain
    icp = int(min(max(round(pump / PUMP_UNIT) - 1, 0), 7))
    blocks = {"band": band, "code": code, "dac_gain": dac_gain, "fit": fit, "ring_gain": ring_gain,
              "feedback_delay": node_to_tap + found["divider"][0],
              "node_to_tap": node_to_tap,
              "feedback_edge": found["divider"][1],
              "window_edge": found["divider"][2],
              "tail_volts": float(numpy.interp(TARGET, fit.frequency, fit.tail_volts)),
              "current": float(numpy.interp(TARGET, fit.frequency, fit.current)),
              "reference_delay": found["reference"],
              "step": found["step"],
              "icp": icp}

    # table from the fine step; the integral shift as the logic's calibration sets it from N, P and I_cp, and
    # the one the measured gains would give, for comparison
    blocks["period"] = closed_loop.UNIT_INTERVAL / blocks["step"]
    blocks["shift"] = phase_model.phase_loop.calibrated_shift(closed_loop.RATIO, int(round(16 * blocks["period"])), icp)
    blocks["shift_from_gains"] = phase_model.phase_loop.integral_shift(ring_gain, (icp + 1) * PUMP_UNIT, abs(dac_gain),
                                                                       blocks["step"], ZERO)
    blocks["lut"] = [k * blocks["period"] / 8 for k in range(8)]
    return blocks


def finish_presets(corner, blocks):
    """The fitted ring's code and the pump's zero-charge point at the block presets, and the lock phase."""
    found = side_by_side({
        "fitted_code": lambda: fitted_code(in_folder(corner, "presets_code"), blocks["band"], blocks["code"],
                                           blocks["dac_gain"], blocks["current"], blocks["tail_volts"]),
        "zero_charge": lambda: pfd_bench.zero_charge_and_slope(in_folder(corner, "presets_pfd"), blocks["tail_volts"],
                                                            band=blocks["band"], code=blocks["code"],
                                                            icp=blocks["icp"], loads=ring_bench.top_loads)})
    setup = dict(blocks)
    setup["fitted_code"] = found["fitted_code"]
    setup["zero_charge"], setup["pump_slope"] = found["zero_charge"]
    setup["theta_lock"] = behavioural.lock_theta(closed_loop.RATIO, FIRST_EDGE + setup["reference_delay"],
                                                 setup["feedback_delay"], setup["zero_charge"])
    return setup


def normalised_netlist(text):
    """A netlist's text without comment lines, inline comments or spacing, for comparing circuits."""
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].strip()
        if line and not line.startswith("*"):
            lines.append(" ".join(line.lower().split()))
    return "\n".join(lines)


def presets_key(corner):
    """Digest of everything the block presets depend on: the corner, its model header, each block's circuit
    as the bench's decks include it (from signoff's netlist where that holds the block) and the benches'
    code. Two benches at one corner whose decks hold the same circuits get the same key."""
    given = spice.subcircuits(corner.netlist)
    circuits = {}
    for path in sorted(spice.BLOCKS.glob("*.spice")):
        if path.stem.lower() not in given:
            circuits[path.stem.lower()] = normalised_netlist(path.read_text())
    netlist = normalised_netlist(corner.netlist.read_text())
    for name in sorted(given):
        circuits[name] = netlist
    digest = hashlib.sha256()
    for part in [corner.name, corner.process, repr(corner.vdd), repr(corner.temp), corner.seed,
                 corner.header.read_text()]:
        digest.update(part.encode() + b"\0")
    for name, text in sorted(circuits.items()):
        digest.update(name.encode() + b"\0" + text.encode() + b"\0")
    for path in sorted(Path(__file__).resolve().parent.glob("*.py")):
        digest.update(path.read_bytes())
    return digest.hexdigest()


def shared_step(corner, name, make):
    """make(corner) run once a corner for the loop and cycles benches of one signoff run.

    The first bench to ask runs it in a folder beside both benches' folders and keeps the result as
    name.pickle; the other waits on the lock and reads it. Returns the result and whether it was read."""
    key = presets_key(corner)
    folder = corner.folder.parent.parent / "presets" / ("%s_%s" % (corner.name, key[:16]))
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / (name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        kept = folder / (name + ".pickle")
        if kept.exists():
            stored = pickle.loads(kept.read_bytes())
            if stored["key"] != key:
                raise spice.SimulationError("presets in %s were made for another circuit" % folder)
            return stored["setup"], True
        own = copy.copy(corner)
        own.folder = folder
        setup = make(own)
        kept.write_bytes(pickle.dumps({"key": key, "setup": setup}))
        return setup, False


def shared_blocks(corner):
    return shared_step(corner, "blocks", block_presets)


def shared_presets(corner):
    """The block presets and then the zero-charge presets, each run once a corner (shared_step)."""
    blocks, blocks_read = shared_blocks(corner)
    setup, setup_read = shared_step(corner, "setup", lambda own: finish_presets(own, blocks))
    return setup, blocks_read and setup_read


def target_walk(setup, count=TARGET_EDGES):
    """The target run's presets, walk rate, start phase and stop."""
    writes = closed_loop.presets(setup["band"], setup["code"], setup["lut"], setup["period"], 0, setup["icp"], 15,
                                 state=closed_loop.STATE_IDLE)
    edges = FIRST_EDGE + closed_loop.REFERENCE_PERIOD * numpy.arange(count)
    span = TARGET_SPAN * setup["step"] * closed_loop.RATIO * closed_loop.REFERENCE
    walk = span / (edges[-1] - edges[TARGET_SKIPPED])
    middle = 0.5 * (edges[-1] + edges[TARGET_SKIPPED])
    return writes, walk, setup["theta_lock"] - walk * middle, edges[-1] + 6e-9


def target_guess(corner, setup):
    """.nodeset lines for the target run from its deck's operating point, with setup's lock phase."""
    writes, walk, theta_start, _ = target_walk(setup)
    folder = corner.folder / "target_guess"
    folder.mkdir(parents=True, exist_ok=True)
    closed_loop.build_logic(folder)
    closed_loop.write_presets(folder, writes)
    return operating_guess(corner, folder, setup, writes, theta_start, walk=walk)


def target_run(corner, setup, count=TARGET_EDGES, name="target", guess=()):
    """The reading at the zero-charge point, from a run whose held ring phase walks across TARGET_SPAN fine
    steps around it over count REF edges."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    closed_loop.build_logic(folder)
    writes, walk, theta_start, stop = target_walk(setup, count)
    closed_loop.write_presets(folder, writes)
    spice.run(folder, "target", settling_deck(corner, folder, setup, writes, theta_start, stop, walk=walk,
                                              guess=guess))
    table = spice.read_table(folder / "settle.txt")
    reference, values = readings(table, corner.vdd, setup["lut"], setup["period"])
    errors = measure.lock_errors(reference, measure.crossings(table["time"], table["v(xtop.fb)"], corner.vdd / 2))
    if errors.size != values.size:
        raise spice.SimulationError("the target run paired %d of %d REF edges with FB" % (errors.size, values.size))
    return target_at(errors[TARGET_SKIPPED:], values[TARGET_SKIPPED:], setup["zero_charge"], setup["period"],
                     setup["step"])


def presets_and_edges(corner):
    """The shared presets, with the behavioural sources' edges fitted beside the zero-charge presets, which
    they do not need, and then the target run's operating point with the pump's zero taken at 0 ps (it moves
    the ring's start phase by a few ps, which the node set does not need to match). Returns the setup,
    whether it was read, and the target run's .nodeset lines."""
    blocks, _ = shared_blocks(corner)

    def edges_and_guess():
        edges = fit_edges(corner, blocks["fit"], blocks["current"], blocks["tail_volts"], blocks["feedback_edge"],
                          blocks["window_edge"], blocks["node_to_tap"])
        guessed = copy.deepcopy(blocks)
        guessed["zero_charge"] = 0.0
        use_edges(guessed, *edges)
        return edges, target_guess(corner, guessed)

    found = side_by_side({"presets": lambda: shared_presets(corner), "edges": edges_and_guess})
    setup, shared = found["presets"]
    edges, guess = found["edges"]
    use_edges(setup, *edges)
    return setup, shared, guess


def use_edges(setup, edges, lags, errors):
    """Source edges of the behavioural ring and divider, the divider's delay for their lags, and the lock
    phase for the fb node's timing."""
    setup["fit"].edge = edges["ring"]
    setup["feedback_source_edge"] = edges["feedback"]
    setup["window_source_edge"] = edges["window"]
    setup["edge_errors"] = errors
    # fb follows the run's own tap 0 by the divider's clock to fb, as the TDC sees the taps; its source
    # leads its node by fb's lag
    clock_to_feedback = setup["feedback_delay"] - setup["node_to_tap"]
    phase_to_feedback = lags["ring"] + lags["node_to_tap"] + clock_to_feedback
    setup["divider_delay"] = phase_to_feedback - lags["feedback"]
    setup["theta_lock"] = behavioural.lock_theta(closed_loop.RATIO, FIRST_EDGE + setup["reference_delay"],
                                                 phase_to_feedback, setup["zero_charge"])


def target_at(errors, values, zero_charge, period, step):
    """The reading at the zero-charge point, from readings taken over a span of REF-to-FB errors.

    A later FB reads fewer steps, one a fine step. The readings are unwrapped around the first, a line is
    fitted to them against the error, and its value at zero_charge is wrapped into the period. A slope
    far from minus one reading a step says the run did not read what it should.
    """
    errors = numpy.asarray(errors, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if errors.size < 4 or errors.size != values.size or not numpy.all(numpy.isfinite(errors + values)):
        raise ValueError("need at least 4 paired finite errors and readings, got %d and %d" % (errors.size, values.size))
    unwrapped = values[0] + (values - values[0] + period / 2) % period - period / 2
    slope, intercept = numpy.polyfit(errors, unwrapped, 1)
    if not -1.5 < slope * step < -0.6:
        raise ValueError("readings change %.2f steps a step of error, not about -1" % (slope * step))
    return float((intercept + slope * zero_charge) % period)


def tracking_folder(corner, setup, name):
    """A run folder with the logic built and the presets that start it in tracking at the fitted code."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    closed_loop.build_logic(folder)
    writes = closed_loop.presets(setup["band"], setup["fitted_code"], setup["lut"], setup["period"], setup["target"],
                                 setup["icp"], setup["shift"])
    closed_loop.write_presets(folder, writes)
    return folder, writes


# FALSE LOCK

# one ring period plus the settling run's step from lock
FALSE_LOCK_START_UI = 1.0 + STEP_UI
# REF cycles of the false-lock run, 3 us: the relock budget from bang-bang to a held lock is 2.44 us
FALSE_LOCK_CYCLES = 150
# lock must hold through the run's last cycles
FALSE_LOCK_HELD_CYCLES = 10


def false_lock():
    """Settling run started one ring period plus STEP_UI from lock: lock must never be high while FB is more
    than half a ring period from REF, and the loop must end on the right edge."""
    corner = spice.Corner()
    figures = {}
    start = cpu_seconds()
    setup, shared, target_nodes = presets_and_edges(corner)
    setup["target"] = target_run(corner, setup, guess=target_nodes)
    folder, writes = tracking_folder(corner, setup, "false_lock")
    stop = FIRST_EDGE + FALSE_LOCK_CYCLES * closed_loop.REFERENCE_PERIOD
    before = cpu_seconds()
    spice.run(folder, "settle", settling_deck(corner, folder, setup, writes, setup["theta_lock"] + FALSE_LOCK_START_UI,
                                              stop, extra_vectors=("v(lock_logic)", "v(far)")))
    settle_cpu = cpu_seconds() - before
    table = spice.read_table(folder / "settle.txt")
    time = table["time"]
    reference_edges = measure.crossings(time, table["v(ref)"], corner.vdd / 2)
    feedback_edges = measure.crossings(time, table["v(xtop.fb)"], corner.vdd / 2)
    paired, errors = measure.paired_errors(reference_edges, feedback_edges)
    lock = table["v(lock_logic)"]
    first_lock = measure.first_rise(time, lock, corner.vdd / 2)
    held = [lock[numpy.searchsorted(time, edge)] > corner.vdd / 2 for edge in paired[-FALSE_LOCK_HELD_CYCLES:]]
    figures["false_lock_cycles"] = measure.false_lock_cycles(paired, errors, time, lock, corner.vdd / 2,
                                                             closed_loop.UNIT_INTERVAL / 2,
                                                             closed_loop.REFERENCE_PERIOD)
    # the first FB edge waits for the divider's start, 1 ns before REF; the second has the held start error
    figures["start_error_ui"] = errors[1] / closed_loop.UNIT_INTERVAL
    figures["final_error_ui"] = measure.lock_error_ui(reference_edges, feedback_edges, closed_loop.UNIT_INTERVAL,
                                                      LAST_CYCLES)
    figures["final_error_signed_ui"] = measure.signed_lock_error_ui(reference_edges, feedback_edges,
                                                                    closed_loop.UNIT_INTERVAL, LAST_CYCLES)
    figures["first_lock_us"] = first_lock * 1e6 if first_lock is not None else -1
    figures["lock_held_end"] = int(all(held))
    far = measure.crossings(time, table["v(far)"], corner.vdd / 2, "fall")
    figures["far_last_clear_us"] = far[-1] * 1e6 if far.size else -1
    figures["far_cycles"] = int(sum(table["v(far)"][numpy.searchsorted(time, edge)] > corner.vdd / 2 for edge in paired))
    figures["cycles"] = len(paired)
    figures["presets_read"] = int(shared)
    figures["settle_cpu_s"] = settle_cpu
    figures["bench_cpu_s"] = cpu_seconds() - start
    numpy.savetxt(corner.folder / "false_lock_transient.txt", numpy.column_stack([paired, errors]),
                  header="reference_edge_s error_s")
    spice.print_figures(figures)
    problems = []
    if figures["false_lock_cycles"]:
        problems.append("lock high in %d cycles with FB over half a ring period off" % figures["false_lock_cycles"])
    if figures["final_error_ui"] > 0.05:
        problems.append("final error %.3f UI" % figures["final_error_ui"])
    if not figures["lock_held_end"]:
        problems.append("lock not held through the last %d cycles" % FALSE_LOCK_HELD_CYCLES)
    if problems:
        raise spice.SimulationError("false-lock run: " + "; ".join(problems))


def main():
    corner = spice.Corner()
    run_slots.closed_loop_at(corner.name)
    figures = {}
    start = cpu_seconds()
    setup, shared, target_nodes = presets_and_edges(corner)
    presets_cpu = cpu_seconds() - start
    # the arbiter's zero is read only after the settling run, so its serial PFD decks run beside both runs
    arbiter_pool = ThreadPoolExecutor(max_workers=1)
    arbiter = arbiter_pool.submit(pfd_bench.arbiter_zero, in_folder(corner, "arbiter"), setup["band"], setup["code"],
                                  icp=setup["icp"], loads=ring_bench.top_loads)
    # the target is held inside the logic, so the settling deck's operating point does not wait for it
    guess_folder, guess_writes = tracking_folder(corner, dict(setup, target=0.0), "settle_guess")
    found = side_by_side({
        "target": lambda: target_run(corner, setup, guess=target_nodes),
        "guess": lambda: operating_guess(corner, guess_folder, setup, guess_writes, setup["theta_lock"] + STEP_UI)})
    setup["target"] = found["target"]
    target_cpu = cpu_seconds() - start - presets_cpu

    folder, writes = tracking_folder(corner, setup, "settle")
    before = cpu_seconds()
    pauses = settling_pauses(FIRST_EDGE, RELEASE, STOP)

    def settled(index):
        record = spice.read_table(folder / "edges.txt")
        edges, errors = measure.paired_errors(measure.crossings(record["time"], record["v(ref)"], corner.vdd / 2),
                                              measure.crossings(record["time"], record["v(xtop.fb)"], corner.vdd / 2))
        return has_settled(edges, errors, RELEASE)

    deck = settling_deck(corner, folder, setup, writes, setup["theta_lock"] + STEP_UI, STOP, pause=pauses[0],
                         guess=found["guess"])
    ended = spice.run_paused(folder, "settle", deck, pauses, PAUSE_WRITE, settled, final=[settling_record()])
    settle_cpu = cpu_seconds() - before
    setup["arbiter_zero"], setup["updown_lead"] = arbiter.result()
    arbiter_pool.shutdown()
    table = spice.read_table(folder / "settle.txt")
    time = table["time"]
    reference_edges = measure.crossings(time, table["v(ref)"], corner.vdd / 2)
    feedback_edges = measure.crossings(time, table["v(xtop.fb)"], corner.vdd / 2)
    codes = code_of(table, corner.vdd)
    paired, errors = measure.paired_errors(reference_edges, feedback_edges)

    figures["lock_error_ui"] = measure.lock_error_ui(reference_edges, feedback_edges, closed_loop.UNIT_INTERVAL,
                                                     LAST_CYCLES)
    figures["lock_error_signed_ui"] = measure.signed_lock_error_ui(reference_edges, feedback_edges,
                                                                   closed_loop.UNIT_INTERVAL, LAST_CYCLES)
    earlier, later = settling_halves(errors, LAST_CYCLES)
    figures["earlier_half_ui"] = earlier / closed_loop.UNIT_INTERVAL
    figures["later_half_ui"] = later / closed_loop.UNIT_INTERVAL
    figures["start_error_ui"] = errors[2] / closed_loop.UNIT_INTERVAL
    figures["zero_charge_ps"] = setup["zero_charge"] * 1e12
    # REF reaches the PFD here through a loaded reference line and FB straight from the divider, while the
    # PFD bench drives both through one kind of buffer, so the rest is read where the arbiter decides: DN's
    # rise less UP's, against the same at the PFD bench's zeros.
    updown = measure.rise_differences(time, table["v(xtop.up)"], table["v(xtop.dn)"], paired, corner.vdd / 2, 2e-9)
    figures["arbiter_zero_ps"] = setup["arbiter_zero"] * 1e12
    figures["updown_lead_ps"] = setup["updown_lead"] * 1e12
    figures["rest_updown_ps"] = rest_from(updown, 0.0) * 1e12
    figures["rest_from_arbiter_ps"] = rest_from(updown, setup["arbiter_zero"] + setup["updown_lead"]) * 1e12
    figures["rest_from_pump_zero_ps"] = rest_from(updown, setup["zero_charge"] + setup["updown_lead"]) * 1e12
    figures["band"] = setup["band"]
    figures["code_preset"] = setup["fitted_code"]
    figures["code_tuning"] = setup["code"]
    figures["code_end"] = codes[-1]
    figures["dac_gain_khz"] = setup["dac_gain"] / 1e3
    figures["ring_gain_mhz_per_ma"] = setup["ring_gain"] / 1e9
    figures["icp_code"] = setup["icp"]
    figures["integral_shift"] = setup["shift"]
    figures["integral_shift_from_gains"] = setup["shift_from_gains"]
    figures["fine_step_ps"] = setup["step"] * 1e12
    figures["period_steps"] = setup["period"]
    figures["target_steps"] = setup["target"]
    figures["tail_capacitance_ff"] = setup["fit"].tail_capacitance * 1e15
    figures["feedback_delay_ps"] = setup["feedback_delay"] * 1e12
    current_error, frequency_error = setup["fit"].worst_fit_error()
    figures["ring_fit_current_pct"] = 100 * current_error
    figures["ring_fit_frequency_pct"] = 100 * frequency_error
    figures["ring_source_ohm"] = setup["fit"].source_resistance
    figures["ring_edge_ps"] = setup["fit"].transition * 1e12
    figures["ring_edge_fit_pct"] = 100 * setup["edge_errors"]["ring"]
    figures["node_to_tap_fit_ps"] = setup["edge_errors"]["node_to_tap"] * 1e12
    figures["feedback_edge_ps"] = setup["feedback_edge"] * 1e12
    figures["feedback_edge_fit_pct"] = 100 * setup["edge_errors"]["feedback"]
    figures["window_edge_fit_pct"] = 100 * setup["edge_errors"]["window"]
    figures["step_mismatch_pct"] = step_mismatch_pct(setup, paired, errors)
    figures["settle_stop_ns"] = 1e9 * min(pauses[ended], STOP)
    figures["settled"] = int(has_settled(paired, errors, RELEASE))
    figures["presets_read"] = int(shared)
    figures["presets_cpu_s"] = presets_cpu
    figures["target_cpu_s"] = target_cpu
    figures["settle_cpu_s"] = settle_cpu
    figures["bench_cpu_s"] = cpu_seconds() - start
    numpy.savetxt(corner.folder / "lock_transient.txt", numpy.column_stack([paired, errors]),
                  header="reference_edge_s error_s")
    spice.print_figures(figures)


if __name__ == "__main__":
    try:
        false_lock() if "--false-lock" in sys.argv[1:] else main()
    except (spice.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
