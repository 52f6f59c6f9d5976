#!/usr/bin/env python3
"""Bias start bench: the tail current of the band bank and DAC that the bias block feeds, after a supply ramp and
after power-down, against its settled value. The tail is loaded not with the ring, whose 12 ps steps would take
hours over these 300 us runs, but with the ring bench's tail at 800 MHz: its voltage over its current as a resistor."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

import ring as ring_bench
import spice
import tuning

BLOCKS = ["bias", "band_bank", "dac", "cp"]
BAND = 8
CODE = 2048
PUMP_CODE = 4
RING_FREQUENCY = 800e6
RAMP = 1e-6
SUPPLY_RESISTANCE = 1.0
# the wake run starts from the operating point in power-down
WAKE = 5e-6
STOP = 300e-6
MAX_STEP = 50e-9
TOLERANCE = 1e-3
LAST = 30e-6
FLAT = 0.2 * TOLERANCE
# a tenth of the running core
CORE_RUNNING = 1e-6
CORE_CURRENT = "@m.xbias.xcore_wide.msky130_fd_pr__nfet_01v8[id]"
TAIL_CURRENT = "i(vtail_meter)"
SUPPLY_CURRENT = "i(vsupply)"
VECTORS = [TAIL_CURRENT, SUPPLY_CURRENT, "v(tail)", "v(pd)", CORE_CURRENT]


def ring_tail(corner):
    """Tail voltage and current of the loaded ring at 800 MHz, from the ring bench's sweep."""
    folder = corner.folder / "ring"
    spice.run(folder, "sweep", ring_bench.deck(corner, ring_bench.CURRENTS, False))
    points = []
    for index, current in enumerate(ring_bench.CURRENTS):
        point = ring_bench.ring_frequency(spice.read_table(folder / ("point%d.txt" % index)))
        if point is not None:
            points.append((current,) + point)
    if len(points) < 4:
        raise spice.SimulationError("the ring oscillated at only %d of %d currents"
                                    % (len(points), len(ring_bench.CURRENTS)))
    current, frequency, tail = (numpy.array(column) for column in zip(*points))
    at = ring_bench.crossing(current, frequency, RING_FREQUENCY)
    if at is None:
        raise spice.SimulationError("%.0f MHz is outside the ring's swept range" % (RING_FREQUENCY / 1e6))
    return float(numpy.interp(numpy.log(at), numpy.log(current), tail)), at


def levels():
    """Static inputs: band, DAC code, the pump enabled at its reset code with its switches off."""
    chosen = tuning.bits(BAND, CODE)
    chosen.update({"icp%d" % bit: (PUMP_CODE >> bit) & 1 for bit in range(3)})
    chosen.update({"cp_en": 1, "up": 0, "up_b": 1, "dn": 0, "dn_b": 1})
    return chosen


def deck(corner, powerup, resistance):
    """The power-up run (a supply ramp with pd low) or the wake run (pd released at WAKE at full supply)."""
    vdd = corner.vdd
    high = "pwl(0 0 %g %g)" % (RAMP, vdd) if powerup else "dc %g" % vdd
    pd = "dc 0" if powerup else "pwl(0 %g %g %g %g 0)" % (vdd, WAKE, vdd, WAKE + 100e-12)
    therm = " ".join("therm%d" % k for k in range(1, 64))
    binary = " ".join("bin%d" % bit for bit in range(6))
    lines = ["* bias block %s into the band bank, DAC and pump" % ("power-up" if powerup else "wake"),
             ".include %s" % corner.header,
             spice.block_includes(corner, BLOCKS),
             "Vsupply supply 0 %s" % high,
             "Rsupply supply vdd %g" % SUPPLY_RESISTANCE,
             "vss vss 0 0",
             "Vpd pd_source 0 %s" % pd,
             "Rpd pd_source pd 1k $ a kit gate's drive",
             "Xbias vdd vss pd ib_band ib_dac ib_cp bias",
             "Xband vdd vss tail band0 band1 band2 band3 ib_band band_bank",
             "Xdac vdd vss tail %s %s ib_dac dac" % (therm, binary),
             "Xpump vdd vss tail up up_b dn dn_b ib_cp cp_en icp0 icp1 icp2 cp",
             "Cwire_tail tail vss 20f $ 200 um of met3 bus from the current banks",
             "Vtail_meter tail ring_tail 0",
             "Rring ring_tail vss %.6g $ the ring's tail at 800 MHz" % resistance]
    lines += ["V%s %s vss %s" % (name, name, high if level else "dc 0") for name, level in levels().items()]
    lines += [".control", "option klu", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "save %s" % " ".join(VECTORS),
              "tran 10n %g 0 %g" % (STOP if powerup else WAKE + STOP, MAX_STEP),
              "wrdata waves.txt %s" % " ".join(VECTORS),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wave(table, name):
    """Time and one vector of a run's table; a missing, short or garbled one fails."""
    if "time" not in table or name not in table:
        raise spice.SimulationError("the run has no %s" % ("time" if "time" not in table else name))
    time = numpy.asarray(table["time"], dtype=float)
    value = numpy.asarray(table[name], dtype=float)
    if time.size < 2 or time.shape != value.shape or not numpy.all(numpy.isfinite(time)) \
            or not numpy.all(numpy.isfinite(value)) or numpy.any(numpy.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("%s is garbled" % name)
    return time, value


def settled_value(time, value, last=LAST, flat=FLAT):
    """Mean over the run's last stretch, which must lie flat within flat of it."""
    if time[-1] - time[0] < 2 * last:
        raise ValueError("the run is shorter than twice its last %g s" % last)
    keep = time >= time[-1] - last
    final = float(numpy.mean(value[keep]))
    if not final > 0:
        raise spice.SimulationError("no current at the end of the run (%g A)" % final)
    spread = numpy.ptp(value[keep]) / final
    if spread > flat:
        raise spice.SimulationError("never settles: moves %.3g%% over the last %g us" % (100 * spread, last * 1e6))
    return final


def settle_time(time, value, start, final, tolerance=TOLERANCE):
    """Time from start until the value comes within tolerance of final and stays there to the run's end."""
    after = time >= start
    if numpy.count_nonzero(after) < 2:
        raise ValueError("no samples after %g s" % start)
    time, error = time[after], numpy.abs(value[after] / final - 1)
    outside = numpy.nonzero(error > tolerance)[0]
    if not outside.size:
        return 0.0
    last = outside[-1]
    if last == error.size - 1:
        raise spice.SimulationError("never settles: %.3g%% off at the end" % (100 * error[-1]))
    share = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def value_at(time, value, moment):
    if not time[0] <= moment <= time[-1]:
        raise ValueError("%g s is outside the run" % moment)
    return float(numpy.interp(moment, time, value))


def mean_between(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if numpy.count_nonzero(keep) < 2:
        raise ValueError("fewer than two samples between %g and %g s" % (start, stop))
    return float(numpy.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def core_start(time, core, start):
    """Time from start until the core current first passes CORE_RUNNING, or None where it never does."""
    after = time >= start
    passed = numpy.nonzero(core[after] > CORE_RUNNING)[0]
    return float(time[after][passed[0]] - start) if passed.size else None


def settled_core(time, core):
    return float(numpy.mean(core[time >= time[-1] - LAST]))


def measure_runs(powerup, wake):
    """The bench's figures from the two runs' tables, and what could not be measured.

    A missing or garbled table raises; a current that never settles is listed in the failures.
    """
    figures, failures = {}, []
    time, core = wave(powerup, CORE_CURRENT)
    figures["start_ok"] = int(settled_core(time, core) > CORE_RUNNING)
    if not figures["start_ok"]:
        failures.append("start_ok: the core stays in its zero-current state after power-up")
    started = core_start(time, core, 0.0)
    if started is not None:
        figures["core_start_us"] = 1e6 * started
    time, current = wave(powerup, TAIL_CURRENT)
    final = None
    try:
        final = settled_value(time, current)
        figures["tail_ua"] = 1e6 * final
        figures["powerup_settle_us"] = 1e6 * settle_time(time, current, 0.0, final)
    except spice.SimulationError as error:
        failures.append("powerup_settle_us: %s" % error)
    time, current = wave(wake, TAIL_CURRENT)
    try:
        wake_final = settled_value(time, current)
        figures["wake_settle_us"] = 1e6 * settle_time(time, current, WAKE, wake_final)
        figures["wake_error_pct_1us"] = 100 * (value_at(time, current, WAKE + 1e-6) / wake_final - 1)
        if final is not None:
            figures["wake_against_powerup_pct"] = 100 * (wake_final / final - 1)
            if abs(wake_final / final - 1) > TOLERANCE:
                failures.append("wake_against_powerup_pct: the wake settles %.3g%% from the power-up"
                                % figures["wake_against_powerup_pct"])
    except spice.SimulationError as error:
        failures.append("wake_settle_us: %s" % error)
    time, supply = wave(wake, SUPPLY_CURRENT)
    figures["standby_current_ua"] = -1e6 * mean_between(time, supply, WAKE / 2, WAKE)
    time, core = wave(wake, CORE_CURRENT)
    woken = core_start(time, core, WAKE)
    if woken is None:
        failures.append("core_wake_us: the core stays in its zero-current state after the wake")
    else:
        figures["core_wake_us"] = 1e6 * woken
    return figures, failures


def run_both(corner, resistance):
    def run(powerup):
        name = "powerup" if powerup else "wake"
        folder = corner.folder / name
        spice.run(folder, name, deck(corner, powerup, resistance))
        return spice.read_table(folder / "waves.txt")

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(run, (True, False)))


def main():
    corner = spice.Corner()
    tail_volts, tail_current = ring_tail(corner)
    powerup, wake = run_both(corner, tail_volts / tail_current)
    figures, failures = measure_runs(powerup, wake)
    spice.print_figures(dict({"ring_tail_volts": tail_volts, "ring_tail_ua": 1e6 * tail_current}, **figures))
    if failures:
        raise spice.SimulationError("\n".join(failures))


if __name__ == "__main__":
    try:
        spice.yield_to_closed_loop()
        main()
    except (spice.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
