import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spacing  # noqa: E402

PERIOD = 1.25e-9


def trains(offsets, cycles=6, start=4.3e-9, period=PERIOD):
    """Rising edges of eight phases, phase k at k/8 of a period plus its own static offset."""
    return [start + k * period / 8 + offsets[k] + numpy.arange(cycles) * period for k in range(8)]


class TestSpacing:
    def test_even_phases(self):
        deviations, period = spacing.spacing_deviations(trains(numpy.zeros(8)))
        assert period == pytest.approx(PERIOD, rel=1e-12)
        numpy.testing.assert_allclose(deviations, 0, atol=1e-18)
        assert spacing.error_pct(trains(numpy.zeros(8))) == pytest.approx(0, abs=1e-9)

    def test_one_late_phase(self):
        # phase 3 late by 5 ps: spacing 2 grows by 5 ps and spacing 3 shrinks by 5 ps, 0.4% of the period
        offsets = numpy.zeros(8)
        offsets[3] = 5e-12
        deviations, _ = spacing.spacing_deviations(trains(offsets))
        expected = numpy.zeros(8)
        expected[2], expected[3] = 5e-12, -5e-12
        numpy.testing.assert_allclose(deviations, expected, atol=1e-16)
        assert spacing.error_pct(trains(offsets)) == pytest.approx(0.4, rel=1e-6)

    def test_wrap_spacing_from_phase_7(self):
        offsets = numpy.zeros(8)
        offsets[7] = -2.5e-12
        deviations, _ = spacing.spacing_deviations(trains(offsets))
        assert deviations[7] == pytest.approx(2.5e-12, abs=1e-16)
        assert deviations[6] == pytest.approx(-2.5e-12, abs=1e-16)

    @pytest.mark.parametrize("order", [(1, 6), (6, 1)])
    def test_worst_in_either_order(self, order):
        offsets = numpy.zeros(8)
        offsets[order[0]] = 2e-12
        offsets[order[1]] = -7e-12
        assert spacing.error_pct(trains(offsets)) == pytest.approx(100 * 7e-12 / PERIOD, rel=1e-6)

    def test_swapped_phases_fail(self):
        edges = trains(numpy.zeros(8))
        edges[2], edges[5] = edges[5], edges[2]
        with pytest.raises(ValueError):
            spacing.error_pct(edges)

    def test_missing_phase_fails(self):
        with pytest.raises(ValueError):
            spacing.error_pct(trains(numpy.zeros(8))[:7])

    def test_short_train_fails(self):
        edges = trains(numpy.zeros(8))
        edges[4] = edges[4][:2]
        with pytest.raises(ValueError):
            spacing.error_pct(edges)

    def test_garbled_edges_fail(self):
        edges = trains(numpy.zeros(8))
        edges[0] = edges[0].copy()
        edges[0][2] = numpy.nan
        with pytest.raises(ValueError):
            spacing.error_pct(edges)

    def test_unsteady_period_fails(self):
        edges = trains(numpy.zeros(8))
        edges[5] = edges[5].copy()
        edges[5][3:] += 0.1 * PERIOD
        with pytest.raises(ValueError):
            spacing.error_pct(edges)


class TestLanes:
    def test_worst_lane_from_waveforms(self):
        time = numpy.linspace(0, 12e-9, 24001)
        table = {"time": time}
        late = {(2, 5): 6e-12, (1, 0): -3e-12}
        for lane in range(spacing.LANES):
            for k in range(8):
                delay = k * PERIOD / 8 + late.get((lane, k), 0.0)
                phase = 2 * numpy.pi * (time - delay) / PERIOD
                table["v(lane%d_%d)" % (lane, k)] = 0.9 - 0.9 * numpy.cos(phase - numpy.pi / 2)
        errors = spacing.lane_errors(table, 1.8)
        assert errors[2] == pytest.approx(100 * 6e-12 / PERIOD, rel=0.01)
        assert errors[1] == pytest.approx(100 * 3e-12 / PERIOD, rel=0.01)
        assert errors[0] == pytest.approx(0, abs=0.002)

    def test_missing_lane_fails(self):
        time = numpy.linspace(0, 12e-9, 1001)
        with pytest.raises(KeyError):
            spacing.lane_errors({"time": time}, 1.8)


class TestInnerNodes:
    def ring_table(self, delays, cycles=9):
        """Ring nodes swinging 0 to 1.2 V, node k at k/8 of a period plus its own delay."""
        time = numpy.linspace(0, cycles * PERIOD, cycles * 4000 + 1)
        table = {"time": time}
        for k in range(8):
            phase = 2 * numpy.pi * (time - k * PERIOD / 8 - delays[k]) / PERIOD
            table["v(ring%d)" % k] = 0.6 - 0.6 * numpy.cos(phase)
        return table

    def test_even_ring(self):
        assert spacing.ring_error(self.ring_table(numpy.zeros(8)), settle=2 * PERIOD) == pytest.approx(0, abs=0.002)

    @pytest.mark.parametrize("node", [3, 7])
    def test_late_node_moves_two_crossings_by_half(self, node):
        # a node 4 ps late moves the crossings of phase k and k + 4 by 2 ps each
        delays = numpy.zeros(8)
        delays[node] = 4e-12
        error = spacing.ring_error(self.ring_table(delays), settle=2 * PERIOD)
        assert error == pytest.approx(100 * 2e-12 / PERIOD, rel=0.02)

    def test_crossing_not_single_node(self):
        delays = numpy.zeros(8)
        delays[2] = 6e-12
        delays[6] = -6e-12
        assert spacing.ring_error(self.ring_table(delays), settle=2 * PERIOD) == pytest.approx(0, abs=0.002)

    def test_phase_nodes_at_half_supply(self):
        time = numpy.linspace(0, 9 * PERIOD, 36001)
        table = {"time": time}
        for k in range(8):
            late = 5e-12 if k == 5 else 0.0
            table["v(phase%d)" % k] = 0.9 - 0.9 * numpy.cos(2 * numpy.pi * (time - k * PERIOD / 8 - late) / PERIOD)
        assert spacing.phase_error(table, 1.8, settle=2 * PERIOD) == pytest.approx(100 * 5e-12 / PERIOD, rel=0.02)

    def test_missing_ring_node_fails(self):
        table = self.ring_table(numpy.zeros(8))
        del table["v(ring6)"]
        with pytest.raises(KeyError):
            spacing.ring_error(table, settle=2 * PERIOD)
