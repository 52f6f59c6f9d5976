import json
import math
import os
import time

import cocotb
import numpy

from harness import (BANG, CALIBRATE, CAPTURE, CALIBRATION_FAILED, CODES_VALID, COMMIT, CONTROL, CONTROL_REFUSED, DAC,
                     DAC_REFUSED, BAND, BAND_REFUSED, ERROR, FAILED, FLAGS, GAIN_COUNT, GAIN_FAILED, IDLE, LOST,
                     PERIOD, PERIOD_FINE, RATIO, SEARCH, SEARCH_FAILED, STATE, STATUS, TABLE, TABLE_FINE, TARGET,
                     TARGET_FINE, TIMEOUT, TRACK, Loop, control_word, gain_count, ideal_pump_code, lock_codes,
                     lock_target, table_of, wrapped)
from model import loop as phase_loop
from model import plant

LOCK_ROW = 0.05 * 1.25e-9  # the specification's peak phase error, in seconds
COLD_LIMIT = 30000
CASES = []


class Check:
    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.misses = []

    def __call__(self, condition, text):
        self.checks += 1
        if not condition:
            self.misses.append(text)
        return condition


def case(name):
    def register(function):
        CASES.append((name, function))
        return function
    return register


def corner(kind):
    return plant.typical() if kind == "tt" else plant.spread(kind)


def bad_flags(flags):
    return flags & (1 << SEARCH_FAILED | 1 << CALIBRATION_FAILED | 1 << GAIN_FAILED | 1 << TIMEOUT)


async def settled_error(loop, cycles=64):
    """Worst phase error over the next cycles, and whether lock held through them."""
    worst, held = 0.0, True
    for _ in range(cycles):
        await loop.cycle()
        worst = max(worst, abs(loop.samples["phase_error_s"]))
        held = held and bool(loop.outputs["lock"])
    return worst, held


async def table_checks(loop, check, frequency, tolerance=8):
    true_table, true_period = table_of(loop.parameters, frequency, loop.plant.temperature)
    period = await loop.read(PERIOD_FINE)
    check(abs(period - true_period) <= tolerance, "period %d, true %.1f (1/16 step)" % (period, true_period))
    found = [await loop.read(TABLE_FINE + entry) for entry in range(8)]
    worst = max(abs(value - true) for value, true in zip(found, true_table))
    check(worst <= tolerance, "table %s, true %s" % (found, [round(float(value), 1) for value in true_table]))
    return found


async def cold_start(loop, check, ratio, limit=COLD_LIMIT):
    await loop.write(RATIO, ratio)
    await loop.write(CONTROL, control_word(start=1))
    taken = await loop.until(lambda: loop.outputs["lock"] or loop.state() == FAILED, limit)
    flags = await loop.flags()
    check(taken is not None and loop.outputs["lock"],
          "no lock after %d cycles (state %d, flags %04x)" % (loop.cycles, loop.state(), flags))
    check(not bad_flags(flags), "flags %04x" % flags)
    return taken


# COLD START
def cold_case(kind, ratio):
    @case("cold_start_%s_n%d" % (kind, ratio))
    async def run(dut, check):
        loop = Loop(dut, corner(kind))
        await loop.reset()
        if await cold_start(loop, check, ratio) is None:
            return
        worst, held = await settled_error(loop)
        check(worst < LOCK_ROW and held, "worst error %.1f ps after lock, lock held %s" % (worst * 1e12, held))
        ideal = ideal_pump_code(loop.parameters, ratio)
        check(abs(loop.outputs["icp"] - ideal) <= 1, "I_cp code %d, ideal %d" % (loop.outputs["icp"], ideal))
        code, band = loop.outputs["dac"], loop.outputs["band"]
        check(abs(code - 2048) <= 300 or band in (0, 15), "locked at band %d code %d" % (band, code))
        await table_checks(loop, check, ratio * 50e6)
        control, period = await loop.read(CONTROL), await loop.read(PERIOD_FINE)
        expected = phase_loop.calibrated_shift(ratio, period, loop.outputs["icp"])
        check(control >> 4 & 15 == expected, "integral shift %d, the rule gives %d for P %d and I_cp code %d"
              % (control >> 4 & 15, expected, period, loop.outputs["icp"]))


for corner_kind in ("tt", "ss", "ff"):
    for corner_ratio in (12, 14, 16):
        cold_case(corner_kind, corner_ratio)
for corner_kind in ("tt", "ss", "ff"):
    for corner_ratio in (13, 15):
        cold_case(corner_kind, corner_ratio)


# I_CP FROM THE MEASURED GAIN
def gain_case(name, scale):
    @case(name)
    async def run(dut, check):
        parameters = plant.typical()
        parameters["ring_hz_per_amp"] *= scale
        parameters["dac_hz_per_code"] *= scale
        loop = Loop(dut, parameters)
        await loop.reset()
        await loop.write(RATIO, 16)
        await loop.write(CONTROL, control_word(icp=4, start=1))
        taken = await loop.until(lambda: loop.state() not in (IDLE, 4, SEARCH, 6), COLD_LIMIT)
        await loop.cycle(2)
        ideal = ideal_pump_code(parameters, 16)
        measured = await loop.read(GAIN_COUNT)
        check(taken is not None, "gain state not left (state %d)" % loop.state())
        check(abs(measured - gain_count(parameters, 16)) <= 2,
              "gain count %d, expected %d" % (measured, gain_count(parameters, 16)))
        check(abs(loop.outputs["icp"] - ideal) <= 1, "I_cp code %d, ideal %d" % (loop.outputs["icp"], ideal))
        taken = await loop.until(lambda: loop.outputs["lock"] or loop.state() == FAILED, COLD_LIMIT)
        check(taken is not None and loop.outputs["lock"], "no lock (state %d, flags %04x)" % (loop.state(), await loop.flags()))


gain_case("icp_gain_halved", 0.5)
gain_case("icp_gain_doubled", 2.0)


# BAND SEARCH AND RE-CENTERING
def ladder(parameters, band, frequency_at_mid, ratio_between):
    base = frequency_at_mid - 2048 * parameters["dac_hz_per_code"]
    parameters["band_hz"] = [base * ratio_between ** (index - band) for index in range(16)]
    return parameters


def band_edge_case(name, offset_hz):
    @case(name)
    async def run(dut, check):
        parameters = ladder(plant.typical(), 8, 800e6 + offset_hz, 1.045)
        loop = Loop(dut, parameters)
        await loop.reset()
        if await cold_start(loop, check, 16) is None:
            return
        code, band = loop.outputs["dac"], loop.outputs["band"]
        check(band in (7, 8) and abs(code - 2048) <= 256, "locked at band %d code %d" % (band, code))
        worst, held = await settled_error(loop)
        check(worst < LOCK_ROW, "worst error %.1f ps after lock" % (worst * 1e12))


band_edge_case("band_edge_target_above", -1e6)
band_edge_case("band_edge_target_below", 1e6)


@case("recentre_between_two_bands")
async def recentre_alternating(dut, check):
    # a band step of 600 codes: band 8 needs mid + 300, band 9 mid - 300, both past the threshold
    parameters = plant.typical()
    dac = parameters["dac_hz_per_code"]
    base = 800e6 - (2048 + 300) * dac
    step = 1 + 600 * dac / base
    parameters["band_hz"] = [base * step ** (index - 8) for index in range(16)]
    loop = Loop(dut, parameters)
    loop.keep = True
    await loop.reset()
    if await cold_start(loop, check, 16) is None:
        return
    bands = [row[5] for row in loop.history if row[0] not in (SEARCH,)]
    changes = sum(1 for first, second in zip(bands, bands[1:]) if first != second)
    check(loop.outputs["band"] in (8, 9), "locked in band %d" % loop.outputs["band"])
    check(changes <= 2, "%d band changes after the search" % changes)
    check({8, 9} <= set(bands), "re-centering did not visit both bands: %s" % sorted(set(bands)))


def end_band_case(name, band, code):
    @case(name)
    async def run(dut, check):
        parameters = plant.typical()
        dac = parameters["dac_hz_per_code"]
        base = 800e6 - code * dac
        parameters["band_hz"] = [base * 1.045 ** (index - band) for index in range(16)]
        loop = Loop(dut, parameters)
        await loop.reset()
        if await cold_start(loop, check, 16) is None:
            return
        check(loop.outputs["band"] == band, "locked in band %d, expected %d" % (loop.outputs["band"], band))
        worst, held = await settled_error(loop)
        check(worst < LOCK_ROW, "worst error %.1f ps after lock" % (worst * 1e12))


end_band_case("start_near_band_0", 0, 1500)
end_band_case("start_near_band_15", 15, 2600)


# TABLE CALIBRATION
async def calibrate_from_tracking(loop, check, limit=12000):
    await loop.cycle(100)
    await loop.write(CONTROL, control_word(icp=loop.outputs["icp"], calibrate=1))
    await loop.cycle()
    check(loop.state() == CALIBRATE, "calibration not started (state %d)" % loop.state())
    taken = await loop.until(lambda: loop.outputs["lock"] or loop.state() == FAILED, limit)
    return taken


UNEVEN_SPACINGS = [s * 1e-12 for s in (166.25, 146.25, 156.25, 156.25, 166.25, 146.25, 156.25, 156.25)]


async def calibrated(loop, check, frequency):
    """Calibration from tracking ends in lock with no failure flag, and the table it found is checked."""
    taken = await calibrate_from_tracking(loop, check)
    flags = await loop.flags()
    check(taken is not None and loop.outputs["lock"] and not bad_flags(flags),
          "no lock after calibration (state %d, flags %04x)" % (loop.state(), flags))
    return await table_checks(loop, check, frequency)


def check_first_spacings(loop, check, found, apart):
    step = loop.plant.fine_step() / 16
    first, second = (found[1] - found[0]) * step, (found[2] - found[1]) * step
    check(abs(first - second - apart) < 8e-12, "spacings 0 and 1 read %.1f and %.1f ps, %.1f ps apart in the ring"
          % (first * 1e12, second * 1e12, apart * 1e12))


async def check_held(loop, check):
    worst, held = await settled_error(loop)
    check(worst < LOCK_ROW, "worst error %.1f ps after lock" % (worst * 1e12))


def uneven_case(name, offset_s):
    @case(name)
    async def run(dut, check):
        parameters = plant.typical()
        parameters["spacing_s"] = UNEVEN_SPACINGS
        parameters["line_offset_s"] = offset_s
        loop = Loop(dut, parameters)
        await loop.reset()
        await loop.presets()
        found = await calibrated(loop, check, 800e6)
        check_first_spacings(loop, check, found, 20e-12)
        await check_held(loop, check)


uneven_case("calibration_uneven_offset_positive", 60e-12)
uneven_case("calibration_uneven_offset_negative", -115e-12)


@case("calibration_pump_offset_cancels_first_step")
async def pump_offset(dut, check):
    # a target 29/16 step low holds FB about 54 ps late, so the pump carries about 4 codes of net current
    # that leaves with it when calibration turns it off, and the first step of 4 codes gives no drift
    parameters = plant.typical()
    loop = Loop(dut, parameters)
    await loop.reset()
    await loop.presets(target_shift=-29)
    await calibrated(loop, check, 800e6)
    await check_held(loop, check)


def impossible_case(name, fine_step_s):
    @case(name)
    async def run(dut, check):
        parameters = dict(plant.typical(), fine_step_s=fine_step_s)
        loop = Loop(dut, parameters)
        loop.keep = True
        await loop.reset()
        await loop.write(RATIO, 16)
        await loop.write(CONTROL, control_word(start=1))
        entered = await loop.until(lambda: loop.state() == CALIBRATE, COLD_LIMIT)
        check(entered is not None, "calibration never started (state %d)" % loop.state())
        taken = await loop.until(lambda: loop.state() != CALIBRATE, 8000)
        flags = await loop.flags()
        check(taken is not None, "calibration still running after 8000 cycles")
        check(flags >> CALIBRATION_FAILED & 1, "calibration failed flag not raised (flags %04x)" % flags)
        check(loop.state() == FAILED, "state %d after calibration, not the failed state" % loop.state())
        await loop.cycle(200)
        check(not any(row[1] for row in loop.history), "lock asserted")
        check(loop.state() == FAILED and loop.outputs["cp_en"] == 0, "failed state not held")


impossible_case("calibration_impossible_long_step", 100e-12)
impossible_case("calibration_impossible_short_line", 8e-12)


# SHORT LINE AT 600 MHZ
# At ff the 24-stage line spans 552 ps and reads 4.7 steps as the selected phase rises, so at 600 MHz it
# covers two spacings past sel (417 ps) but not three (625 ps).
@case("calibration_line_starts_late_ff_n12")
async def line_starts_late(dut, check):
    # The line starts 60 ps after the selected phase rises, so a reading on sel's own index falls before the
    # line and one three spacings past it still runs off the end; calibration must still find the table.
    parameters = dict(plant.spread("ff"), line_offset_s=60e-12)
    loop = Loop(dut, parameters)
    await loop.reset()
    await loop.presets(ratio=12)
    await calibrated(loop, check, 600e6)
    await check_held(loop, check)


@case("calibration_uneven_ff_n12")
async def uneven_short_line(dut, check):
    parameters = plant.spread("ff")
    parameters["spacing_s"] = UNEVEN_SPACINGS
    loop = Loop(dut, parameters)
    await loop.reset()
    await loop.presets(ratio=12)
    found = await calibrated(loop, check, 600e6)
    # the spacings scale with the period: 20 ps apart at 800 MHz, 26.7 ps at 600 MHz
    check_first_spacings(loop, check, found, 26.7e-12)
    await check_held(loop, check)


@case("tracking_ff_n12_two_phases_past_sel")
async def two_phases_past_sel(dut, check):
    # The lock point sits 0.35 of a spacing into its index, 2.35 spacings past the phase two below it, where
    # the line has run off its end. The ring starts a spacing behind, so sel follows the index below, and
    # the loop pulls the ring into the lock point's index with sel two phases behind it. A reading at the
    # line's end must move sel on (two such readings pass before the move takes effect).
    parameters = plant.spread("ff")
    spacing = 1 / 600e6 / 8
    parameters["reference_delay_s"] = (1.35 - 1.33488) * spacing
    loop = Loop(dut, parameters)
    await loop.reset()
    band, code = await loop.presets(ratio=12)
    loop.plant.start(dict(loop.outputs, band=band, dac=code), parameters["zero_charge_s"] + spacing)
    loop.samples = loop.plant.samples
    behind, run, longest = 0, 0, 0
    for _ in range(200):
        await loop.cycle()
        sel, index = int(dut.decoder.sel_sampled.value), int(dut.decoder.index.value)
        ended = (index - sel) % 8 == 2 and int(dut.decoder.fine_count.value) == 24
        behind += (index - sel) % 8 == 2
        run = run + 1 if ended else 0
        longest = max(longest, run)
    check(behind > 0, "sel never two phases behind the index")
    check(longest <= 2, "%d readings in a row at the line's end with sel two phases behind" % longest)
    taken = await loop.until(lambda: loop.outputs["lock"], 2000)
    check(taken is not None, "no lock within 2200 cycles (state %d)" % loop.state())
    worst, held = await settled_error(loop)
    check(worst < LOCK_ROW and held, "worst error %.1f ps after lock, lock held %s" % (worst * 1e12, held))


def wrap_edge(parameters, frequency):
    """Ring time after phase 0 at which the TDC's reading steps from just under P to just over 0."""
    model = plant.Plant(parameters)
    step = model.fine_step()
    period = 1 / frequency
    rises = model.edges(period)
    table, size = table_of(parameters, frequency)
    previous = None
    for since in numpy.arange(0.0, period, 0.1e-12):
        index = int(numpy.searchsorted(rises, since, side="right")) - 1
        sel = (index - 1) % 8
        count = math.floor(((since - rises[sel]) % period - parameters["line_offset_s"]) / step)
        reading = (round(table[sel]) + 16 * count) % round(size)
        if previous is not None and reading < previous - size / 2:
            return since
        previous = reading
    raise ValueError("no wrap of the reading found")


@case("lock_point_one_step_from_wrap")
async def wrap_point(dut, check):
    # FB at the arbiter's zero, where capture holds it, puts the ring where the reading wraps. During
    # capture 16 ps of TDC noise makes the readings fall on both sides, one step under P and just over 0.
    # Three lock points 6 ps apart, since the calibrated table moves the wrap by a fraction of a step.
    for shift in (-6e-12, 0.0, 6e-12):
        parameters = plant.typical()
        edge = wrap_edge(parameters, 800e6) + shift
        parameters["feedback_delay_s"] = parameters["zero_charge_s"] + parameters["arbiter_offset_s"] + edge
        loop = Loop(dut, parameters)
        await loop.reset()
        await loop.presets(target_shift=200)
        step = loop.plant.fine_step()
        size = table_of(parameters, 800e6)[1]
        expected = (16 * (edge - parameters["line_offset_s"]) / step - 8) % size
        await loop.cycle(100)
        await loop.write(CONTROL, control_word(icp=loop.outputs["icp"], calibrate=1))
        await loop.cycle()
        check(loop.state() == CALIBRATE, "calibration not started (state %d)" % loop.state())
        taken = None
        for cycle in range(12000):
            loop.plant.parameters["tdc_noise_s"] = 16e-12 if loop.state() == CAPTURE else 0.0
            if loop.outputs["lock"] or loop.state() == FAILED:
                taken = cycle
                break
            await loop.cycle()
        check(taken is not None and loop.outputs["lock"],
              "no lock after capture (state %d, flags %04x)" % (loop.state(), await loop.flags()))
        target = await loop.read(TARGET_FINE)
        check(abs(wrapped(target - expected, size)) <= 16,
              "target %d, expected %.1f of %.1f (lock %+.0f ps from the wrap)" % (target, expected, size, shift * 1e12))
        worst, held = await settled_error(loop)
        check(worst < LOCK_ROW, "worst error %.1f ps after lock" % (worst * 1e12))


# PFD FAR FLAG
# ends of the far flag's threshold over the corners and crossings, in ring periods: the circuit never set
# at 0.30 of a period or less and always set at 0.50 or more (far_flag bench, design notes)
FAR_THRESHOLDS = {"far_low": 0.30, "far_high": 0.50}


def with_threshold(parameters, threshold):
    return parameters if threshold is None else dict(parameters, far_threshold_periods=threshold)


def period_off_case(name, sign, threshold=None):
    @case(name)
    async def run(dut, check):
        # The ring is off frequency by what the pump alone holds with FB a whole ring period away, so the
        # TDC reads its target and only the far flag shows the error.
        parameters = with_threshold(plant.typical(), threshold)
        loop = Loop(dut, parameters)
        loop.keep = True
        await loop.reset()
        band, code = await loop.presets()
        ring_period = 1 / 800e6
        gain = parameters["ring_hz_per_amp"] * (loop.outputs["icp"] + 1) * parameters["pump_unit_amp"]
        offset = int(round(-sign * gain * ring_period * parameters["reference_hz"] / parameters["dac_hz_per_code"]))
        await loop.write(DAC, code + offset)
        loop.plant.start(dict(loop.outputs, band=band, dac=code + offset),
                         parameters["zero_charge_s"] + sign * ring_period)
        loop.samples = loop.plant.samples
        start = len(loop.history)
        taken = await loop.until(lambda: loop.outputs["lock"] and abs(loop.samples["phase_error_s"]) < LOCK_ROW, 2000)
        check(taken is not None, "no lock at FB on REF within 2000 cycles (error %.0f ps, code %d from %d)"
              % (loop.samples["phase_error_s"] * 1e12, loop.outputs["dac"], code + offset))
        false = [row for row in loop.history[start:] if row[1] and abs(row[3]) > ring_period / 2]
        check(not false, "lock asserted %d cycles with FB over half a period away" % len(false))
        check(any(row[4] for row in loop.history[start:]), "far flag never raised")
        check(abs(loop.outputs["dac"] - code) <= 8, "code %d, lock code %d" % (loop.outputs["dac"], code))
        worst, held = await settled_error(loop)
        check(worst < LOCK_ROW, "worst error %.1f ps after lock" % (worst * 1e12))


period_off_case("lock_one_period_late", 1)
period_off_case("lock_one_period_early", -1)
for end, threshold in FAR_THRESHOLDS.items():
    period_off_case("lock_one_period_late_%s" % end, 1, threshold)
    period_off_case("lock_one_period_early_%s" % end, -1, threshold)


# REST POINT
# Started in lock with the DAC code 8 codes off what the plant needs, so the pump holds the phase about
# 2.5 fine steps off (tt); the loop must come to rest at the arbiter's zero and stay there.
REST_LIMIT = 300
REST_MARGIN = 10e-12


def leftover_case(kind, offset):
    @case("rest_from_leftover_code_%s_%+d" % (kind, offset))
    async def run(dut, check):
        parameters = corner(kind)
        loop = Loop(dut, parameters)
        loop.keep = True
        await loop.reset()
        band, code = await loop.presets()
        await loop.write(DAC, code + offset)
        loop.plant.start(dict(loop.outputs, band=band, dac=code + offset), parameters["zero_charge_s"])
        loop.samples = loop.plant.samples
        offset_s = parameters["arbiter_offset_s"]
        allowed = abs(offset_s) + REST_MARGIN
        start = len(loop.history)
        await loop.cycle(REST_LIMIT)
        errors = numpy.array([row[3] for row in loop.history[start:]]) - parameters["zero_charge_s"]
        inside = numpy.abs(errors) <= allowed
        outside = numpy.flatnonzero(~inside)
        taken = 0 if outside.size == 0 else int(outside[-1]) + 1
        check(taken <= REST_LIMIT - 50, "not at rest within %d cycles: last error %.1f ps outside %.1f ps of the pump's "
              "zero at cycle %d" % (REST_LIMIT - 50, errors[taken - 1] * 1e12, allowed * 1e12, taken))
        last = errors[-50:]
        check(abs(numpy.mean(last) - offset_s) <= REST_MARGIN,
              "rest %.1f ps from the pump's zero over the last 50 cycles, the arbiter's zero is %.1f ps"
              % (numpy.mean(last) * 1e12, offset_s * 1e12))
        dut._log.info("rest within %.1f ps after %d cycles, mean %.2f ps, code %d from lock code %d", allowed * 1e12,
                      taken, numpy.mean(last) * 1e12, loop.outputs["dac"], code)


for rest_kind in ("tt", "ss", "ff"):
    for rest_offset in (8, -8):
        leftover_case(rest_kind, rest_offset)


# EXCURSIONS AND LOSS OF LOCK
@case("forward_excursion")
async def forward_excursion(dut, check):
    loop = Loop(dut, plant.typical())
    await loop.reset()
    await loop.presets()
    await loop.cycle(100)
    before = loop.outputs["dac"]
    size = table_of(loop.parameters, 800e6)[1] / 16
    loop.plant.phase += 0.35
    reads = []
    for _ in range(5):
        await loop.cycle()
        read = await loop.read(ERROR)
        reads.append(read - 65536 if read >= 32768 else read)
    # the first reading already carries one pump correction, about a fifth of the lead
    check(0.2 * size <= max(reads) <= 0.35 * size + 1,
          "error read %s steps after a 0.35 UI lead of %.1f steps" % (reads, 0.35 * size))
    codes = []
    for _ in range(12):
        await loop.cycle()
        codes.append(loop.outputs["dac"])
    # the code dithers by one either way at rest, so the fall is judged on its lowest and highest
    check(min(codes) <= before - 2 and max(codes) <= before + 1, "codes %s from %d after a lead" % (codes, before))
    taken = await loop.until(lambda: loop.outputs["lock"], 400)
    check(taken is not None, "no relock within 400 cycles")
    flags = await loop.flags()
    check(not flags >> LOST & 1, "loss of lock flagged for a 0.35 UI step (flags %04x)" % flags)
    worst, held = await settled_error(loop)
    check(worst < LOCK_ROW, "worst error %.1f ps after relock" % (worst * 1e12))


def half_step_case(name, step, loss, threshold=None):
    @case(name)
    async def run(dut, check):
        loop = Loop(dut, with_threshold(plant.typical(), threshold))
        await loop.reset()
        await loop.presets()
        await loop.cycle(100)
        check(loop.outputs["lock"], "not locked before the step")
        loop.plant.phase += step
        await loop.cycle(8)
        flags = await loop.flags()
        if loss:
            check(flags >> LOST & 1, "loss of lock not flagged (flags %04x)" % flags)
        else:
            check(not loop.outputs["lock"], "lock held through a half-period step")
        taken = await loop.until(lambda: loop.outputs["lock"] and loop.state() == TRACK, 2000)
        check(taken is not None, "no relock within 2000 cycles (state %d)" % loop.state())
        worst, held = await settled_error(loop)
        check(worst < LOCK_ROW, "worst error %.1f ps after relock, FB a ring period away if near 1250" % (worst * 1e12))
        return run


# A lag puts FB over half a ring period late and raises the far flag; a lead leaves FB just under half a
# period early, which the pump pulls inside 0.4 UI within two cycles, so it is no loss.
half_step_case("loss_on_half_period_lag", -0.5, True)
half_step_case("half_period_lead_recovers", 0.5, False)
for end, threshold in FAR_THRESHOLDS.items():
    half_step_case("loss_on_half_period_lag_%s" % end, -0.5, True, threshold)
    half_step_case("half_period_lead_recovers_%s" % end, 0.5, False, threshold)


@case("loss_on_frequency_jump_to_search")
async def frequency_jump(dut, check):
    loop = Loop(dut, plant.typical())
    loop.keep = True
    await loop.reset()
    band, code = await loop.presets()
    await loop.cycle(100)
    loop.plant.parameters["band_hz"] = [value * 0.55 for value in loop.plant.parameters["band_hz"]]
    start = len(loop.history)
    taken = await loop.until(lambda: loop.state() == SEARCH, 20000)
    flags = await loop.flags()
    check(taken is not None, "band search not entered (state %d, code %d)" % (loop.state(), loop.outputs["dac"]))
    check(flags >> LOST & 1 or flags >> TIMEOUT & 1, "loss of lock not flagged (flags %04x)" % flags)
    ends = [row for row in loop.history[start:] if row[2] in (0, 4095)]
    check(bool(ends), "DAC never at an end before the search")
    taken = await loop.until(lambda: loop.outputs["lock"], COLD_LIMIT)
    check(taken is not None, "no relock after the search (state %d)" % loop.state())
    check(loop.outputs["band"] > band, "relocked in band %d from %d" % (loop.outputs["band"], band))
    worst, held = await settled_error(loop)
    check(worst < LOCK_ROW, "worst error %.1f ps after relock" % (worst * 1e12))


# STANDBY AND RELOCK
def standby_case(name, shift):
    @case(name)
    async def run(dut, check):
        parameters = plant.typical()
        loop = Loop(dut, parameters)
        await loop.reset()
        await loop.presets(gain=gain_count(parameters, 16))
        await loop.cycle(100)
        await loop.standby(True)
        await loop.cycle(4)
        check(loop.outputs["standby"] == 1 and loop.outputs["run"] == 0 and loop.outputs["cp_en"] == 0,
              "standby outputs %s" % loop.outputs)
        held = (loop.outputs["band"], loop.outputs["dac"])
        loop.plant.set_temperature(27.0 + shift)
        await loop.cycle(50)
        check((loop.outputs["band"], loop.outputs["dac"]) == held, "codes moved in standby")
        await loop.standby(False)
        taken = await loop.until(lambda: loop.outputs["lock"], 1000)
        dut._log.info("relock after %s REF cycles", None if taken is None else taken + 1)
        check(taken is not None and taken + 1 <= 150,
              "relock after %s cycles, the specification's 3 us is 150" % (None if taken is None else taken + 1))
        flags = await loop.flags()
        check(not bad_flags(flags), "flags %04x" % flags)
        worst, _ = await settled_error(loop)
        check(worst < LOCK_ROW, "worst error %.1f ps after relock" % (worst * 1e12))


standby_case("standby_warmer_by_20_c", 20.0)
standby_case("standby_colder_by_20_c", -20.0)


# REGISTERS AND RESET
@case("register_refusals")
async def refusals(dut, check):
    loop = Loop(dut, plant.typical())
    await loop.reset()
    for value in (11, 17, 0, 0x2C):
        await loop.write(RATIO, value)
        check(await loop.read(RATIO) == 16 and await loop.read(STATUS) & 1, "ratio %d taken" % value)
        await loop.write(STATUS, 0)
    await loop.write(STATE, 3)
    check(await loop.read(STATUS) >> 1 & 1 and await loop.read(STATE) == IDLE, "state 3 taken")
    await loop.write(BAND, 0x13)
    check(await loop.read(BAND) == 8 and await loop.flags() >> BAND_REFUSED & 1, "band 0x13 taken")
    await loop.write(DAC, 0x1800)
    check(await loop.read(DAC) == 2048 and await loop.flags() >> DAC_REFUSED & 1, "DAC 0x1800 taken")
    await loop.write(CONTROL, 0x8001)
    check(await loop.read(CONTROL) & 1 == 0 and await loop.flags() >> CONTROL_REFUSED & 1, "control 0x8001 taken")
    await loop.write(FLAGS, 0)
    check(await loop.flags() & 0x7 == 0, "flags not cleared")
    await loop.write(PERIOD, 40)
    await loop.write(TARGET, 1000)
    await loop.write(COMMIT, 1)
    check(await loop.read(COMMIT) == 0b0001 and await loop.read(TARGET) == 0, "period 40 target 1000 taken")
    await loop.write(PERIOD, 54)
    await loop.write(TARGET, 20)
    for entry, value in enumerate((0, 7, 14, 20, 27, 34, 41, 48)):
        await loop.write(TABLE + entry, value)
    await loop.write(COMMIT, 1)
    check(await loop.read(PERIOD) == 54 and await loop.read(TABLE + 3) == 20, "ff set refused")
    await loop.write(TABLE_FINE + 3, 14 * 16)
    await loop.write(COMMIT, 1)
    check(await loop.read(TABLE_FINE + 3) == 20 * 16 and await loop.read(COMMIT) == 0b0010,
          "table with a flat fine entry taken")


@case("reset")
async def reset_case(dut, check):
    loop = Loop(dut, plant.typical())
    await loop.reset()
    await loop.presets(gain=50)
    await loop.write(CONTROL, control_word(standby=1))
    await loop.cycle(20)
    await loop.reset()
    outputs = loop.read_outputs()
    expected = {"band": 8, "dac": 2048, "icp": 4, "n": 16, "cp_en": 0, "run": 0, "standby": 0, "lock": 0, "sel": 0}
    check(all(outputs[key] == value for key, value in expected.items()), "outputs after reset %s" % outputs)
    check(await loop.read(STATE) == IDLE and await loop.flags() == 0 and await loop.read(GAIN_COUNT) == 0,
          "state %d flags %04x gain %d after reset" % (await loop.read(STATE), await loop.flags(),
                                                       await loop.read(GAIN_COUNT)))
    await loop.cycle(50)
    check(loop.outputs["cp_en"] == 0 and loop.outputs["run"] == 0, "idle after reset does not stay idle")


@cocotb.test()
async def logic_cases(dut):
    wanted = os.environ.get("LOGIC_CASES", "")
    results = []
    for name, function in CASES:
        if wanted and name not in wanted.split(","):
            continue
        check = Check(name)
        started = time.process_time()
        try:
            await function(dut, check)
        except Exception as error:  # a crashed case is a failed case
            check(False, "crashed: %s: %s" % (type(error).__name__, error))
        results.append({"name": name, "checks": check.checks, "failures": len(check.misses), "misses": check.misses,
                        "cpu_s": round(time.process_time() - started, 2)})
        dut._log.info("case %s: %d of %d checks failed %s", name, len(check.misses), check.checks, check.misses)
    with open(os.environ["LOGIC_CASES_RESULT"], "w") as handle:
        json.dump(results, handle, indent=1)
