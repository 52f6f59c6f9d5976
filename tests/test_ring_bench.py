import sys
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ring  # noqa: E402
import spice  # noqa: E402

PERIOD = 1.25e-9


def starting_ring(slow_cycles=4, slow=1.6e-9, period=PERIOD, cycles=20, swing=0.9, offset=0.45):
    """A ring node that runs slow_cycles at the slow period, then steadily at period."""
    lengths = [slow] * slow_cycles + [period] * cycles
    time = numpy.arange(0, sum(lengths), 1e-12)
    starts = numpy.concatenate([[0], numpy.cumsum(lengths)])
    index = numpy.searchsorted(starts, time, side="right") - 1
    phase = (time - starts[index]) / numpy.array(lengths)[index]
    return time, offset + swing / 2 * numpy.sin(2 * numpy.pi * phase - numpy.pi / 2), starts[:-1]


def test_late_period_reads_the_steady_period_after_a_slow_start():
    time, wave, _ = starting_ring()
    period, edges = ring.late_period(time, wave)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert len(edges) == 24


def test_late_period_reads_a_slow_second_mode():
    time, wave, _ = starting_ring(slow_cycles=20, slow=1.6e-9, cycles=0)
    period, _ = ring.late_period(time, wave)
    assert period == pytest.approx(1.6e-9, rel=1e-3)


def test_late_period_fails_on_a_stopped_node():
    time = numpy.linspace(0, 20e-9, 2001)
    with pytest.raises(spice.SimulationError, match="swings only"):
        ring.late_period(time, 0.6 + 0.05 * numpy.sin(2 * numpy.pi * time / PERIOD))


def test_late_period_fails_on_too_few_edges():
    time, wave, _ = starting_ring(slow_cycles=0, cycles=5)
    with pytest.raises(spice.SimulationError, match="rising edges"):
        ring.late_period(time, wave)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards"])
def test_late_period_fails_on_garbled_input(garble):
    time, wave, _ = starting_ring()
    if garble == "nan":
        wave = wave.copy()
        wave[100] = numpy.nan
    elif garble == "short":
        wave = wave[:-1]
    else:
        time = time[::-1]
    with pytest.raises(spice.SimulationError):
        ring.late_period(time, wave)


def test_settle_time_is_the_end_of_the_last_wrong_period():
    time, wave, starts = starting_ring(slow_cycles=3)
    _, edges = ring.late_period(time, wave)
    # the middle is crossed a quarter into each cycle, so the period from the last slow edge is wrong too
    settle = ring.settle_time(edges, PERIOD, 0.2e-9)
    assert settle == pytest.approx(starts[3] + PERIOD / 4 - 0.2e-9, abs=2e-12)


def test_settle_time_of_a_ring_steady_from_the_start():
    edges = 1e-9 + PERIOD * numpy.arange(10)
    assert ring.settle_time(edges, PERIOD, 0.0) == pytest.approx(1e-9)


def test_settle_time_fails_when_the_last_period_is_wrong():
    edges = numpy.concatenate([PERIOD * numpy.arange(10), [9 * PERIOD + 1.3 * PERIOD]])
    with pytest.raises(spice.SimulationError, match="still"):
        ring.settle_time(edges, PERIOD, 0.0)


def test_settle_time_fails_without_periods():
    with pytest.raises(spice.SimulationError):
        ring.settle_time(numpy.array([1e-9]), PERIOD, 0.0)
    with pytest.raises(spice.SimulationError):
        ring.settle_time(PERIOD * numpy.arange(5), 0.0, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_difference_picks_the_largest_either_sign_in_both_orders(order):
    periods = [("fast", 0.98 * PERIOD), ("slow", 1.25 * PERIOD), ("close", 1.001 * PERIOD)][::order]
    name, difference = ring.worst_difference(periods, PERIOD)
    assert name == "slow"
    assert difference == pytest.approx(25.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_difference_keeps_the_sign_of_a_fast_mode(order):
    periods = [("third", PERIOD / 3), ("slow", 1.02 * PERIOD)][::order]
    name, difference = ring.worst_difference(periods, PERIOD)
    assert name == "third"
    assert difference == pytest.approx(-66.667, abs=1e-3)


@pytest.mark.parametrize("periods, steady", [([], PERIOD), ([("a", PERIOD)], 0.0), ([("a", numpy.nan)], PERIOD),
                                             ([("a", -PERIOD)], PERIOD), ([("a", PERIOD), ("b", None)], PERIOD)])
def test_worst_difference_fails_on_garbled_input(periods, steady):
    with pytest.raises((spice.SimulationError, TypeError)):
        ring.worst_difference(periods, steady)


def test_start_deck_raises_en_through_50_ohm_with_a_100_ps_edge_after_the_kick(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    corner = SimpleNamespace(header=header, netlist=spice.BLOCKS / "ring.spice")
    text = ring.deck(corner, [1e-3, 2e-3], False, source=ring.tail_supply(1e-3), start={"ph0": 0, "ph4": 1},
                     enable=5e-9, altered="Ireference")
    assert "Venable enable_source 0 pwl(0 0 5e-09 0 5.1e-09 {vdd})" in text
    assert "Renable enable_source en 50" in text
    assert ".ic v(ph0)=0 v(ph4)=1" in text
    assert "Xring tail vss en ph0" in text
    assert text.count("alter Ireference dc") == 2 and "Itail" not in text
    standby = ring.deck(corner, [1e-3], False, source=ring.tail_supply(1e-3), start={}, enable="low",
                        altered="Ireference", control=["op"])
    assert "Venable en 0 0" in standby and ".ic" not in standby and "tran" not in standby


def test_deck_with_a_given_source_alters_nothing_when_told_none(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    corner = SimpleNamespace(header=header, netlist=spice.BLOCKS / "ring.spice")
    text = ring.deck(corner, [1.5e-3], False, source=["Itail 0 tail pwl(0 1.5m 8n 1.5m 8.05n 1.65m)"], altered=None)
    assert "\nItail 0 tail pwl(0 1.5m 8n 1.5m 8.05n 1.65m)\n" in text
    assert "alter" not in text
    assert not any(len(line.strip()) == 1 for line in text.splitlines())


def test_deck_refuses_a_source_given_as_one_string(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    corner = SimpleNamespace(header=header, netlist=spice.BLOCKS / "ring.spice")
    with pytest.raises(TypeError):
        ring.deck(corner, [1.5e-3], False, source="Vtail tail 0 1.1", altered=None)
