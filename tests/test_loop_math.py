import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import behavioural  # noqa: E402
import closed_loop  # noqa: E402
import loop  # noqa: E402
import spice  # noqa: E402


# WRAPPED MEAN

def test_wrapped_mean_across_the_wrap():
    assert loop.wrapped_mean(numpy.array([39.0, 1.0, 0.0, 38.0]), 40) == pytest.approx(39.5)


def test_wrapped_mean_away_from_the_wrap_is_the_plain_mean():
    assert loop.wrapped_mean(numpy.array([10.0, 12.0, 14.0]), 40) == pytest.approx(12.0)


def test_wrapped_mean_does_not_depend_on_which_reading_comes_first():
    readings = numpy.array([1.0, 39.0, 2.0, 38.0, 0.0])
    assert loop.wrapped_mean(readings, 40) == pytest.approx(loop.wrapped_mean(readings[::-1], 40))
    assert loop.wrapped_mean(readings, 40) == pytest.approx(0.0) or loop.wrapped_mean(readings, 40) == pytest.approx(40.0)


def test_wrapped_mean_rejects_no_readings():
    with pytest.raises(IndexError):
        loop.wrapped_mean(numpy.array([]), 40)


# LOCK PHASE

def test_lock_theta_puts_feedback_at_the_zero_charge_point():
    ratio = 16
    arrival, delay, zero = 21.125e-9, 0.5e-9, 10e-12
    theta = behavioural.lock_theta(ratio, arrival, delay, zero)
    # fb rises where reference*t + theta/ratio = m + reference*delay
    edge = (1 + closed_loop.REFERENCE * delay - theta / ratio) / closed_loop.REFERENCE
    period = closed_loop.REFERENCE_PERIOD
    assert (edge - arrival - zero + period / 2) % period - period / 2 == pytest.approx(0, abs=1e-15)


def test_lock_theta_moves_the_right_way_with_a_later_reference():
    early = behavioural.lock_theta(16, 21e-9, 0.5e-9, 0)
    late = behavioural.lock_theta(16, 21e-9 + 125e-12, 0.5e-9, 0)
    assert late - early == pytest.approx(-0.1, abs=1e-9)


def test_lock_theta_stays_within_one_feedback_period():
    for arrival in numpy.linspace(0, 40e-9, 17):
        assert -8 <= behavioural.lock_theta(16, arrival, 0.3e-9, 20e-12) < 8


# POLYNOMIAL TEXT

def test_polynomial_text_evaluates_like_numpy():
    coefficients = [2.5e9, -1.0e9, 3.0e8, 1.0e8]
    text = behavioural.polynomial(coefficients, "x")
    for x in (0.0, 0.9, 1.3):
        assert eval(text, {"x": x}) == pytest.approx(numpy.polyval(coefficients, x), rel=1e-9)


# CODE DECODE

def test_code_of_reads_thermometer_and_binary():
    table = {}
    code = 1234
    for cell in range(1, 64):
        table["v(therm%d)" % cell] = numpy.array([1.8 if cell <= code >> 6 else 0.0, 0.0])
    for bit in range(6):
        table["v(bin%d)" % bit] = numpy.array([1.8 if (code >> bit) & 1 else 0.0, 1.8])
    assert list(loop.code_of(table, 1.8)) == [code, 63]


def test_code_of_fails_on_a_missing_line():
    table = {"v(therm%d)" % cell: numpy.zeros(2) for cell in range(1, 64)}
    with pytest.raises(KeyError):
        loop.code_of(table, 1.8)


# PRESETS

TABLE_FF = [0, 7, 14, 20, 27, 34, 41, 48]


def test_presets_write_state_and_control_first_and_the_code_last():
    writes = closed_loop.presets(5, 2000, TABLE_FF, 54, 20, 3, 6)
    addresses = [address for address, _ in writes]
    assert addresses[:2] == [0x02, 0x00]
    assert addresses[-2:] == [0x09, 0x04]
    assert dict(writes)[0x04] == 2000
    assert dict(writes)[0x00] == 1 | 3 << 1 | 6 << 4 | 4 << 8
    assert [dict(writes)[closed_loop.TABLE_FINE + entry] for entry in range(8)] == [16 * entry for entry in TABLE_FF]
    assert dict(writes)[closed_loop.PERIOD_FINE] == 54 * 16
    assert dict(writes)[closed_loop.TARGET_FINE] == 20 * 16


def test_presets_keep_fractions_in_sixteenths():
    period = 1250 / 29.35
    table = [entry * period / 8 for entry in range(8)]
    writes = dict(closed_loop.presets(5, 2000, table, period, 10.3, 3, 6))
    assert writes[closed_loop.PERIOD_FINE] == 681
    assert writes[closed_loop.TARGET_FINE] == 165
    assert [writes[closed_loop.TABLE_FINE + entry] for entry in range(8)] == [0, 85, 170, 256, 341, 426, 511, 596]


@pytest.mark.parametrize("period, target, table", [
    (54, 54, TABLE_FF),
    (40, 1000, [5 * entry for entry in range(8)]),
    (54, 20, [0, 7, 14, 14, 27, 34, 41, 48]),
    (54, 20, [0, 7, 14, 20, 27, 34, 41, 54]),
    (24, 20, [0, 2, 4, 6, 8, 10, 12, 14]),
    (97, 20, TABLE_FF),
    (24.9, 20, [0, 2, 4, 6, 8, 10, 12, 14]),
    (54, 53.99, TABLE_FF),
])
def test_presets_refuse_a_set_that_the_registers_would_refuse(period, target, table):
    with pytest.raises(ValueError):
        closed_loop.presets(5, 2000, table, period, target, 3, 6)


def test_start_levels_follow_the_code_band_and_state():
    levels = closed_loop.start_levels(closed_loop.presets(5, 2000, TABLE_FF, 54, 20, 3, 6))
    assert sum(levels["therm%d" % cell] for cell in range(1, 64)) == 2000 >> 6
    assert sum(levels["bin%d" % bit] << bit for bit in range(6)) == 2000 & 63
    assert sum(levels["band%d" % bit] << bit for bit in range(4)) == 5
    assert sum(levels["icp%d" % bit] << bit for bit in range(3)) == 3
    assert sum(levels["n%d" % bit] << bit for bit in range(4)) == closed_loop.RATIO - 1
    assert levels["run"] == 1 and levels["cp_en"] == 1
    idle = closed_loop.start_levels(closed_loop.presets(5, 2000, TABLE_FF, 54, 20, 3, 6, state=closed_loop.STATE_IDLE))
    assert idle["run"] == 1 and idle["cp_en"] == 0


def test_start_conditions_give_every_line_its_level():
    writes = closed_loop.presets(5, 2000, TABLE_FF, 54, 20, 3, 6)
    text = " ".join(closed_loop.start_conditions(writes, 1.71))
    assert "v(therm31)=1.71" in text and "v(therm32)=0 " in text + " "
    assert "v(cp_en)=1.71" in text and "v(band1)=0" in text
    assert text.count("v(") == len(closed_loop.start_levels(writes)) + 2
    assert "v(xtop.xpfd.reset_b)=0" in text and "v(xtop.xfar.far_held)=0" in text


# SETTLING HALVES

def test_settling_halves_take_each_half_of_the_window():
    errors = [100.0] * 5 + [-30.0, 10.0, 5.0, 2.0, -8.0, 1.0, -1.0]
    assert loop.settling_halves(errors, 6) == (10.0, 8.0)


def test_settling_halves_show_a_rising_error_in_either_order():
    rising = [1.0, -2.0, 3.0, -4.0, 5.0, -6.0]
    assert loop.settling_halves(rising, 6) == (3.0, 6.0)
    assert loop.settling_halves(rising[::-1], 6) == (6.0, 3.0)


@pytest.mark.parametrize("errors, last", [([1.0] * 5, 6), ([1.0] * 8, 5), ([1.0, float("nan")] * 4, 6), ([[1.0] * 6], 6)])
def test_settling_halves_fail_on_short_odd_or_garbled_input(errors, last):
    with pytest.raises(ValueError):
        loop.settling_halves(errors, last)


# TARGET FROM A PHASE WALK

STEP = 29.35e-12
PERIOD = 1250e-12 / STEP


def staircase(zero_reading, errors):
    """Readings of an ideal TDC: one fewer a step of later FB, floored, wrapped into the period."""
    return numpy.floor(zero_reading - numpy.asarray(errors) / STEP) % PERIOD


def test_target_at_finds_a_fractional_reading_at_the_zero_charge_point():
    errors = numpy.linspace(-50e-12, 40e-12, 9)
    target = loop.target_at(errors, staircase(10.4, errors), 0.0, PERIOD, STEP)
    assert target == pytest.approx(10.4 - 0.5, abs=0.2)


def test_target_at_moves_the_right_way_with_the_zero_charge_point():
    errors = numpy.linspace(-50e-12, 40e-12, 9)
    values = staircase(10.4, errors)
    later = loop.target_at(errors, values, 2 * STEP, PERIOD, STEP)
    assert later == pytest.approx(loop.target_at(errors, values, 0.0, PERIOD, STEP) - 2, abs=0.2)


def test_target_at_reads_across_the_wrap():
    errors = numpy.linspace(-50e-12, 40e-12, 9)
    target = loop.target_at(errors, staircase(0.6, errors), 0.0, PERIOD, STEP)
    assert min(target, PERIOD - target) < 0.5


def test_target_at_refuses_readings_that_rise_with_the_error():
    errors = numpy.linspace(-50e-12, 40e-12, 9)
    with pytest.raises(ValueError):
        loop.target_at(errors, staircase(10.4, -errors), 0.0, PERIOD, STEP)


def test_target_at_refuses_a_slope_twice_too_large():
    errors = numpy.linspace(-50e-12, 40e-12, 9)
    with pytest.raises(ValueError):
        loop.target_at(errors, numpy.floor(10.4 - 2 * errors / STEP) % PERIOD, 0.0, PERIOD, STEP)


@pytest.mark.parametrize("errors, values", [
    (numpy.linspace(-50e-12, 40e-12, 3), numpy.array([11.0, 10.0, 9.0])),
    (numpy.linspace(-50e-12, 40e-12, 6), numpy.array([11.0, 10.0, 9.0, numpy.nan, 8.0, 7.0])),
    (numpy.linspace(-50e-12, 40e-12, 6), numpy.array([11.0, 10.0, 9.0, 8.0, 7.0])),
])
def test_target_at_refuses_missing_or_garbled_readings(errors, values):
    with pytest.raises(ValueError):
        loop.target_at(errors, values, 0.0, PERIOD, STEP)


# MODEL AGREEMENT

def ring_setup():
    volts = numpy.linspace(1.05, 1.2, 7)
    current = 1.5e-3 + 8e-3 * (volts - 1.13)
    frequency = 8e8 + 380e9 * (current - 1.5e-3)
    fit = behavioural.RingFit(volts, current, frequency, 420e-15, 60e-12)
    return {"fit": fit, "ring_gain": 380e9, "icp": 5, "dac_gain": 95e3, "step": 29.35e-12, "shift": 4,
            "pump_slope": 6 * loop.PUMP_UNIT}


def test_step_mismatch_of_the_model_against_itself_is_nil_and_against_a_slower_loop_is_large():
    setup = ring_setup()
    parameters = loop.phase_model.setup_parameters(setup, ratio=16, pump_unit=loop.PUMP_UNIT)
    edges = loop.FIRST_EDGE + 20e-9 * numpy.arange(53)
    own = loop.phase_model.phase_loop.step_response(parameters, edges - edges[0], 0.3, loop.RELEASE - loop.FIRST_EDGE)
    unit = parameters.unit_interval_s
    assert loop.step_mismatch_pct(setup, edges, own * unit) < 1
    slower = dict(setup, icp=2, pump_slope=3 * loop.PUMP_UNIT)
    weaker = loop.phase_model.setup_parameters(slower, ratio=16, pump_unit=loop.PUMP_UNIT)
    other = loop.phase_model.phase_loop.step_response(weaker, edges - edges[0], 0.3, loop.RELEASE - loop.FIRST_EDGE)
    assert loop.step_mismatch_pct(setup, edges, other * unit) > 20
    assert loop.step_mismatch_pct(slower, edges, own * unit) > 20


def test_step_mismatch_takes_the_measured_pump_current_not_the_code():
    setup = ring_setup()
    edges = loop.FIRST_EDGE + 20e-9 * numpy.arange(53)
    parameters = loop.phase_model.setup_parameters(setup, ratio=16, pump_unit=loop.PUMP_UNIT)
    own = loop.phase_model.phase_loop.step_response(parameters, edges - edges[0], 0.3, loop.RELEASE - loop.FIRST_EDGE)
    unit = parameters.unit_interval_s
    # the same code with half the measured current is another loop
    assert loop.step_mismatch_pct(dict(setup, pump_slope=3 * loop.PUMP_UNIT), edges, own * unit) > 20


def test_step_mismatch_refuses_errors_without_their_edges():
    with pytest.raises(ValueError):
        loop.step_mismatch_pct(ring_setup(), numpy.arange(10) * 20e-9, numpy.zeros(9))


# BAND PROBES

def test_bracketing_bands_place_the_target_between_probes():
    assert loop.bracketing_bands([0, 8, 14], [560e6, 760e6, 910e6], 800e6) == [8, 10]
    assert loop.bracketing_bands([0, 8, 14], [560e6, 760e6, 910e6], 700e6) == [4, 6]
    assert loop.bracketing_bands([0, 8, 14], [600e6, 700e6, 790e6], 800e6) == [12, 14]
    assert loop.bracketing_bands([0, 8, 14], [810e6, 900e6, 1000e6], 800e6) == [0, 2]


def test_bracketing_bands_refuse_garbled_probes():
    with pytest.raises(spice.SimulationError):
        loop.bracketing_bands([0, 8, 14], [760e6, 560e6, 910e6], 800e6)
    with pytest.raises(spice.SimulationError):
        loop.bracketing_bands([0, 8, 14], [560e6, float("nan"), 910e6], 800e6)
    with pytest.raises(spice.SimulationError):
        loop.bracketing_bands([0, 8], [560e6, 760e6, 910e6], 800e6)
