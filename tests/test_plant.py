import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import plant  # noqa: E402

CODES = {"band": 8, "icp": 4, "cp_en": 0, "sel": 0, "n": 16, "run": 1}


def quiet():
    """The typical plant without its ring noise, for exact answers."""
    return dict(plant.typical(), ring_jitter_s=0.0)


def code_for(parameters, frequency, band=8):
    return int(round((frequency - parameters["band_hz"][band]) / parameters["dac_hz_per_code"]))


def started(parameters, error_s, **changes):
    model = plant.Plant(parameters)
    outputs = dict(CODES, dac=code_for(parameters, 800e6))
    outputs.update(changes)
    model.start(outputs, error_s)
    return model, outputs


def test_typical_has_every_key():
    parameters = plant.typical()
    assert set(plant.KEYS) <= set(parameters)
    assert len(parameters["band_hz"]) == 16 and len(parameters["spacing_s"]) == 8
    for kind in ("ss", "ff"):
        assert set(plant.KEYS) <= set(plant.spread(kind))


def test_missing_key_refused():
    parameters = plant.typical()
    del parameters["fine_step_s"]
    with pytest.raises(KeyError):
        plant.Plant(parameters)
    with pytest.raises(ValueError):
        plant.Plant(dict(plant.typical(), band_hz=[600e6] * 15))


def test_garbled_codes_refused():
    model, outputs = started(plant.typical(), 0.0)
    with pytest.raises(ValueError):
        model.step(dict(outputs, dac=4096))
    with pytest.raises(ValueError):
        model.step(dict(outputs, n=11))
    with pytest.raises(ValueError):
        model.step(dict(outputs, band=16))


def test_frequency_offset_drifts_by_known_amount():
    parameters = quiet()
    model, outputs = started(parameters, 0.0)
    outputs["dac"] += 10
    model.step(outputs)
    frequency = model.frequency(outputs["band"], outputs["dac"])
    first = model.step(outputs)["phase_error_s"]
    second = model.step(outputs)["phase_error_s"]
    expected = -(frequency / parameters["reference_hz"] - 16) / frequency
    assert second - first == pytest.approx(expected, rel=1e-6)
    assert expected < 0


def test_dac_and_thermometer_agree():
    assert plant.Plant.dac_code({"therm": (1 << 31) - 1, "bin": 5}) == 31 * 64 + 5
    assert plant.Plant.dac_code({"dac": 77}) == 77


def test_temperature_moves_frequency():
    parameters = plant.typical()
    model = plant.Plant(parameters, temperature=27.0)
    cold = model.frequency(8, 2000)
    model.set_temperature(127.0)
    assert model.frequency(8, 2000) / cold == pytest.approx(1 + 100 * parameters["temperature_per_c"])


def test_tdc_reads_known_phase():
    parameters = dict(plant.typical(), line_offset_s=-100e-12, fine_step_s=25e-12)
    model = plant.Plant(parameters)
    period = 1.25e-9
    # 3.5 spacings after phase 0 rose: k = 3, sel = 2 leaves 1.5 spacings plus 100 ps of insertion
    coarse, count = model.tdc(3.5 / 8, period, 2)
    assert coarse == 0b0000_1111
    assert count == math.floor((1.5 * period / 8 + 100e-12) / 25e-12)
    coarse, count = model.tdc(7.25 / 8, period, 6)
    assert coarse == 0b1111_0000
    assert count == math.floor((1.25 * period / 8 + 100e-12) / 25e-12)


def test_tdc_follows_uneven_spacing():
    spacing = [156.25e-12] * 8
    spacing[2] += 10e-12
    spacing[3] -= 10e-12
    parameters = dict(plant.typical(), spacing_s=spacing, line_offset_s=0.0, fine_step_s=10e-12)
    model = plant.Plant(parameters)
    period = sum(spacing)
    rise_three = sum(spacing[:3])
    assert model.tdc((rise_three - 2e-12) / period, period, 2)[0] == 0b1000_0111
    assert model.tdc((rise_three + 2e-12) / period, period, 2)[0] == 0b0000_1111
    assert model.tdc((rise_three + 2e-12) / period, period, 2)[1] == math.floor((spacing[2] + 2e-12) / 10e-12)


def test_proportional_correction_sign_and_size():
    parameters = quiet()
    for error in (100e-12, -100e-12):
        model, outputs = started(parameters, error, cp_en=1)
        frequency = model.frequency(outputs["band"], outputs["dac"])
        drift = -(frequency / parameters["reference_hz"] - 16) / frequency
        first = model.step(outputs)["phase_error_s"]
        second = model.step(outputs)["phase_error_s"]
        gain = parameters["ring_hz_per_amp"] * 5 * parameters["pump_unit_amp"]
        expected = first + drift - gain * (first - parameters["zero_charge_s"]) / frequency
        assert second == pytest.approx(expected, abs=0.02e-12)
        assert abs(second - parameters["zero_charge_s"]) < abs(first - parameters["zero_charge_s"])


def test_pump_off_gives_no_correction():
    parameters = quiet()
    model, outputs = started(parameters, 100e-12)
    first = model.step(outputs)["phase_error_s"]
    second = model.step(outputs)["phase_error_s"]
    assert abs(second - first) < 2e-12


def test_arbiter_and_far_flag():
    parameters = quiet()
    late = started(parameters, 100e-12)[0].samples
    assert late["early"] == 1 and late["far"] == 0
    early = started(parameters, -100e-12)[0].samples
    assert early["early"] == 0 and early["far"] == 0
    for error in (0.7e-9, -0.7e-9):
        assert started(parameters, error)[0].samples["far"] == 1
    assert started(parameters, 0.5e-9)[0].samples["far"] == 0
    # near the arbiter's zero, which sits below the pump's
    zero = parameters["zero_charge_s"] + parameters["arbiter_offset_s"]
    assert started(parameters, zero + 2e-12)[0].samples["early"] == 1
    assert started(parameters, zero - 2e-12)[0].samples["early"] == 0


def test_far_flag_threshold_in_ring_periods():
    ring_period = 1 / 800e6
    for threshold, clear, flagged in ((0.45, 0.43, 0.47), (0.70, 0.68, 0.72)):
        parameters = dict(quiet(), far_threshold_periods=threshold)
        for sign in (1, -1):
            assert started(parameters, sign * clear * ring_period)[0].samples["far"] == 0
            assert started(parameters, sign * flagged * ring_period)[0].samples["far"] == 1
    # 0.6 of a period sets the flag at the low end and not at the high end
    assert started(dict(quiet(), far_threshold_periods=0.45), 0.6 * ring_period)[0].samples["far"] == 1
    assert started(dict(quiet(), far_threshold_periods=0.70), 0.6 * ring_period)[0].samples["far"] == 0
    for threshold in (0.0, 1.0, -0.5):
        with pytest.raises(ValueError):
            plant.Plant(dict(quiet(), far_threshold_periods=threshold))


def test_fb_slow_counts_quarter_feedback():
    parameters = plant.typical()
    model, outputs = started(parameters, 0.0)
    outputs["dac"] = code_for(parameters, 720e6)
    rises, previous = 0, model.samples["fb_slow"]
    for _ in range(1024):
        level = model.step(outputs)["fb_slow"]
        rises += level and not previous
        previous = level
    frequency = model.frequency(outputs["band"], outputs["dac"])
    assert rises == pytest.approx(frequency / 16 / 4 * 1024 / 50e6, abs=1.5)


def test_standby_stops_and_restarts():
    parameters = plant.typical()
    model, outputs = started(parameters, 0.0)
    stopped = model.step(dict(outputs, standby=1))
    assert stopped["coarse"] == 0 and stopped["fine"] == 0 and stopped["early"] == 0
    again = model.step(outputs)
    assert again["coarse"] != 0 and again["running"]


def test_divider_counts_whole_ring_cycles():
    # FB sits on a phase-0 edge, so the ring phase at REF is f (feedback delay - error), modulo one cycle
    parameters = quiet()
    for error in (0.0, 40e-12, -300e-12):
        model, outputs = started(parameters, error)
        frequency = model.frequency(outputs["band"], outputs["dac"])
        expected = (frequency * (parameters["feedback_delay_s"] - error)) % 1.0
        assert model.samples["ring_phase"] == pytest.approx(expected, abs=1e-6)


def test_tdc_noise_has_its_rms_and_seed():
    parameters = dict(quiet(), tdc_noise_s=5e-12, seed=3)
    spreads = []
    for _ in range(2):
        model, outputs = started(parameters, 0.0)
        phases = [model.step(outputs)["ring_phase"] for _ in range(2000)]
        spreads.append(phases)
    assert spreads[0] == spreads[1]
    frequency = model.frequency(outputs["band"], outputs["dac"])
    drift = numpy.diff(numpy.unwrap(numpy.array(spreads[0]) * 2 * math.pi)) / (2 * math.pi)
    # white noise on each sample: successive differences carry twice its variance
    rms = numpy.std(drift) / math.sqrt(2) / frequency
    assert rms == pytest.approx(5e-12, rel=0.1)
    still, outputs = started(quiet(), 0.0)
    assert numpy.std(numpy.diff([still.step(outputs)["ring_phase"] for _ in range(50)])) < 1e-9


def test_ring_jitter_from_phase_noise():
    assert plant.ring_jitter(-106.0, 1e6, 800e6, 50e6) == pytest.approx(0.886e-12, rel=0.005)
    assert plant.ring_jitter(-100.0, 1e6, 800e6, 50e6) == pytest.approx(2 * 0.886e-12, rel=0.005)
    assert plant.ring_jitter(-106.0, 1e6, 800e6, 12.5e6) == pytest.approx(2 * 0.886e-12, rel=0.005)
    assert plant.typical()["ring_jitter_s"] == plant.ring_jitter(-106.0, 1e6, 800e6, 50e6)
    with pytest.raises(ValueError):
        plant.Plant(dict(quiet(), ring_jitter_s=-1e-12))


def test_ring_jitter_walks_with_its_rms_and_seed():
    parameters = dict(quiet(), ring_jitter_s=2e-12, seed=5)
    walks = []
    for _ in range(2):
        model, outputs = started(parameters, 0.0)
        walks.append([model.step(outputs)["ring_phase"] for _ in range(4000)])
    assert walks[0] == walks[1]
    frequency = model.frequency(outputs["band"], outputs["dac"])
    phase = numpy.unwrap(numpy.array(walks[0]) * 2 * math.pi) / (2 * math.pi) / frequency
    # a walk: one cycle's step carries the rms once, and a hundred cycles' steps ten times
    single = numpy.std(numpy.diff(phase))
    hundred = numpy.std(phase[100:] - phase[:-100])
    assert single == pytest.approx(2e-12, rel=0.1)
    assert 7 < hundred / single < 13
    other, outputs = started(dict(parameters, seed=6), 0.0)
    assert [other.step(outputs)["ring_phase"] for _ in range(10)] != walks[0][:10]
