#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

import spice

CURRENTS = numpy.geomspace(0.4e-3, 4.5e-3, 12)
STOP = 30e-9
SETTLE = 10e-9
MAX_STEP = 12e-12
LANES = 4
LANE_WIRE = 15e-15
TAP_LOAD = "w=3 l=3"
PHASE_WIRE = 8e-15
BENCH_START = {"ph0": 0, "ph4": 0.8}

# START-UP: ring_en from a 50 ohm source with a 100 ps edge, the tail from a PMOS source
START_STOP = 25e-9
LATE_CYCLES = 8
SETTLED = 0.01
SUPPLY_FINGERS = 300
ALL = ["ph%d" % k for k in range(8)]
# each case: .ic levels at the operating point (with en low), then when en starts to rise
START_CASES = [
    ("operating_point", {}, 1e-9),
    ("cycles_kick_held", {"ph0": 0, "ph4": 1}, 5e-9),
    ("cycles_kick", {"ph0": 0, "ph4": 1}, 0),
    ("reversed_kick", {"ph0": 1, "ph4": 0}, 0),
    ("stage_kick", {"ph2": 0, "ph6": 1}, 0),
    ("all_low", dict({name: 0 for name in ALL}, tail=0), 0),
    ("all_high", {name: 1 for name in ALL}, 0),
    ("third_harmonic", {"ph0": 0, "ph5": 0, "ph2": 0, "ph7": 0, "ph4": 1, "ph1": 1, "ph6": 1, "ph3": 1}, 0),
]


def tail_supply(current):
    """A kit PMOS source like the band bank's, mirrored from the bench's reference, through an ammeter."""
    return ["Ireference tail_bias 0 dc %g" % current,
            "Xsupply_diode tail_bias tail_bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=%d mult=%d "
            "as=1.16 ad=1.16 ps=8.58 pd=8.58" % (SUPPLY_FINGERS, SUPPLY_FINGERS),
            "Xsupply tail_source tail_bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=%d mult=%d "
            "as=1.16 ad=1.16 ps=8.58 pd=8.58" % (SUPPLY_FINGERS, SUPPLY_FINGERS),
            "Vtail_meter tail_source tail 0",
            "Cwire_tail_bus tail vss 20f $ 200 um of met3 bus from the current banks"]


def enable_source(start):
    """en tied high (None), tied low ("low"), or raised from low at start."""
    if start is None:
        return ["Venable en 0 {vdd}"]
    if start == "low":
        return ["Venable en 0 0"]
    return ["Venable enable_source 0 pwl(0 0 %g 0 %g {vdd})" % (start, start + 100e-12),
            "Renable enable_source en 50"]


def bench_loads(k):
    """Phase k's buffer, lanes and tap with the ring bench's wire and lane loads."""
    lines = ["Cwire_buffered%d buffered%d 0 %g $ 80 um of met2 to the lanes and tap" % (k, k, PHASE_WIRE)]
    for lane in range(LANES):
        name = "lane%d_%d" % (k, lane)
        lines.append("Xbuffer%d_%d vdd vss buffered%d %s lane_buffer" % (k, lane, k, name))
        lines.append("Xload%d_%d %s 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5" % (k, lane, name))
        lines.append("Cwire_%s %s 0 %g $ 150 um of met3 lane route" % (name, name, LANE_WIRE))
    lines.append("Xtap%d vdd vss buffered%d tap%d lane_buffer" % (k, k, k))
    lines.append("Xtap_load%d tap%d 0 sky130_fd_pr__cap_mim_m3_1 %s" % (k, k, TAP_LOAD))
    return lines


def top_loads(k):
    """Phase k's buffer, lanes and tap with the top netlist's wire and lane loads; the tap's load stands for
    the TDC and divider inputs, as in the tuning bench."""
    lines = ["Cwire_buffered%d buffered%d vss 15f $ 150 um of met2 to five buffers" % (k, k)]
    for lane in range(LANES):
        name = "lane%d_%d" % (k, lane)
        lines.append("Xbuffer%d_%d vdd vss buffered%d %s lane_buffer" % (k, lane, k, name))
        lines.append("Xload%d_%d %s vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load" % (k, lane, name))
    lines.append("Xtap%d vdd vss buffered%d tap%d lane_buffer" % (k, k, k))
    lines.append("Cwire_tap%d tap%d vss 10f $ 100 um of met2 to the TDC" % (k, k))
    lines.append("Xtap_load%d tap%d vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ TDC and divider inputs" % (k, k))
    return lines


def deck(corner, currents, record_all, extra_vectors="", source=None, stop=STOP, start=BENCH_START, enable=None,
         altered="Itail", control=None, loads=bench_loads):
    if isinstance(source, str):
        raise TypeError("the tail source is a list of deck lines, not one string")
    lines = ["* ring with eight phase buffers, 32 lane loads and 8 tap loads",
             ".include %s" % corner.header,
             spice.block_includes(corner, ["ring", "phase_buffer", "lane_buffer"]),
             "vdd vdd 0 {vdd}",
             "vss vss 0 0"]
    lines += source or ["%s 0 tail dc %g" % (altered, currents[0])]
    lines += enable_source(enable)
    lines.append("Xring tail vss en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring")
    for k in range(8):
        lines.append("Xphase%d vdd vss ph%d ph%d buffered%d phase_buffer" % (k, k, (k + 4) % 8, k))
        lines += loads(k)
    if start:
        lines.append(".ic " + " ".join("v(%s)=%g" % item for item in start.items()))
    vectors = "v(tail) i(vdd) v(ph0)" + "".join(" v(lane%d_0)" % k for k in range(8)) + extra_vectors
    if record_all:
        vectors += "".join(" v(lane%d_%d)" % (k, lane) for k in range(8) for lane in range(1, LANES))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    lines += control or []
    for index, current in enumerate([] if control else currents):
        if altered:
            lines.append("alter %s dc = %g" % (altered, current))
        lines += ["tran 2p %g 0 %g" % (stop, MAX_STEP),
                  "wrdata point%d.txt %s" % (index, vectors),
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rising_edges(time, wave, level):
    above = wave > level
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def falling_edges(time, wave, level):
    return rising_edges(time, -wave, -level)


def ring_frequency(table):
    """Frequency at the ring node itself, so a buffer that cannot follow does not hide a sweep point."""
    time = table["time"]
    keep = time >= SETTLE
    wave = table["v(ph0)"][keep]
    if not (numpy.all(numpy.isfinite(wave)) and numpy.all(numpy.isfinite(table["v(tail)"][keep]))):
        raise ValueError("v(ph0) or v(tail) holds NaN or infinity")
    if numpy.ptp(wave) < 0.2:
        return None
    edges = rising_edges(time[keep], wave, (wave.max() + wave.min()) / 2)
    if len(edges) < 4:
        return None
    periods = numpy.diff(edges)[1:]
    if numpy.ptp(periods) > 0.02 * periods.mean():
        return None
    return 1 / periods.mean(), float(numpy.mean(table["v(tail)"][keep]))


def measure(table, vdd, current):
    time = table["time"]
    keep = time >= SETTLE
    time = time[keep]
    level = vdd / 2
    starts = [rising_edges(time, table["v(lane%d_0)" % k][keep], level) for k in range(8)]
    if min(len(edges) for edges in starts) < 4:
        return None
    first = starts[0]
    periods = numpy.diff(first)
    period = periods[1:].mean()
    if numpy.ptp(periods[1:]) > 0.02 * period:
        return None
    result = {"current": current, "frequency": 1 / period}

    window = (time >= first[1]) & (time <= first[-1])
    cycles = len(first) - 2
    result["tail_volts"] = numpy.trapezoid(table["v(tail)"][keep][window], time[window]) / (first[-1] - first[1])
    supply = -numpy.trapezoid(table["i(vdd)"][keep][window], time[window]) / (first[-1] - first[1])
    result["power"] = vdd * (supply + current)

    # phase k rises k/8 of a period after phase 0: take every phase's first edge after phase 0's edge
    spacing_error = 0.0
    for edge in first[1:-1]:
        arrivals = []
        for k in range(8):
            later = starts[k][starts[k] >= edge - 0.01 * period]
            if not len(later):
                return None
            arrivals.append(later[0])
        arrivals.append(first[first > edge + 0.5 * period][0])
        spacings = numpy.diff(arrivals)
        spacing_error = max(spacing_error, numpy.max(numpy.abs(spacings - period / 8)) / period)
    result["spacing_error"] = spacing_error

    duty_worst = 0.5
    for k in range(8):
        wave = table["v(lane%d_0)" % k][keep]
        ups = starts[k]
        downs = falling_edges(time, wave, level)
        highs = [downs[downs > up][0] - up for up in ups[:-1] if numpy.any(downs > up)]
        duty = numpy.mean(highs) / period
        if abs(duty - 0.5) > abs(duty_worst - 0.5):
            duty_worst = duty
    result["duty"] = duty_worst
    result["cycles"] = cycles
    return result


def late_period(time, wave, cycles=LATE_CYCLES):
    """Mean of the last cycles periods of a node, timed at the middle of its swing over the run's second half.

    Returns the period and every rising edge of the run.
    """
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if (time.shape != wave.shape or time.size < 2 or not numpy.all(numpy.isfinite(wave))
            or numpy.any(numpy.diff(time) <= 0)):
        raise spice.SimulationError("no usable waveform")
    late = wave[time >= (time[0] + time[-1]) / 2]
    if numpy.ptp(late) < 0.2:
        raise spice.SimulationError("the node swings only %.3f V late in the run" % numpy.ptp(late))
    edges = rising_edges(time, wave, (late.max() + late.min()) / 2)
    if len(edges) < cycles + 1:
        raise spice.SimulationError("only %d rising edges, %d needed" % (len(edges), cycles + 1))
    return float(numpy.mean(numpy.diff(edges[-cycles - 1:]))), edges


def settle_time(edges, steady, start, tolerance=SETTLED):
    """Time from start to the first edge after which every period is within tolerance of steady."""
    periods = numpy.diff(edges)
    if not len(periods) or not steady > 0:
        raise spice.SimulationError("no periods to judge")
    wrong = numpy.nonzero(numpy.abs(periods / steady - 1) > tolerance)[0]
    if len(wrong) and wrong[-1] == len(periods) - 1:
        raise spice.SimulationError("the last period, %.4g s, is still more than %g off %.4g s"
                                    % (periods[-1], tolerance, steady))
    return float(edges[wrong[-1] + 1] - start if len(wrong) else edges[0] - start)


def worst_difference(periods, steady):
    """The (name, signed difference in %) of the period furthest from steady, from (name, period) pairs."""
    if not periods or not steady > 0:
        raise spice.SimulationError("no periods to compare")
    worst = None
    for name, period in periods:
        if not numpy.isfinite(period) or period <= 0:
            raise spice.SimulationError("period of %s is %r" % (name, period))
        difference = 100 * (period / steady - 1)
        if worst is None or abs(difference) > abs(worst[1]):
            worst = (name, difference)
    return worst


def side_by_side(jobs):
    """Run independent decks at once and return their results in order; the first failure is raised."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def start_up(corner, currents):
    """Release ring_en from each start state at each current and compare the period with the steady ring's.

    The steady ring is the bench's usual start, en high from the first instant and one stage kicked, on the
    same PMOS source, whose reference is trimmed so that it delivers each current on average.
    """
    folder = corner.folder / "start"
    source = tail_supply(currents[0])
    # the PMOS source's output differs from its reference by its drain voltage: one pass trims the reference
    references = list(currents)
    for attempt in ("trim", "steady"):
        spice.run(folder / attempt, attempt, deck(corner, references, False, source=source, stop=START_STOP,
                                                  altered="Ireference", extra_vectors=" i(vtail_meter)"))
        steady = []
        for index, current in enumerate(currents):
            table = spice.read_table(folder / attempt / ("point%d.txt" % index))
            period, edges = late_period(table["time"], table["v(ph0)"])
            settle_time(edges, period, 0.0)
            steady.append(period)
            late = table["time"] >= edges[-LATE_CYCLES - 1]
            delivered = (numpy.trapezoid(table["i(vtail_meter)"][late], table["time"][late])
                         / numpy.ptp(table["time"][late]))
            if attempt == "trim":
                references[index] *= current / delivered
            elif abs(delivered / current - 1) > 0.005:
                raise spice.SimulationError("the tail source gives %.1f uA for %.1f uA"
                                            % (delivered * 1e6, current * 1e6))
    # the start cases are independent decks, run side by side (one ngspice thread each)
    side_by_side([lambda name=name, levels=levels, enable=enable: spice.run(
        folder / name, name, deck(corner, references, False, source=source, stop=START_STOP, start=levels,
                                  enable=enable, altered="Ireference"))
        for name, levels, enable in START_CASES])
    rows = []
    for name, levels, enable in START_CASES:
        for index, current in enumerate(currents):
            table = spice.read_table(folder / name / ("point%d.txt" % index))
            try:
                period, edges = late_period(table["time"], table["v(ph0)"])
                settle = settle_time(edges, steady[index], enable)
            except spice.SimulationError as error:
                raise spice.SimulationError("start %s at %.0f uA: %s" % (name, current * 1e6, error))
            rows.append((name, current, period, steady[index], settle))
    with open(corner.folder / "start_table.txt", "w") as output:
        output.write("start current_a period_s steady_period_s difference_pct settle_s\n")
        for name, current, period, reference, settle in rows:
            output.write("%s %.6e %.6e %.6e %.4f %.4e\n" % (name, current, period, reference,
                                                             100 * (period / reference - 1), settle))
    worst = worst_difference([("%s at %.0f uA" % (name, current * 1e6), period / reference)
                              for name, current, period, reference, _ in rows], 1.0)
    print("furthest from steady: %s, %+.3f%%" % worst, file=sys.stderr)
    return steady, references, worst, max(row[4] for row in rows)


def standby_current(corner, current):
    """Current the tail's PMOS source delivers with en low, at the operating point."""
    folder = corner.folder / "standby"
    control = ["op", 'echo "standby = $&i(Vtail_meter)" > standby.txt']
    spice.run(folder, "standby", deck(corner, [current], False, source=tail_supply(current), start={},
                                      enable="low", altered="Ireference", control=control))
    return spice.read_figures(folder / "standby.txt")["standby"]


def crossing(x, y, target):
    """Interpolate x where the increasing y first reaches target (log current, linear frequency)."""
    for index in range(len(y) - 1):
        if y[index] <= target <= y[index + 1]:
            lx = numpy.log(x[index:index + 2])
            share = (target - y[index]) / (y[index + 1] - y[index])
            return float(numpy.exp(lx[0] + share * (lx[1] - lx[0])))
    return None


def main():
    corner = spice.Corner()
    folder = corner.folder
    spice.run(folder / "sweep", "sweep", deck(corner, CURRENTS, False))
    points = []
    for index, current in enumerate(CURRENTS):
        point = ring_frequency(spice.read_table(folder / "sweep" / ("point%d.txt" % index)))
        if point is not None:
            points.append((current,) + point)
    if len(points) < 4:
        raise spice.SimulationError("the ring oscillated at only %d of %d currents" % (len(points), len(CURRENTS)))
    current, frequency, tail = (numpy.array(column) for column in zip(*points))
    if numpy.any(numpy.diff(frequency) <= 0):
        raise spice.SimulationError("frequency is not monotonic in tail current: %s" % frequency)

    with open(folder / "ring_table.txt", "w") as table:
        table.write("current_a frequency_hz tail_volts\n")
        for row in zip(current, frequency, tail):
            table.write("%.6e %.6e %.6e\n" % row)

    figures = {}
    for target in (600, 800, 1100):
        at = crossing(current, frequency, target * 1e6)
        if at is None:
            raise spice.SimulationError("%d MHz is outside the swept range %.0f..%.0f MHz"
                                        % (target, frequency[0] / 1e6, frequency[-1] / 1e6))
        figures["current_%d_ua" % target] = at * 1e6
        figures["tail_volts_%d" % target] = float(numpy.interp(numpy.log(at), numpy.log(current), tail))

    # gain from a quadratic through the four points nearest 800 MHz
    at = figures["current_800_ua"] * 1e-6
    nearest = numpy.argsort(numpy.abs(current - at))[:4]
    fit = numpy.polyfit(current[nearest] * 1e3, frequency[nearest] / 1e6, 2)
    figures["gain_800_mhz_per_ma"] = float(numpy.polyval(numpy.polyder(fit), at * 1e3))
    for milliamps in (0.5, 1.0, 2.0):
        if current[0] <= milliamps * 1e-3 <= current[-1]:
            figures["f_at_%s_ma_mhz" % ("%g" % milliamps).replace(".", "p")] = float(
                numpy.interp(numpy.log(milliamps * 1e-3), numpy.log(current), frequency)) / 1e6
    figures["f_min_mhz"] = frequency[0] / 1e6
    figures["f_max_mhz"] = frequency[-1] / 1e6

    # START-UP AND STANDBY at the 600 and 800 MHz currents, beside the loaded run at 800 MHz
    starts = [figures["current_600_ua"] * 1e-6, at]
    _, (steady, references, worst, settle) = side_by_side([
        lambda: spice.run(folder / "at800", "at800", deck(corner, [at], True)),
        lambda: start_up(corner, starts)])
    table = spice.read_table(folder / "at800" / "point0.txt")
    point = measure(table, corner.vdd, at)
    if point is None:
        raise spice.SimulationError("no steady oscillation at %.0f uA" % (at * 1e6))
    spread = 0.0
    for k in range(8):
        edges = [rising_edges(table["time"], table["v(lane%d_%d)" % (k, lane)], corner.vdd / 2)[-1]
                 for lane in range(LANES)]
        spread = max(spread, numpy.ptp(edges))
    figures["frequency_check_mhz"] = point["frequency"] / 1e6
    figures["spacing_error_pct"] = point["spacing_error"] * 100
    figures["duty_pct"] = point["duty"] * 100
    figures["lane_skew_ps"] = spread * 1e12
    figures["power_mw"] = point["power"] * 1e3
    figures["ring_power_mw"] = at * corner.vdd * 1e3

    figures["start_steady_600_mhz"] = 1e-6 / steady[0]
    figures["start_steady_800_mhz"] = 1e-6 / steady[1]
    figures["start_period_error_pct"] = abs(worst[1])
    figures["start_settle_ns"] = settle * 1e9
    figures["standby_current_ua"] = standby_current(corner, references[1]) * 1e6
    spice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
