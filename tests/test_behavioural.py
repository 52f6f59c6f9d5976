import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import behavioural  # noqa: E402
import divider  # noqa: E402
import loop  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402


def ring_fit(resistance=250.0):
    volts = numpy.linspace(1.05, 1.2, 7)
    current = 1.5e-3 + 8e-3 * (volts - 1.13)
    frequency = 8e8 + 380e9 * (current - 1.5e-3)
    return behavioural.RingFit(volts, current, frequency, 420e-15, 60e-12, source_resistance=resistance)


def rise_of(time, wave, low, high):
    span = high - low
    lows = numpy.interp(low + 0.2 * span, wave, time)
    highs = numpy.interp(low + 0.8 * span, wave, time)
    return highs - lows


# EDGES

def test_sharpness_gives_the_asked_rise_at_the_ring_and_the_reference_rate():
    for edge, frequency in ((80e-12, 800e6), (150e-12, 50e6)):
        time = numpy.linspace(-4 * edge, 4 * edge, 20001)
        wave = 0.5 * (1 + numpy.tanh(behavioural.sharpness(edge, frequency) * numpy.sin(2 * numpy.pi * frequency * time)))
        assert rise_of(time, wave, 0.0, 1.0) == pytest.approx(edge, rel=0.02)


def test_sharpness_refuses_nothing_or_a_negative_edge():
    with pytest.raises(ValueError):
        behavioural.sharpness(0.0, 800e6)
    with pytest.raises(ValueError):
        behavioural.sharpness(-50e-12, 800e6)


def test_source_resistance_known_answer():
    # 2 mA charges 8 nodes of 312.5 fF through 1 V at 800 MHz; a 100 ps rise is ln 4 of R C
    assert behavioural.source_resistance(100e-12, 2e-3, 800e6, 1.0) == pytest.approx(230.8, rel=1e-3)
    # twice the current is twice the capacitance, half the resistance
    assert behavioural.source_resistance(100e-12, 4e-3, 800e6, 1.0) == pytest.approx(115.4, rel=1e-3)


def test_source_resistance_refuses_garbled_input():
    for arguments in ((0.0, 2e-3, 800e6, 1.0), (100e-12, -2e-3, 800e6, 1.0), (100e-12, 2e-3, 800e6, float("nan"))):
        with pytest.raises(ValueError):
            behavioural.source_resistance(*arguments)


# SUBCIRCUITS

def test_ring_drives_each_phase_through_its_source_resistance():
    text = behavioural.ring_subcircuit(ring_fit(250.0), 16, 0.1, 43e-9)
    for k in range(8):
        assert "Rsource%d source%d ph%d 250.0" % (k, k, k) in text
        assert "Bph%d source%d vss V" % (k, k) in text


def test_ring_without_a_source_resistance_is_refused():
    with pytest.raises(ValueError):
        behavioural.ring_subcircuit(ring_fit(None), 16, 0.1, 43e-9)
    with pytest.raises(ValueError):
        behavioural.ring_subcircuit(ring_fit(0.0), 16, 0.1, 43e-9)


def test_divider_drives_fb_and_window_through_resistors():
    text = behavioural.divider_subcircuit(16, 0.5e-9, 60e-12, 20e-9, window_edge=80e-12, resistance=900.0)
    assert "Rfb fb_source fb 900.0" in text
    assert "Rwindow window_source window 900.0" in text
    assert "Bfb fb_source" in text and "Bwindow window_source" in text
    with pytest.raises(ValueError):
        behavioural.divider_subcircuit(16, 0.5e-9, 60e-12, 20e-9, resistance=0.0)


# LOADS

def test_top_loads_are_the_top_netlist_lane_and_wire_loads():
    text = "\n".join(ring.top_loads(3))
    top = (spice.BLOCKS / "kosphase.spice").read_text()
    assert "Cwire_buffered3 buffered3 vss 15f" in text
    assert text.count("w=4.85 l=4.85") == ring.LANES
    assert "Cwire_phase3 phase3 vss 15f" in top and "w=4.85 l=4.85" in top
    assert "Cwire_tap3 tap3 vss 10f" in text
    assert "Cwire_lane" not in text


# FIT MEASUREMENTS

def rc_edge(time, start, tau, high=1.0):
    return high * (1 - numpy.exp(-numpy.clip(time - start, 0, None) / tau))


def test_rise_and_lag_known_answer():
    time = numpy.linspace(0, 4e-9, 40001)
    source = rc_edge(time, 1e-9, 1e-12, 1.2)
    node = rc_edge(time, 1e-9, 50e-12, 1.2)
    rise, lag = loop.rise_and_lag(time, node, source, 0.0, 1.2)
    assert rise == pytest.approx(numpy.log(4) * 50e-12, rel=0.02)
    assert lag == pytest.approx(numpy.log(2) * 50e-12, rel=0.05)
    # a source that follows its node leaves no lag to measure
    with pytest.raises(spice.SimulationError):
        loop.rise_and_lag(time, node, rc_edge(time, 3.5e-9, 1e-12, 1.2), 0.0, 1.2)


def test_rise_and_lag_of_a_flat_node_fails():
    time = numpy.linspace(0, 4e-9, 401)
    with pytest.raises(spice.SimulationError):
        loop.rise_and_lag(time, numpy.zeros_like(time), numpy.zeros_like(time), 0.0, 1.2)


class Corner:
    vdd = 1.8


def test_divider_rise_time_known_answer_and_flat_node():
    time = numpy.linspace(0, 10e-9, 100001)
    table = {"time": time, "v(fb)": rc_edge(time, 2e-9, 30e-12, 1.8) - rc_edge(time, 6e-9, 30e-12, 1.8)}
    assert divider.rise_time(table, "fb", Corner()) == pytest.approx(numpy.log(4) * 30e-12, rel=0.02)
    with pytest.raises(spice.SimulationError):
        divider.rise_time({"time": time, "v(fb)": numpy.zeros_like(time)}, "fb", Corner())
