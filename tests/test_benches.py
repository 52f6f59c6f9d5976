import sys
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import closed_loop  # noqa: E402
import divider  # noqa: E402
import loop  # noqa: E402
import pfd  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402
import tuning  # noqa: E402

VDD = 1.8
CORNER = SimpleNamespace(vdd=VDD)


def ramps(time, rises, falls, edge=40e-12, high=VDD):
    """A rail-to-rail signal, low at the start, with linear edges centred on the given times."""
    value = numpy.zeros_like(time)
    for moment in rises:
        value += numpy.clip((time - moment) / edge + 0.5, 0, 1)
    for moment in falls:
        value -= numpy.clip((time - moment) / edge + 0.5, 0, 1)
    return high * value


# TDC READINGS (loop bench)

LUT = [0, 5, 10, 15, 20, 25, 30, 35]
REF_RISES = numpy.array([10e-9, 30e-9, 50e-9])


def tdc_table(selected, ones, time_step=10e-12, stop=70e-9):
    """REF with three rising edges, sel changing 1 ns after each, and the fine lines' ones 5 ns after it."""
    time = numpy.arange(0, stop, time_step)
    table = {"time": time, "v(ref)": ramps(time, REF_RISES, REF_RISES + 10e-9, edge=200e-12)}
    # sel holds selected[k] around edge k and moves to the next value 1 ns after it
    changes = numpy.concatenate(([-1.0], REF_RISES + 1e-9))
    values = list(selected) + [selected[-1]]
    for bit, name in enumerate(closed_loop.SEL):
        wave = numpy.zeros_like(time)
        for start, stop_time, value in zip(changes, list(changes[1:]) + [1.0], values):
            wave[(time >= start) & (time < stop_time)] = VDD * (value >> bit & 1)
        table["v(%s)" % name] = wave
    for tap, name in enumerate(closed_loop.FINE):
        wave = numpy.zeros_like(time)
        for edge, count in zip(REF_RISES, ones):
            if tap < count:
                wave[(time >= edge + 2e-9) & (time < edge + 8e-9)] = VDD
        table["v(%s)" % name] = wave
    return table


class TestReadings:
    def test_known_readings_with_a_wrap(self):
        edges, values = loop.readings(tdc_table([3, 7, 0], [4, 8, 23]), VDD, LUT, 40)
        numpy.testing.assert_allclose(edges, REF_RISES, atol=1e-12)
        assert values.tolist() == [19, 3, 23]

    def test_sel_taken_before_the_edge(self):
        # sel moves 1 ns after each edge; the value after it would give other readings
        _, values = loop.readings(tdc_table([1, 2, 4], [0, 0, 0]), VDD, LUT, 40)
        assert values.tolist() == [5, 10, 20]

    def test_fine_ones_counted_one_each(self):
        _, values = loop.readings(tdc_table([0, 0, 0], [1, 12, 24]), VDD, LUT, 64)
        assert values.tolist() == [1, 12, 24]

    def test_edge_too_near_the_end_is_left_out(self):
        edges, values = loop.readings(tdc_table([3, 7, 0], [4, 8, 23], stop=54e-9), VDD, LUT, 40)
        assert edges.size == 2 and values.tolist() == [19, 3]

    def test_missing_line_raises(self):
        table = tdc_table([3, 7, 0], [4, 8, 23])
        del table["v(fine7)"]
        with pytest.raises(KeyError):
            loop.readings(table, VDD, LUT, 40)

    def test_garbled_reference_raises(self):
        table = tdc_table([3, 7, 0], [4, 8, 23])
        table["v(ref)"][100] = numpy.nan
        with pytest.raises(ValueError):
            loop.readings(table, VDD, LUT, 40)

    def test_garbled_fine_line_raises(self):
        table = tdc_table([3, 7, 0], [4, 8, 23])
        table["v(fine3)"][:] = numpy.nan
        with pytest.raises(ValueError):
            loop.readings(table, VDD, LUT, 40)

    def test_no_reference_edge_raises(self):
        table = tdc_table([3, 7, 0], [4, 8, 23])
        table["v(ref)"][:] = 0.0
        with pytest.raises((ValueError, spice.SimulationError)):
            loop.readings(table, VDD, LUT, 40)


# PFD BENCH

class TestZeroCrossing:
    def test_linear_charge(self):
        offsets = numpy.array([-120, -60, 0, 60, 120], dtype=float)
        assert pfd.zero_crossing(offsets, 0.4 * (offsets - 23.0), "x") == pytest.approx(23.0)
        assert pfd.zero_crossing(offsets, 0.4 * (offsets + 71.0), "x") == pytest.approx(-71.0)

    def test_interpolates_between_unequal_slopes(self):
        assert pfd.zero_crossing([-60, 0, 60], [-30.0, -10.0, 20.0], "x") == pytest.approx(20.0)

    def test_falling_charge(self):
        assert pfd.zero_crossing([-60, 0, 60], [12.0, 6.0, -6.0], "x") == pytest.approx(30.0)

    def test_sample_on_zero(self):
        assert pfd.zero_crossing([-60, 0, 60], [-5.0, 0.0, 5.0], "x") == pytest.approx(0.0)
        assert pfd.zero_crossing([-60, 0, 60, 120], [6.0, 0.0, -5.0, -7.0], "x") == pytest.approx(0.0)

    @pytest.mark.parametrize("offsets, values", [
        ([-60, 0, 60], [1.0, 2.0, 3.0]),
        ([-60, 0, 60], [-1.0, 2.0, -3.0]),
        ([-60, 0, 60], [0.0, 0.0, 3.0]),
        ([-60, 0, 60], [0.0, 3.0, 5.0]),
        ([-60, 0, 60], [3.0, 0.0, 5.0]),
        ([-60, 0, 60, 120], [-5.0, -2.0, 5.0, 0.0]),
        ([-60, 0, 60], [-1.0, numpy.nan, 3.0]),
        ([-60, 0, 60], [-1.0, 3.0]),
        ([60, 0, -60], [-1.0, 1.0, 3.0]),
        ([], []),
    ])
    def test_no_single_crossing_raises(self, offsets, values):
        with pytest.raises(spice.SimulationError):
            pfd.zero_crossing(offsets, values, "x")


def pump_table(widths_up, widths_down, starts, amplitude=200e-6, edge=20e-12):
    """Switch drain currents: UP pulses start at each REF edge, DN pulses end at the same time as UP would."""
    time = numpy.arange(0, starts[-1] + pfd.PERIOD, 2e-12)
    up = numpy.zeros_like(time)
    down = numpy.zeros_like(time)
    for start, width_up, width_down in zip(starts, widths_up, widths_down):
        up += ramps(time, [start], [start + width_up], edge, amplitude)
        down += ramps(time, [start - 0.3e-9], [start - 0.3e-9 + width_down], edge, amplitude)
    return time, {pfd.UP_SWITCH: up, pfd.DOWN_SWITCH: down}


class TestChargeSweep:
    starts = 12e-9 + pfd.PERIOD * numpy.arange(4)

    def test_charge_per_cycle_and_sign(self):
        widths_up = [500e-12, 300e-12, 100e-12, 400e-12]
        widths_down = [100e-12, 300e-12, 600e-12, 150e-12]
        time, table = pump_table(widths_up, widths_down, self.starts)
        charges = pfd.charges_at(time, pfd.pump_into_tail(table), self.starts)
        expected = 200e-6 * (numpy.array(widths_up) - numpy.array(widths_down)) * 1e15
        numpy.testing.assert_allclose(charges, expected, atol=1e-3)

    def test_early_down_pulse_counts_in_its_own_cycle(self):
        # the DN pulses start 0.3 ns before their REF edge
        time, table = pump_table([0, 0, 0, 0], [100e-12, 200e-12, 300e-12, 400e-12], self.starts)
        charges = pfd.charges_at(time, pfd.pump_into_tail(table), self.starts)
        numpy.testing.assert_allclose(charges, [-20, -40, -60, -80], atol=1e-3)

    def test_window_past_the_record_raises(self):
        time, table = pump_table([1e-10] * 4, [1e-10] * 4, self.starts)
        with pytest.raises(ValueError):
            pfd.charges_at(time, pfd.pump_into_tail(table), self.starts + 2e-9)

    def test_garbled_current_raises(self):
        time, table = pump_table([1e-10] * 4, [1e-10] * 4, self.starts)
        current = pfd.pump_into_tail(table)
        current[500] = numpy.nan
        with pytest.raises(ValueError):
            pfd.charges_at(time, current, self.starts)
        with pytest.raises(ValueError):
            pfd.charges_at(time, current[:-1], self.starts)
        with pytest.raises(ValueError):
            pfd.charges_at(time, pfd.pump_into_tail(table), [])

    def test_decisions(self):
        time = numpy.arange(0, 100e-9, 10e-12)
        starts = [12e-9, 32e-9, 52e-9]
        early = ramps(time, [40e-9], [60e-9], 50e-12)
        assert pfd.decisions(time, early, starts, VDD) == [False, True, False]
        with pytest.raises(ValueError):
            pfd.decisions(time, early, [92e-9], VDD)
        early[3000] = numpy.nan
        with pytest.raises(ValueError):
            pfd.decisions(time, early, starts, VDD)

    def test_mean_tail(self):
        time = numpy.arange(0, 100e-9, 10e-12)
        table = {"time": time, "v(tail)": 1.1 + 0.02 * numpy.sin(2 * numpy.pi * 800e6 * time)}
        assert pfd.mean_tail(table, [11e-9, 31e-9, 51e-9]) == pytest.approx(1.1, abs=1e-5)


class TestTailCodes:
    def test_band_nearest_its_middle_and_code(self):
        bottoms = numpy.array([1.0, 1.1, 1.2, 1.3]) * 1e-3
        tops = bottoms + 0.3e-3
        assert pfd.choose_codes(1.35e-3, bottoms, tops) == (2, 2048)
        assert pfd.choose_codes(1.27e-3, bottoms, tops) == (1, round(4095 * 0.17 / 0.3))
        assert pfd.choose_codes(1.22e-3, bottoms[::-1], tops[::-1]) == (2, round(4095 * 0.12 / 0.3))
        assert pfd.choose_codes(1.0e-3, bottoms, tops) == (0, 0)
        assert pfd.choose_codes(1.6e-3, bottoms, tops) == (3, 4095)

    @pytest.mark.parametrize("current, bottoms, tops", [
        (0.9e-3, [1e-3, 1.1e-3], [1.3e-3, 1.4e-3]),
        (1.5e-3, [1e-3, 1.1e-3], [1.3e-3, 1.4e-3]),
    ])
    def test_out_of_range_raises(self, current, bottoms, tops):
        with pytest.raises(spice.SimulationError):
            pfd.choose_codes(current, bottoms, tops)

    @pytest.mark.parametrize("current, bottoms, tops", [
        (numpy.nan, [1e-3], [1.3e-3]),
        (1.1e-3, [1e-3, numpy.nan], [1.3e-3, 1.4e-3]),
        (1.1e-3, [1e-3], [1.3e-3, 1.4e-3]),
        (1.1e-3, [], []),
    ])
    def test_garbled_raises(self, current, bottoms, tops):
        with pytest.raises(ValueError):
            pfd.choose_codes(current, bottoms, tops)

    def test_mean_over_whole_periods(self):
        time = numpy.arange(0, 30e-9, 2e-12)
        node = 0.55 + 0.5 * numpy.sin(2 * numpy.pi * 800e6 * time)
        current = 1.5e-3 + 0.4e-3 * numpy.sin(2 * numpy.pi * 800e6 * time + 0.7)
        assert pfd.mean_over_periods(time, current, node, 10e-9) == pytest.approx(1.5e-3, rel=1e-4)
        with pytest.raises(spice.SimulationError):
            pfd.mean_over_periods(time, current, node, 28e-9)


# DIVIDER JUDGE

CLOCK = 1.25e-9


def divider_table(ratio=16, delay=350e-12, counts=None, start=19, window=(2.0, 2.5), shut=None):
    """A divider run: clk from 0.5 ns, run at 6.3 ns, fb launched by clk edges, fb_slow at a quarter of fb."""
    time = numpy.arange(0, 160e-9, 5e-12)
    clock = 0.5e-9 + CLOCK * numpy.arange(125)
    run = 6.3e-9
    first = numpy.searchsorted(clock, run) + start - 1
    counts = counts or [ratio] * 5
    launches = clock[first + numpy.concatenate(([0], numpy.cumsum(counts)))]
    fb = launches + delay
    opened = fb - window[0] * CLOCK
    closed = fb + window[1] * CLOCK
    if shut is not None:
        closed[shut] = fb[shut] - 0.3 * CLOCK
    slow = fb[::2] + 100e-12
    return {"time": time,
            "v(clk)": ramps(time, clock, clock + CLOCK / 2),
            "v(fb)": ramps(time, fb, fb + ratio * CLOCK / 2),
            "v(run)": ramps(time, [run], []),
            "v(slow)": ramps(time, slow[0::2], slow[1::2]),
            "v(window)": ramps(time, opened, closed)}, launches


class TestDividerJudge:
    def test_known_run(self):
        table, launches = divider_table()
        result = divider.judge(table, 16, CORNER)
        assert result["count"] == 0
        numpy.testing.assert_allclose(result["delay"], 350e-12, atol=1e-13)
        assert result["start"] == 19
        assert result["slow"] == 0
        assert result["lead"] == pytest.approx(2.0, abs=1e-3)
        assert result["lag"] == pytest.approx(2.5, abs=1e-3)

    @pytest.mark.parametrize("counts", [[17, 16, 16, 16, 16], [16, 16, 16, 16, 14]])
    def test_count_error_first_or_last(self, counts):
        table, _ = divider_table(counts=counts)
        assert divider.judge(table, 16, CORNER)["count"] == abs(counts[0] + counts[-1] - 32)

    def test_start_and_ratio(self):
        table, _ = divider_table(ratio=12, start=15, counts=[12] * 5)
        result = divider.judge(table, 12, CORNER)
        assert result["count"] == 0 and result["start"] == 15
        assert divider.judge(table, 13, CORNER)["count"] == 1

    def test_narrowest_window_side_is_reported(self):
        table, _ = divider_table(window=(1.66, 2.19))
        result = divider.judge(table, 16, CORNER)
        assert result["lead"] == pytest.approx(1.66, abs=1e-3)
        assert result["lag"] == pytest.approx(2.19, abs=1e-3)

    def test_window_low_at_an_fb_edge_raises(self):
        table, _ = divider_table(shut=2)
        with pytest.raises(spice.SimulationError):
            divider.judge(table, 16, CORNER)

    def test_missing_run_raises(self):
        table, _ = divider_table()
        table["v(run)"][:] = 0.0
        with pytest.raises(spice.SimulationError):
            divider.judge(table, 16, CORNER)

    def test_garbled_clock_raises(self):
        table, _ = divider_table()
        table["v(clk)"][1000] = numpy.nan
        with pytest.raises(ValueError):
            divider.judge(table, 16, CORNER)
        table, _ = divider_table()
        del table["v(fb)"]
        with pytest.raises(KeyError):
            divider.judge(table, 16, CORNER)


# RING FREQUENCY (ring bench)

def ring_table(frequency, tail=1.1, drift=0.0, stop=30e-9):
    time = numpy.arange(0, stop, 2e-12)
    phase = 2 * numpy.pi * frequency * (time + 0.5 * drift * time ** 2 / stop)
    return {"time": time, "v(ph0)": 0.55 + 0.5 * numpy.tanh(3 * numpy.sin(phase)),
            "v(tail)": tail + 0.01 * numpy.sin(phase)}


class TestRingFrequency:
    @pytest.mark.parametrize("frequency", [800e6, 612e6, 1.1e9])
    def test_known_frequency_and_tail(self, frequency):
        found, tail = ring.ring_frequency(ring_table(frequency))
        assert found == pytest.approx(frequency, rel=1e-5)
        assert tail == pytest.approx(1.1, abs=1e-3)

    def test_unsteady_ring_is_refused(self):
        assert ring.ring_frequency(ring_table(800e6, drift=0.1)) is None

    def test_stopped_ring_is_refused(self):
        table = ring_table(800e6)
        table["v(ph0)"] = 0.01 * table["v(ph0)"]
        assert ring.ring_frequency(table) is None

    def test_missing_tail_raises(self):
        table = ring_table(800e6)
        del table["v(tail)"]
        with pytest.raises(KeyError):
            ring.ring_frequency(table)

    def test_garbled_node_raises(self):
        table = ring_table(800e6)
        table["v(ph0)"][9000] = numpy.nan
        with pytest.raises((ValueError, spice.SimulationError)):
            ring.ring_frequency(table)


# TUNING FREQUENCY (tuning bench)

def smooth_lanes(frequency, stop=13e-9, duty=0.5, jump=None):
    """Eight lane phases k/8 apart, with smooth edges and the given duty cycle; lane jump steps 0.2 cycle at 9 ns."""
    time = numpy.arange(0, stop, 2e-12)
    table = {"time": time}
    shift = numpy.sin(numpy.pi * (duty - 0.5))
    for k in range(8):
        phase = frequency * time - k / 8 + 0.1
        if jump is not None and k == jump:
            phase = phase + 0.2 * (time > 9e-9)
        table["v(lane%d_0)" % k] = VDD / 2 * (1 + numpy.tanh(6 * (numpy.sin(2 * numpy.pi * phase) + shift)))
    return table


class TestTuningFrequency:
    @pytest.mark.parametrize("frequency", [812.3e6, 563.1e6, 1081.7e6])
    def test_known_frequency(self, frequency):
        assert tuning.frequency(smooth_lanes(frequency), VDD) == pytest.approx(frequency, rel=2e-5)

    def test_unequal_duty(self):
        assert tuning.frequency(smooth_lanes(800e6, duty=0.3), VDD) == pytest.approx(800e6, rel=2e-5)

    def test_phase_jump_raises(self):
        with pytest.raises(spice.SimulationError):
            tuning.frequency(smooth_lanes(800e6, jump=5), VDD)

    def test_too_few_edges_raises(self):
        with pytest.raises(spice.SimulationError):
            tuning.frequency(smooth_lanes(800e6, stop=5.5e-9), VDD)

    def test_garbled_lane_raises(self):
        table = smooth_lanes(800e6)
        table["v(lane3_0)"][3000] = numpy.nan
        with pytest.raises(ValueError):
            tuning.frequency(table, VDD)
        del table["v(lane3_0)"]
        with pytest.raises(KeyError):
            tuning.frequency(table, VDD)


class TestEdgesShort:
    def test_slow_band_in_a_short_window(self):
        # 320 MHz holds two rising edges a lane in the 9 ns after SETTLE, 800 MHz seven
        assert tuning.edges_short(smooth_lanes(320e6), VDD)
        assert not tuning.edges_short(smooth_lanes(800e6), VDD)

    def test_longer_window_is_enough(self):
        assert not tuning.edges_short(smooth_lanes(320e6, stop=30e-9), VDD)

    def test_missing_lane_raises(self):
        table = smooth_lanes(800e6)
        del table["v(lane6_0)"]
        with pytest.raises(KeyError):
            tuning.edges_short(table, VDD)


class TestBandFigures:
    def test_lowest_point_of_the_lowest_band(self):
        table = {(0, 0): 580e6, (0, 4095): 560e6, (1, 0): 620e6, (1, 4095): 700e6, (1, 2000): 660e6}
        figures = tuning.band_figures(table)
        assert figures["f_low_mhz"] == pytest.approx(560.0)
        assert figures["f_high_mhz"] == pytest.approx(700.0)
        assert figures["overlap_min_pct"] == pytest.approx((580 - 620) / 620 * 100)

    def test_rows_from_ordered_bands(self):
        table = {(band, code): (600 + 50 * band + 0.02 * code) * 1e6 for band in range(3) for code in (0, 4095)}
        figures = tuning.band_figures(table)
        assert figures["f_low_mhz"] == pytest.approx(600.0)
        assert figures["f_high_mhz"] == pytest.approx(700 + 81.9)
        assert figures["overlap_min_pct"] == pytest.approx((731.9 - 700) / 700 * 100)
        assert figures["band_step_max_pct"] == pytest.approx(50 / 600 * 100)

    @pytest.mark.parametrize("table", [{}, {(0, 0): 6e8}, {(0, 0): 6e8, (0, 4095): numpy.nan, (1, 0): 7e8},
                                       {(0, 0): 6e8, (0, 4095): 7e8, (2, 0): 7e8, (2, 4095): 8e8}])
    def test_garbled_table_raises(self, table):
        with pytest.raises(ValueError):
            tuning.band_figures(table)


class TestHeadroom:
    @staticmethod
    def probe_table(tail=1.3, current=2.5e-3, vds=0.35, vdsat=0.15, worst=None):
        """A probe run with the tail rippling about its mean and every source at vds and vdsat; the source
        worst, if given, 0.1 V nearer its vdsat."""
        time = numpy.arange(0, 13e-9, 5e-12)
        ripple = 0.05 * numpy.sin(2 * numpy.pi * 1e9 * time)
        table = {"time": time, "v(tail)": tail + ripple, "i(vtail_meter)": current * (1 + ripple)}
        for sources in tuning.HEADROOM_SOURCES.values():
            for instance in sources:
                table[tuning.source_probe(instance, "vds")] = vds - ripple - (0.1 if instance == worst else 0)
                table[tuning.source_probe(instance, "vdsat")] = numpy.full_like(time, vdsat)
        # the first nanoseconds are start-up, left out
        table["v(tail)"][time < 2e-9] = 0
        return table

    def test_known_headroom(self):
        figures = tuning.headroom(self.probe_table(worst="xband.xcell15_source"))
        assert figures["tail_top_volts"] == pytest.approx(1.3, abs=2e-3)
        assert figures["tail_top_ma"] == pytest.approx(2.5, abs=5e-3)
        assert figures["band_headroom_top_mv"] == pytest.approx(100, abs=2)
        assert figures["dac_headroom_top_mv"] == pytest.approx(200, abs=2)

    def test_triode_reads_negative(self):
        figures = tuning.headroom(self.probe_table(vds=0.1, vdsat=0.15))
        assert figures["band_headroom_top_mv"] == pytest.approx(-50, abs=2)

    def test_missing_or_garbled_probe_raises(self):
        table = self.probe_table()
        del table[tuning.source_probe("xdac.xtherm63_source", "vdsat")]
        with pytest.raises(spice.SimulationError):
            tuning.headroom(table)
        table = self.probe_table()
        table["v(tail)"][-10] = numpy.nan
        with pytest.raises(spice.SimulationError):
            tuning.headroom(table)
        table = self.probe_table()
        short = {name: values[table["time"] < 3e-9] for name, values in table.items()}
        with pytest.raises(spice.SimulationError):
            tuning.headroom(short)

    def test_probes_follow_the_top_point(self):
        corner = SimpleNamespace(vdd=VDD, header="header.spice", netlist=Path(__file__))
        points = [(0, 0, 27.0, 13e-9, 3e-11), (15, 4095, 27.0, 13e-9, 3e-11)]
        text = tuning.deck(corner, points)
        assert "wrdata probe1.txt v(tail) i(vtail_meter)" in text
        assert "probe0.txt" not in text
        assert "save all @m.xband.xbase_source.msky130_fd_pr__pfet_01v8[vds]" in text
        assert "save all" not in tuning.deck(corner, points[:1])


def test_charge_slope_reads_the_pump_current():
    import pfd
    offsets = numpy.array([-120, -60, 0, 60, 120]) * 1e-12
    charges = 539e-6 * (offsets - 23e-12)
    assert pfd.charge_slope(offsets, charges) == pytest.approx(539e-6, rel=1e-9)
    assert pfd.charge_slope(offsets[::-1], charges[::-1]) == pytest.approx(539e-6, rel=1e-9)
    with pytest.raises(spice.SimulationError):
        pfd.charge_slope(offsets, -charges)
    with pytest.raises(spice.SimulationError):
        pfd.charge_slope(offsets, charges * 1e15)
    with pytest.raises(spice.SimulationError):
        pfd.charge_slope(offsets, charges[:3])
    with pytest.raises(spice.SimulationError):
        pfd.charge_slope(offsets, numpy.where(offsets > 0, numpy.nan, charges))


class TestTuningPointFiles:
    def test_points_are_dealt_in_turn(self, tmp_path):
        import tuning

        class Here:
            folder = tmp_path
        assert tuning.point_file(Here, "bands", 0) == tmp_path / "bands_0" / "point0.txt"
        assert tuning.point_file(Here, "bands", 5) == tmp_path / "bands_1" / "point1.txt"
        assert tuning.point_file(Here, "bands", 31, stem="probe") == tmp_path / "bands_3" / "probe7.txt"
        groups = [list(range(first, 32, tuning.GROUPS)) for first in range(tuning.GROUPS)]
        for number, indices in enumerate(groups):
            for position, index in enumerate(indices):
                assert tuning.point_file(Here, "bands", index) == tmp_path / ("bands_%d" % number) / ("point%d.txt" % position)


def test_kit_cells_get_junction_areas(tmp_path):
    line = spice.with_junctions("X3 VGND D a_448_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u")
    assert line.endswith(" as=0.1218 ad=0.1218 ps=1.42 pd=1.42")
    include = spice.standard_cells(tmp_path, ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1"])
    devices = [text for text in (tmp_path / "standard_cells.spice").read_text().splitlines() if text.startswith("X")]
    assert include.endswith("standard_cells.spice")
    assert len(devices) == 30 and all(" as=" in text and " pd=" in text for text in devices)
    wide = [text for text in devices if "w=1e+06u" in text]
    assert wide and all(" as=0.29 " in text for text in wide)


def test_kit_cell_of_another_form_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.standard_cells(tmp_path, ["sky130_fd_sc_hd__conb_1"])
    with pytest.raises(spice.SimulationError):
        spice.standard_cells(tmp_path, ["nokit_cell"])
