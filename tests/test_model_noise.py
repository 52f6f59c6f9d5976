import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import noise  # noqa: E402

PERIOD = 1.25e-9


def kicked_edges(shifts, phases, count=120, spacing=5, start=0.3e-9):
    """Edges of a steady oscillation whose kick j, at phase phases[j] of cycle 3 + spacing j, moves every
    later edge by shifts[j]."""
    edges = start + PERIOD * numpy.arange(count)
    kicks = []
    moved = 0.0
    for j, (shift, phase) in enumerate(zip(shifts, phases)):
        cycle = 3 + spacing * j
        kicks.append(start + moved + (cycle + phase) * PERIOD)
        edges[cycle + 1:] += shift
        moved += shift
    return edges, numpy.array(kicks)


# IMPULSE SENSITIVITY FROM KICKS

def test_kick_shifts_known_answer():
    shifts = [1e-12, -2e-12, 0.5e-12, 3e-12]
    phases = [0.1, 0.35, 0.6, 0.85]
    edges, kicks = kicked_edges(shifts, phases)
    found, found_phases, period, residual = noise.kick_shifts(edges, kicks, PERIOD)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert found_phases == pytest.approx(phases, abs=1e-6)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert residual < 1e-16


def test_kick_shifts_ignore_the_edge_right_after_a_kick():
    edges, kicks = kicked_edges([2e-12], [0.7])
    disturbed = edges.copy()
    disturbed[4] += 5e-12
    found, *_ = noise.kick_shifts(disturbed, kicks, PERIOD)
    assert found[0] == pytest.approx(2e-12, abs=1e-16)


def test_kick_shifts_refuse_a_kick_outside_the_edges():
    edges, kicks = kicked_edges([1e-12], [0.5])
    with pytest.raises(ValueError):
        noise.kick_shifts(edges, numpy.append(kicks, edges[-1] + PERIOD), PERIOD)


def test_kick_shifts_refuse_an_unsteady_oscillation():
    edges, kicks = kicked_edges([1e-12], [0.5])
    edges[50:] += 0.5 * PERIOD
    with pytest.raises(ValueError):
        noise.kick_shifts(edges, kicks, PERIOD)


def test_kick_shifts_refuse_garbled_edges():
    edges, kicks = kicked_edges([1e-12], [0.5])
    edges[10] = numpy.nan
    with pytest.raises(ValueError):
        noise.kick_shifts(edges, kicks, PERIOD)
    with pytest.raises(ValueError):
        noise.kick_shifts(edges[:5], kicks, PERIOD)


# CYCLOSTATIONARY SUMS

def test_white_noise_weights_the_squared_sensitivity():
    phase = numpy.arange(8) / 8
    sensitivity = numpy.where(phase < 0.5, 2.0, 0.0)
    white, flicker = noise.cyclostationary(sensitivity, numpy.full(8, 3.0), numpy.zeros(8))
    assert white == pytest.approx(0.5 * 4 * 3)
    assert flicker == 0


def test_flicker_sees_only_the_mean_sensitivity():
    sensitivity = numpy.array([1.0, -1.0, 1.0, -1.0])
    _, balanced = noise.cyclostationary(sensitivity, numpy.zeros(4), numpy.full(4, 4.0))
    _, one_sided = noise.cyclostationary(numpy.abs(sensitivity), numpy.zeros(4), numpy.full(4, 4.0))
    assert balanced == pytest.approx(0, abs=1e-30)
    assert one_sided == pytest.approx(4.0)


def test_noise_only_where_the_sensitivity_is_counts():
    sensitivity = numpy.array([1.0, 0.0, 0.0, 0.0])
    early, _ = noise.cyclostationary(sensitivity, numpy.array([8.0, 0, 0, 0]), numpy.zeros(4))
    late, _ = noise.cyclostationary(sensitivity, numpy.array([0, 0, 8.0, 0]), numpy.zeros(4))
    assert early == pytest.approx(2.0)
    assert late == 0


def test_cyclostationary_refuses_negative_or_short_input():
    with pytest.raises(ValueError):
        noise.cyclostationary([1, 1, 1, 1], [1, -1, 1, 1], [0, 0, 0, 0])
    with pytest.raises(ValueError):
        noise.cyclostationary([1, 1], [1, 1], [0, 0])


def test_periodic_interpolation_wraps():
    assert noise.periodic_interpolate([0.0, 0.5], [0.0, 1.0], 0.75) == pytest.approx(0.5)
    assert noise.periodic_interpolate([0.0, 0.5], [0.0, 1.0], -0.25) == pytest.approx(0.5)


def test_white_and_flicker_fit_known_answer():
    frequencies = numpy.geomspace(1e3, 1e9, 25)
    white, flicker = noise.fit_white_flicker(frequencies, 2e-22 + 3e-16 / frequencies)
    assert white == pytest.approx(2e-22, rel=1e-6)
    assert flicker == pytest.approx(3e-16, rel=1e-6)


def test_white_and_flicker_fit_refuses_nan():
    with pytest.raises(ValueError):
        noise.fit_white_flicker([1e3, 1e6], [1e-20, numpy.nan])


# DENSITIES AND INTEGRALS

def test_free_running_density_falls_as_one_over_f_squared():
    density = noise.free_running(numpy.array([1e6, 2e6]), 1e-12, 0.0)
    assert density[0] == pytest.approx(1e-12 / (2 * math.pi * 1e6) ** 2)
    assert density[0] / density[1] == pytest.approx(4)


def test_integrated_jitter_of_a_flat_density():
    frequencies = numpy.geomspace(10e3, 25e6, 300)
    density = numpy.full(frequencies.size, 4e-32)
    assert noise.integrated_jitter(frequencies, density, 10e3, 25e6) == pytest.approx(
        math.sqrt(4e-32 * (25e6 - 10e3)), rel=1e-3)


def test_integrated_jitter_refuses_a_short_grid():
    frequencies = numpy.geomspace(10e3, 1e6, 30)
    with pytest.raises(ValueError):
        noise.integrated_jitter(frequencies, numpy.ones(30), 10e3, 25e6)
    with pytest.raises(ValueError):
        noise.integrated_jitter(frequencies, -numpy.ones(30), 10e3, 1e6)


def test_quantisation_density_of_one_step():
    assert noise.quantisation_density(30e-12, 50e6) == pytest.approx(2 * (30e-12) ** 2 / 12 / 50e6)


def test_first_order_shaping_is_four_at_half_the_rate_and_small_at_low_frequency():
    values = noise.sigma_delta_density(numpy.array([25e6, 10e3]), 1.0, 50e6)
    flat = noise.quantisation_density(1.0, 50e6)
    assert values[0] == pytest.approx(4 * flat)
    assert values[1] == pytest.approx(flat * (2 * math.pi * 10e3 / 50e6) ** 2, rel=1e-3)


def test_phase_noise_of_a_known_density():
    # 1 fs^2/Hz at 800 MHz: (2 pi 8e8)^2 1e-30 / 2
    assert noise.phase_noise_dbc([1e6], [1e-30], 800e6)[0] == pytest.approx(
        10 * math.log10((2 * math.pi * 8e8) ** 2 * 1e-30 / 2))


def test_worst_in_both_orders():
    assert noise.worst([("n12", 9.0), ("n16", 11.0)]) == ("n16", 11.0)
    assert noise.worst([("n16", 11.0), ("n12", 9.0)]) == ("n16", 11.0)
    assert noise.worst([("n12", 13.0), ("n16", 11.0)]) == ("n12", 13.0)


def test_worst_refuses_nan_and_nothing():
    with pytest.raises(ValueError):
        noise.worst([("n12", float("nan")), ("n16", 1.0)])
    with pytest.raises(ValueError):
        noise.worst([])
