#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice

EDGE = 60e-12
SELECT_EDGE = 100e-12
RING_PERIODS = 2          # bench reference period, in ring periods
REFERENCE_FREQUENCY = 50e6
POINTS = {800e6: 16, 600e6: 6}
SETTLED = 1.0e-9          # outputs must not move later than this after ref rises
GUESS_OFFSET = -120e-12   # first guess of the coarse timing against ref; misses are rerun
SPAN = 1.5                # sweep, in phase spacings
CELLS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__buf_1",
         "sky130_fd_sc_hd__inv_1"]
STAGES = 24
OUTPUTS = ["coarse%d" % k for k in range(8)] + ["fine%d" % i for i in range(STAGES)]
TAPS = ["v(xtdc.plus%d)" % i for i in range(STAGES)] + ["v(xtdc.minus%d)" % i for i in range(STAGES)]
FEWEST_STAGES = 4         # a step measured over fewer stages is refused


def rising_edges(time, wave, level):
    above = wave >= level
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossings(time, wave, level):
    above = wave >= level
    index = numpy.nonzero(above[:-1] != above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def measured_edge(edges, reference, period, spacing):
    """The selected phase's edge that the line measures: up to three spacings after ref, else the last before."""
    near = edges[(edges >= reference - period + 3 * spacing) & (edges < reference + 3 * spacing)]
    if len(near) != 1:
        raise spice.SimulationError("%d edges of the selected phase near ref at %.4g s" % (len(near), reference))
    return float(near[0])


def last_edges(edges, moment):
    """For each phase, its last rising edge at or before moment."""
    found = []
    for phase in edges:
        before = phase[phase <= moment]
        if not len(before):
            raise spice.SimulationError("no edge of a phase before %.4g s" % moment)
        found.append(before[-1])
    return found


def stage_delay(time, taps, start):
    """Mean delay per stage of the first edge to cross tap 0 after start, followed tap by tap.

    taps are the line's differential tap voltages (plus rail less minus rail), in order. Each stage inverts,
    so the edge crosses zero in alternate directions, falling at tap 0 as line_reset_errors takes it. The
    edge is followed while its phase is still high, until the next tap 0 crossing (the falling edge entering
    the line). Returns (delay, stages).
    """
    if len(taps) < FEWEST_STAGES + 1:
        raise spice.SimulationError("only %d taps" % len(taps))
    first = crossings(time, taps[0], 0)
    first = first[first > start]
    if len(first) < 2:
        raise spice.SimulationError("no edge through tap 0 after %.4g s" % start)
    entry, stop = first[0], first[1]
    direction = numpy.sign(numpy.interp(entry + 1e-12, time, taps[0]) - numpy.interp(entry - 1e-12, time, taps[0]))
    if direction >= 0:
        raise spice.SimulationError("tap 0 rises at %.4g s: a falling phase, not a rising one" % entry)
    times = [entry]
    for index, wave in enumerate(taps[1:], start=1):
        moves = crossings(time, wave, 0)
        moves = moves[(moves > times[-1]) & (moves < stop)]
        if not len(moves):
            break
        expected = direction * (-1) ** index
        sign = numpy.sign(numpy.interp(moves[0] + 1e-12, time, wave) - numpy.interp(moves[0] - 1e-12, time, wave))
        if sign != expected:
            raise spice.SimulationError("tap %d crosses the wrong way at %.4g s" % (index, moves[0]))
        times.append(moves[0])
    stages = len(times) - 1
    if stages < FEWEST_STAGES:
        raise spice.SimulationError("the edge crossed only %d stages after %.4g s" % (stages, entry))
    return (times[-1] - times[0]) / stages, stages


def pwl(points):
    return "pwl(" + " ".join("%.6e %.6e" % point for point in points) + ")"


class Schedule:
    """Reference edges of one transient, one sample every RING_PERIODS ring periods."""

    def __init__(self, frequency, indices, selections):
        self.frequency = frequency
        self.period = 1 / frequency
        self.spacing = self.period / 8
        self.indices = list(indices)
        self.selections = list(selections)
        self.short = RING_PERIODS * self.period
        points = POINTS[frequency]
        self.delays = [index * SPAN * self.spacing / points for index in self.indices]
        self.times = [3 * self.period + slot * self.short + 0.25 * self.spacing + delay
                      for slot, delay in enumerate(self.delays)]
        self.highs = [self.short / 2] * len(self.times)
        self.stop = self.times[-1] + self.short - 0.1e-9


def guess_selections(frequency, indices):
    """sel = k - 1 from the sources alone; corrected from the decoded coarse index where it misses."""
    schedule = Schedule(frequency, indices, [0] * len(indices))
    return [(int(((when - GUESS_OFFSET) % schedule.period) // schedule.spacing) - 1) % 8 for when in schedule.times]


def deck(corner, schedule, cells):
    period = schedule.period
    lines = ["* tdc bench, %g MHz" % (schedule.frequency / 1e6), ".include %s" % corner.header,
             spice.block_includes(corner, ["tdc"]), cells,
             "vdd vdd 0 {vdd}", "vmeter vdd vdd_tdc 0"]

    # TAP BUFFERS
    for k in range(8):
        delay = period + k * period / 8 - EDGE / 2
        lines.append("vphase%d phase_source%d 0 pulse(0 {vdd} %.6e %.6e %.6e %.6e %.6e)"
                     % (k, k, delay, EDGE, EDGE, period / 2 - EDGE, period))
        lines.append("rphase%d phase_source%d phase_drive%d 100" % (k, k, k))
        lines.append("xtap%d phase_drive%d 0 0 vdd vdd phase_out%d sky130_fd_sc_hd__clkbuf_4" % (k, k, k))
        lines.append("cwire_ph%d phase_out%d 0 15f" % (k, k))
        lines.append("vphase_meter%d phase_out%d ph%d 0" % (k, k, k))

    # REFERENCE
    points = [(0, 0)]
    for when, high in zip(schedule.times, schedule.highs):
        points += [(when - EDGE / 2, 0), (when + EDGE / 2, corner.vdd),
                   (when + high - EDGE / 2, corner.vdd), (when + high + EDGE / 2, 0)]
    lines.append("vreference reference_source 0 " + pwl(points))
    lines.append("rreference reference_source reference_drive 50")
    lines.append("xreference reference_drive 0 0 vdd vdd reference_out sky130_fd_sc_hd__clkbuf_8")
    lines.append("cwire_ref reference_out 0 5f")
    lines.append("vref_meter reference_out ref 0")

    # SELECT, changed on the falling edge of ref before each sample
    changes = [(0, schedule.selections[0])]
    for slot in range(1, len(schedule.times)):
        previous = schedule.times[slot - 1]
        changes.append((previous + schedule.highs[slot - 1], schedule.selections[slot]))
    for bit in range(3):
        points = [(0, corner.vdd * ((changes[0][1] >> bit) & 1))]
        for when, selection in changes[1:]:
            points += [(when, points[-1][1]), (when + SELECT_EDGE, corner.vdd * ((selection >> bit) & 1))]
        lines.append("vselect%d select_source%d 0 %s" % (bit, bit, pwl(points)))
        lines.append("xselect%d select_source%d 0 0 vdd vdd sel%d sky130_fd_sc_hd__buf_1" % (bit, bit, bit))

    # LOADS: a logic input and wire on every output
    for name in OUTPUTS:
        lines.append("xload_%s %s 0 0 vdd vdd load_%s sky130_fd_sc_hd__inv_1" % (name, name, name))
        lines.append("cwire_%s %s 0 10f" % (name, name))

    # the comparison window held open: every ring edge runs the line, as in the worst case for power
    ports = " ".join(["vdd_tdc", "0", "ref"] + ["ph%d" % k for k in range(8)] + ["sel%d" % k for k in range(3)]
                     + ["vdd"] + OUTPUTS)
    lines.append("xtdc %s tdc" % ports)
    vectors = ["v(ref)"] + ["v(ph%d)" % k for k in range(8)] + ["v(%s)" % name for name in OUTPUTS]
    vectors += TAPS + ["i(vmeter)", "i(vref_meter)", "i(vphase_meter0)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "tran 50p %.6e" % schedule.stop, "wrdata waves.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, schedule, name):
    cells = spice.standard_cells(corner.folder, CELLS)
    spice.run(corner.folder, name, deck(corner, schedule, cells))
    waves = corner.folder / ("%s_waves.txt" % name)
    (corner.folder / "waves.txt").replace(waves)
    return spice.read_table(waves)


def decode_coarse(bits):
    lasts = [k for k in range(8) if bits[k] and not bits[(k + 1) % 8]]
    return lasts[0] if len(lasts) == 1 else None


def samples(corner, schedule, table):
    vdd = corner.vdd
    time = table["time"]
    references = rising_edges(time, table["v(ref)"], vdd / 2)
    if len(references) != len(schedule.times):
        raise spice.SimulationError("%d ref edges for %d samples" % (len(references), len(schedule.times)))
    phase_edges = [rising_edges(time, table["v(ph%d)" % k], vdd / 2) for k in range(8)]
    levels = {name: table["v(%s)" % name] > vdd / 2 for name in OUTPUTS}
    moves = {name: crossings(time, table["v(%s)" % name], vdd / 2) for name in OUTPUTS}
    taps = [table["v(xtdc.plus%d)" % i] - table["v(xtdc.minus%d)" % i] for i in range(STAGES)]

    rows = []
    for slot, reference in enumerate(references):
        high = schedule.highs[slot]
        read = reference + 0.95 * high
        until = reference + schedule.short - 0.15e-9
        settle = 0.0
        values = {}
        for name in OUTPUTS:
            values[name] = int(levels[name][numpy.searchsorted(time, read)])
            late = moves[name][(moves[name] > reference) & (moves[name] < until)]
            if len(late):
                settle = max(settle, late[-1] - reference)
        held = settle < SETTLED
        selection = schedule.selections[slot]
        # the edge the line measures may rise after ref, within the samplers' clock delay; taken as it is,
        # since a sel change just before can move the selected phase's previous edges
        edge = measured_edge(phase_edges[selection], reference, schedule.period, schedule.spacing)
        near = [edges[(edges > reference - 2 * schedule.period) & (edges < reference + schedule.period)]
                for edges in phase_edges]
        step, stages = stage_delay(time, taps, edge)
        fine = [values["fine%d" % i] for i in range(STAGES)]
        rows.append(dict(index=schedule.indices[slot], delay=schedule.delays[slot], reference=reference,
                         selection=selection, edges=near,
                         coarse=decode_coarse([values["coarse%d" % k] for k in range(8)]),
                         count=sum(fine), bubbles=sum(1 for i in range(1, STAGES) if fine[i] and not fine[i - 1]),
                         elapsed=reference - edge, held=held, settle=settle, step=step, stages=stages))
    return rows


def line_reset_errors(corner, table):
    """Every edge entering the line must find its last tap at rest."""
    time = table["time"]
    entering = rising_edges(time, table["v(xtdc.minus0)"] - table["v(xtdc.plus0)"], 0)
    last = STAGES - 1
    last_tap = numpy.interp(entering, time, table["v(xtdc.plus%d)" % last] - table["v(xtdc.minus%d)" % last])
    return int(numpy.sum(last_tap > -0.5 * corner.vdd)), len(entering)


def load_farads(corner, table, current, when):
    time = table["time"]
    window = (time > when - 0.3e-9) & (time < when + 0.4e-9)
    return numpy.trapezoid(table[current][window], time[window]) / corner.vdd


def coarse_fit(rows, period):
    """The common timing offset that best explains the coarse indices, and the misses left at it.

    The indices repeat when the offset moves by a period, so one period of offsets is searched.
    """
    best = None
    for offset in numpy.arange(-period / 2, period / 2, 1e-12):
        wrong = 0
        for row in rows:
            wrong += row["coarse"] != int(numpy.argmax(last_edges(row["edges"], row["reference"] - offset)))
        if best is None or wrong < best[1]:
            best = [offset, wrong, [offset]]
        elif wrong == best[1]:
            best[2].append(offset)
    return float(numpy.mean(best[2])), best[1]


def sweep(corner, frequency, name):
    """The samples, each with the samplers already running: every run opens with a copy of its first sample,
    which is dropped, since its outputs leave the simulator's initial state."""
    indices = list(range(POINTS[frequency]))
    selections = guess_selections(frequency, indices)
    schedule = Schedule(frequency, indices[:1] + indices, selections[:1] + selections)
    table = simulate(corner, schedule, name)
    rows = samples(corner, schedule, table)[1:]
    first = list(rows)

    # rerun the samples whose guessed sel was not k - 1
    missed = [row for row in rows if row["coarse"] is not None and row["selection"] != (row["coarse"] - 1) % 8]
    if missed:
        indices = [row["index"] for row in missed]
        selections = [(row["coarse"] - 1) % 8 for row in missed]
        retry = Schedule(frequency, indices[:1] + indices, selections[:1] + selections)
        retried = samples(corner, retry, simulate(corner, retry, name + "_retry"))[1:]
        replaced = {row["index"]: row for row in retried}
        rows = [replaced.get(row["index"], row) for row in rows]
    return rows, table, schedule, first


def power(corner, schedule, table, references):
    """Line and selector power from a ring period without ref edges, plus the energy of each ref cycle at 50 MHz."""
    time = table["time"]
    current = table["i(vmeter)"]

    def charge(start, stop):
        window = (time >= start) & (time <= stop)
        return numpy.trapezoid(current[window], time[window])

    quiet = charge(2 * schedule.period, 3 * schedule.period) / schedule.period
    cycles = [charge(when - 0.1e-9, when - 0.1e-9 + schedule.short) - quiet * schedule.short
              for when in references[:-1]]
    return (quiet + numpy.mean(cycles) * REFERENCE_FREQUENCY) * corner.vdd


def selector_delay(table, rows):
    """From the selected phase's pin to the line's first tap (plus0 against minus0), the mean over the samples."""
    time = table["time"]
    taps = crossings(time, table["v(xtdc.plus0)"] - table["v(xtdc.minus0)"], 0)
    delays = []
    for row in rows:
        edge = row["reference"] - row["elapsed"]
        delays.append(taps[taps > edge][0] - edge)
    return float(numpy.mean(delays))


def fine_step(rows):
    """Mean delay per fine stage, measured along the line on the edges the samples measure."""
    if len(rows) < 3:
        raise spice.SimulationError("only %d samples measured the line" % len(rows))
    return float(numpy.mean([row["step"] for row in rows]))


def fit(rows, step):
    """The line's insertion: the elapsed time that the fine count, in steps, leaves over on average."""
    usable = [row for row in rows if 0 < row["count"] < STAGES and row["coarse"] is not None]
    if len(usable) < 4:
        raise spice.SimulationError("only %d readings inside the line" % len(usable))
    elapsed = numpy.array([row["elapsed"] for row in usable])
    count = numpy.array([row["count"] for row in usable])
    if numpy.corrcoef(elapsed, count)[0, 1] <= 0:
        raise spice.SimulationError("fine count does not grow with time")
    return float(numpy.mean(elapsed - count * step))


def line_reach(line_offset, step):
    """The latest time after the selected phase's coarse boundary that the line reads before it is full.

    The boundary is where ref, as the coarse samplers see it, meets the selected phase's edge; in tracking
    ref falls one to three spacings after it. line_offset is measure's figure: the line's insertion, which
    fit places half a step past the moment the count leaves zero, less the coarse offset.
    """
    if not step > 0:
        raise spice.SimulationError("fine step %r is not positive" % step)
    return line_offset - step / 2 + STAGES * step


def netlist_stages(text):
    """The number of fine outputs on the tdc subcircuit's port list; they must run fine0 upward without a gap."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if re.match(r"\s*\.subckt\s+tdc\s", line, re.IGNORECASE)]
    if len(heads) != 1:
        raise spice.SimulationError("%d tdc subcircuits in the netlist" % len(heads))
    ports = lines[heads[0]].split()[2:]
    for line in lines[heads[0] + 1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    fine = [name.lower() for name in ports if re.fullmatch(r"fine\d+", name, re.IGNORECASE)]
    if not fine or fine != ["fine%d" % i for i in range(len(fine))]:
        raise spice.SimulationError("the tdc's fine ports are not fine0 upward in order: %s" % " ".join(fine))
    return len(fine)


def check_netlist(corner):
    """Refuse a TDC netlist whose line length is not the bench's."""
    given = corner.netlist if "tdc" in spice.subcircuits(corner.netlist) else spice.BLOCKS / "tdc.spice"
    stages = netlist_stages(Path(given).read_text())
    if stages != STAGES:
        raise spice.SimulationError("%s has %d fine outputs; the bench reads %d" % (given, stages, STAGES))


def monotonic_errors(rows, step):
    """Falls of the reading along the sweep: of the count under one sel, of more than a step across a sel change.

    Samples come from different runs, so a reading is placed on the sweep by the delay its ref was given.
    """
    errors = 0
    for before, after in zip(rows, rows[1:]):
        if after["delay"] <= before["delay"]:
            raise spice.SimulationError("samples out of sweep order")
        if after["selection"] == before["selection"]:
            errors += after["count"] < before["count"]
        else:
            placed = [row["reading"] - row["reference"] + row["delay"] for row in (before, after)]
            errors += placed[1] < placed[0] - step
    return errors


def measure(corner, frequency, label, figures, table_lines):
    check_netlist(corner)
    rows, table, schedule, first = sweep(corner, frequency, "tdc_%s" % label)
    references = [row["reference"] for row in first]
    step = fine_step(rows)
    insertion = fit(rows, step)
    offset, coarse_wrong = coarse_fit(rows, 1 / frequency)
    origin = last_edges(rows[0]["edges"], rows[0]["reference"])[0]
    for row in rows:
        row["reading"] = row["reference"] - row["elapsed"] + insertion + row["count"] * step
        table_lines.append("%s %d %.2f %d %d %.2f %d %.2f %.2f %d %.1f %.2f %d" % (
            label, row["index"], (row["reference"] - origin) * 1e12,
            -1 if row["coarse"] is None else row["coarse"], row["selection"], row["elapsed"] * 1e12,
            row["count"], (row["reading"] - origin) * 1e12, (row["reading"] - row["reference"]) * 1e12,
            row["held"], row["settle"] * 1e12, row["step"] * 1e12, row["stages"]))
    inside = [row for row in rows if 0 < row["count"] < STAGES]
    suffix = "" if frequency == 800e6 else "_600"
    figures["fine_step%s_ps" % suffix] = step * 1e12
    figures["line_span%s_ps" % suffix] = STAGES * step * 1e12
    figures["insertion%s_ps" % suffix] = insertion * 1e12
    figures["coarse_errors%s" % suffix] = coarse_wrong + sum(1 for row in rows if row["coarse"] is None)
    figures["coarse_offset%s_ps" % suffix] = offset * 1e12
    figures["line_offset%s_ps" % suffix] = (insertion - offset) * 1e12
    reach = line_reach(insertion - offset, step)
    figures["line_reach%s_ps" % suffix] = reach * 1e12
    figures["line_reach%s_spacings" % suffix] = reach * frequency * 8
    figures["selector%s_ps" % suffix] = selector_delay(table, first) * 1e12
    figures["monotonic_errors%s" % suffix] = monotonic_errors(rows, step)
    figures["bubble_errors%s" % suffix] = sum(row["bubbles"] for row in rows)
    figures["hold_errors%s" % suffix] = sum(1 for row in rows if not row["held"])
    figures["tracking_misses%s" % suffix] = sum(1 for row in rows if row["coarse"] is None
                                                or row["selection"] != (row["coarse"] - 1) % 8)
    figures["fine_min%s" % suffix] = min(row["count"] for row in rows)
    figures["fine_max%s" % suffix] = max(row["count"] for row in rows)
    figures["reading_error%s_ps" % suffix] = max(abs(row["reading"] - row["reference"]) for row in inside) * 1e12
    figures["settle%s_ps" % suffix] = max(row["settle"] for row in rows) * 1e12
    wrong, entering = line_reset_errors(corner, table)
    if entering < 8:
        raise spice.SimulationError("only %d edges entered the line" % entering)
    figures["line_reset_errors%s" % suffix] = wrong
    if frequency == 800e6:
        figures["power_uw"] = power(corner, schedule, table, references) * 1e6
        figures["ref_load_ff"] = load_farads(corner, table, "i(vref_meter)", references[-1]) * 1e15
        time = table["time"]
        rises = rising_edges(time, table["v(ph0)"], corner.vdd / 2)
        figures["phase_load_ff"] = load_farads(corner, table, "i(vphase_meter0)", rises[-2]) * 1e15


def spread_indices(points, count):
    """count sample indices spread evenly over a sweep of points, both ends included."""
    if not 2 <= count <= points:
        raise ValueError("%d samples of a %d point sweep" % (count, points))
    return [int(round(index)) for index in numpy.linspace(0, points - 1, count)]


def line_step(corner, frequency, count, name="tdc_step"):
    """Mean fine step at frequency from count samples spread over the sweep, with sel guessed from the sources
    alone and no rerun: the step is timed along the line whichever phase the line measures."""
    check_netlist(corner)
    indices = spread_indices(POINTS[frequency], count)
    selections = guess_selections(frequency, indices)
    schedule = Schedule(frequency, indices[:1] + indices, selections[:1] + selections)
    return fine_step(samples(corner, schedule, simulate(corner, schedule, name))[1:])


def main():
    corner = spice.Corner()
    figures = {}
    table_lines = ["mhz point ref_ps coarse sel elapsed_ps fine reading_ps error_ps held settle_ps step_ps stages"]
    for frequency in POINTS:
        measure(corner, frequency, "%d" % (frequency / 1e6), figures, table_lines)
    (corner.folder / "tdc_table.txt").write_text("\n".join(table_lines) + "\n")
    spice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
