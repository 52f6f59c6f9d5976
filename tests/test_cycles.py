import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import closed_loop  # noqa: E402
import cycles  # noqa: E402
import spice  # noqa: E402


def settling_replica(time, start, tau, final):
    return 1.15 + final + start * numpy.exp(-time / tau)


def test_replica_offsets_read_replica_less_tail_before_each_edge():
    time = numpy.linspace(0, 100e-9, 10001)
    tail = numpy.full_like(time, 1.15)
    replica = settling_replica(time, 0.1, 20e-9, -0.03)
    edges = numpy.array([21e-9, 41e-9, 81e-9])
    found = cycles.replica_offsets(time, replica, tail, edges)
    assert found == pytest.approx(-0.03 + 0.1 * numpy.exp(-(edges - 1e-9) / 20e-9), abs=1e-6)
    # replica above the tail is positive, below it negative
    assert cycles.replica_offsets(time, tail + 0.02, tail, edges) == pytest.approx([0.02] * 3)
    assert cycles.replica_offsets(time, tail, tail + 0.02, edges) == pytest.approx([-0.02] * 3)


def test_replica_offsets_read_before_the_edge_not_at_it():
    time = numpy.linspace(0, 40e-9, 4001)
    tail = numpy.full_like(time, 1.0)
    # a pulse on the replica from the edge on is not seen
    replica = numpy.where(time >= 20e-9, 1.5, 1.0)
    assert cycles.replica_offsets(time, replica, tail, [20e-9]) == pytest.approx([0.0])


@pytest.mark.parametrize("garble", ["nan", "short", "edge_late", "edge_early", "no_edges", "time_back"])
def test_replica_offsets_refuse_garbled_input(garble):
    time = numpy.linspace(0, 40e-9, 401)
    replica = numpy.full_like(time, 1.1)
    tail = numpy.full_like(time, 1.15)
    edges = [20e-9]
    if garble == "nan":
        replica[5] = numpy.nan
    elif garble == "short":
        tail = tail[:-1]
    elif garble == "edge_late":
        edges = [20e-9, 45e-9]
    elif garble == "edge_early":
        edges = [0.5e-9]
    elif garble == "no_edges":
        edges = []
    elif garble == "time_back":
        time[10] = time[8]
    with pytest.raises(spice.SimulationError):
        cycles.replica_offsets(time, replica, tail, edges)


def test_warm_up_drift_is_the_offset_left_at_the_first_judged_edge():
    offsets = numpy.array([0.104, 0.009, -0.018, -0.026, -0.029, -0.0306, -0.031])
    assert cycles.warm_up_drift(offsets, 4) == pytest.approx(0.002, abs=1e-12)
    assert cycles.warm_up_drift(offsets, 0) == pytest.approx(0.135, abs=1e-12)
    # a replica that settles from below gives a negative drift
    assert cycles.warm_up_drift(-offsets, 4) == pytest.approx(-0.002, abs=1e-12)


@pytest.mark.parametrize("offsets, warm_up", [([0.1, 0.0], 1), ([0.1, 0.0, 0.0], -1), ([0.1, numpy.nan, 0.0], 0),
                                              ([0.1], 0)])
def test_warm_up_drift_refuses_a_warm_up_without_judged_edges_or_garbled_offsets(offsets, warm_up):
    with pytest.raises(spice.SimulationError):
        cycles.warm_up_drift(offsets, warm_up)


def test_held_code_moves_the_code_by_the_mean_pump_current_over_the_dac_step():
    # -55 fC a 20 ns cycle is -2.75 uA; at 320 MHz/mA that is -880 kHz, or -11 codes of 80 kHz
    charges = numpy.array([-50e-15, -60e-15, -55e-15])
    assert cycles.held_code(2118, charges, 20e-9, 80e3, 3.2e11) == 2118 - 11
    # positive charge speeds the ring, so the code rises by as much
    assert cycles.held_code(2118, -charges, 20e-9, 80e3, 3.2e11) == 2118 + 11
    # half the DAC step doubles the move, twice the ring gain too
    assert cycles.held_code(2118, charges, 20e-9, 40e3, 3.2e11) == 2118 - 22
    assert cycles.held_code(2118, charges, 20e-9, 80e3, 6.4e11) == 2118 - 22
    assert cycles.held_code(2118, numpy.zeros(3), 20e-9, 80e3, 3.2e11) == 2118


def test_held_code_stays_inside_the_dac():
    assert cycles.held_code(10, [-100e-15], 20e-9, 10e3, 3.2e11) == 0
    assert cycles.held_code(4090, [100e-15], 20e-9, 10e3, 3.2e11) == 4095


def test_held_code_refuses_garbled_input():
    with pytest.raises(spice.SimulationError):
        cycles.held_code(2000, [], 20e-9, 80e3, 1.6e9)
    with pytest.raises(spice.SimulationError):
        cycles.held_code(2000, [1e-15, numpy.nan], 20e-9, 80e3, 1.6e9)
    for period, dac_gain, ring_gain in [(0.0, 80e3, 1.6e9), (20e-9, -80e3, 1.6e9), (20e-9, 80e3, numpy.nan)]:
        with pytest.raises(ValueError):
            cycles.held_code(2000, [1e-15], period, dac_gain, ring_gain)


# FIRST FB EDGE
def test_an_early_first_feedback_edge_is_passed_over():
    assert cycles.first_usable_feedback([4.4e-9, 24.4e-9], 0.4e-9) == pytest.approx(24.4e-9)
    assert cycles.first_usable_feedback([21.4e-9, 41.4e-9], 0.4e-9) == pytest.approx(21.4e-9)


def test_the_lead_moves_the_bound():
    assert cycles.first_usable_feedback([11.5e-9, 31.5e-9], 0.4e-9) == pytest.approx(11.5e-9)
    assert cycles.first_usable_feedback([11.5e-9, 31.5e-9], 0.6e-9) == pytest.approx(31.5e-9)


def test_no_usable_feedback_edge_fails():
    with pytest.raises(spice.SimulationError):
        cycles.first_usable_feedback([4.4e-9], 0.4e-9)
    with pytest.raises(spice.SimulationError):
        cycles.first_usable_feedback([], 0.4e-9)


def test_only_the_pump_off_prerun_starts_from_a_short_transient(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_CORNER", "ff"), ("SIGNOFF_VDD", "1.89"), ("SIGNOFF_TEMP", "-40")):
        monkeypatch.setenv(name, str(value))
    corner = spice.Corner()
    writes = closed_loop.presets(5, 2000, [k * 6 for k in range(8)], 48, 10, 3, 6)
    plain = cycles.whole_deck(corner, tmp_path, writes, 20e-9, 40e-9, 1.16)
    prerun = cycles.whole_deck(corner, tmp_path, writes, 20e-9, 40e-9, 1.16, pump_off=True)
    assert "optran" not in plain
    assert prerun.count("optran 0 0 0 100p 10n 0") == 1
    assert prerun.index("optran 0 0 0") > prerun.index(".control") and prerun.index("optran 0 0 0") < prerun.index("tran 5p")
    assert prerun.replace("optran 0 0 0 100p 10n 0\n", "") == plain
