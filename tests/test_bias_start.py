import sys
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bias_start  # noqa: E402
import spice  # noqa: E402

TAIL = 2e-3
TAU = 10e-6
CORE = 9e-6
STANDBY = 30e-9


def charging(time, start, tau=TAU, final=TAIL):
    """Zero until start, then a first-order rise to final."""
    return numpy.where(time < start, 0.0, final * (1 - numpy.exp(-(time - start) / tau)))


def run_table(start, tau=TAU, stop=None, core=CORE, tail=None):
    """A run's table: the tail current rises from start, the core runs from start on, standby before it."""
    stop = stop or start + bias_start.STOP
    time = numpy.linspace(0, stop, 30001)
    current = charging(time, start, tau) if tail is None else tail(time)
    return {"time": time,
            bias_start.TAIL_CURRENT: current,
            bias_start.SUPPLY_CURRENT: -(STANDBY + 1.6 * current),
            bias_start.CORE_CURRENT: numpy.where(time < start + 0.5e-6, 1e-12, core)}


def settling(tau):
    return tau * numpy.log(1 / bias_start.TOLERANCE)


def test_settle_time_of_a_known_rise():
    time = numpy.linspace(0, 300e-6, 30001)
    for tau in (TAU, 2 * TAU):
        value = charging(time, 0.0, tau)
        final = bias_start.settled_value(time, value)
        assert bias_start.settle_time(time, value, 0.0, final) == pytest.approx(settling(tau), rel=0.01)


def test_settle_time_counts_from_the_wake_and_from_above():
    time = numpy.linspace(0, 305e-6, 30501)
    # 1% high at the wake, back within 0.1% after 3 tau ln 10
    value = TAIL * (1 + 0.01 * numpy.exp(-numpy.maximum(time - 5e-6, 0) / (3 * TAU)))
    final = bias_start.settled_value(time, value)
    assert bias_start.settle_time(time, value, 5e-6, final) == pytest.approx(3 * TAU * numpy.log(10), rel=0.01)


def test_a_drifting_current_never_settles():
    time = numpy.linspace(0, 300e-6, 30001)
    drifting = TAIL * (1 + 0.01 * time / time[-1])
    with pytest.raises(spice.SimulationError, match="never settles"):
        bias_start.settled_value(time, drifting)
    still_off = charging(time, 0.0)
    still_off[-1] *= 1.01
    with pytest.raises(spice.SimulationError, match="never settles"):
        bias_start.settle_time(time, still_off, 0.0, TAIL)


def test_measure_runs_known_figures():
    powerup = run_table(0.0, stop=bias_start.STOP)
    wake = run_table(bias_start.WAKE, tau=1.5 * TAU)
    figures, failures = bias_start.measure_runs(powerup, wake)
    assert failures == []
    assert figures["start_ok"] == 1
    assert figures["powerup_settle_us"] == pytest.approx(1e6 * settling(TAU), rel=0.01)
    assert figures["wake_settle_us"] == pytest.approx(1e6 * settling(1.5 * TAU), rel=0.01)
    assert figures["wake_error_pct_1us"] == pytest.approx(-100 * numpy.exp(-1e-6 / (1.5 * TAU)), rel=1e-3)
    assert figures["standby_current_ua"] == pytest.approx(1e6 * STANDBY, rel=1e-6)
    assert figures["tail_ua"] == pytest.approx(1e6 * TAIL, rel=1e-6)
    assert figures["core_wake_us"] == pytest.approx(0.5, abs=0.02)


def test_a_run_that_never_settles_is_a_failure_not_a_number():
    drifting = run_table(0.0, tail=lambda time: TAIL * (1 + 0.01 * time / time[-1]))
    figures, failures = bias_start.measure_runs(drifting, run_table(bias_start.WAKE))
    assert "powerup_settle_us" not in figures
    assert any(failure.startswith("powerup_settle_us: never settles") for failure in failures)
    assert "wake_settle_us" in figures


def test_a_core_left_in_its_zero_state_fails_start():
    figures, failures = bias_start.measure_runs(run_table(0.0, core=1e-9), run_table(bias_start.WAKE, core=1e-9))
    assert figures["start_ok"] == 0
    assert any(failure.startswith("start_ok") for failure in failures)
    assert any(failure.startswith("core_wake_us") for failure in failures)


def test_missing_or_garbled_tables_fail(tmp_path):
    good = run_table(bias_start.WAKE)
    missing = dict(good)
    del missing[bias_start.CORE_CURRENT]
    with pytest.raises(spice.SimulationError, match="no @m"):
        bias_start.measure_runs(missing, good)
    garbled = dict(good)
    garbled[bias_start.TAIL_CURRENT] = good[bias_start.TAIL_CURRENT].copy()
    garbled[bias_start.TAIL_CURRENT][100] = numpy.nan
    with pytest.raises(ValueError):
        bias_start.measure_runs(good, garbled)
    short = dict(good, time=good["time"][:10])
    with pytest.raises(ValueError):
        bias_start.measure_runs(short, good)
    path = tmp_path / "waves.txt"
    path.write_text("time i(vtail_meter)\n0 1e-3\n1e-6\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_table(path)
    path.write_text("")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path)


def corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias vdd vss pd ib_band ib_dac ib_cp\n.ends bias\n")
    return SimpleNamespace(vdd=1.8, header=tmp_path / "header.spice", netlist=netlist)


def test_power_up_deck_ramps_the_supply_into_every_fed_block(tmp_path):
    text = bias_start.deck(corner(tmp_path), True, 625.0)
    lines = text.splitlines()
    includes = [line for line in lines if line.startswith(".include")]
    assert includes[0].endswith("header.spice") and includes[1].endswith("cells.spice")
    assert [Path(line.split()[1]).name for line in includes[2:]] == ["band_bank.spice", "dac.spice", "cp.spice"]
    assert "Vsupply supply 0 pwl(0 0 1e-06 1.8)" in lines
    assert "Rsupply supply vdd 1" in lines
    assert "Vpd pd_source 0 dc 0" in lines
    assert "Xbias vdd vss pd ib_band ib_dac ib_cp bias" in lines
    assert any(line.startswith("Xband vdd vss tail band0 band1 band2 band3 ib_band band_bank") for line in lines)
    assert any(line.startswith("Xdac vdd vss tail therm1 ") and line.endswith(" bin5 ib_dac dac") for line in lines)
    assert "Xpump vdd vss tail up up_b dn dn_b ib_cp cp_en icp0 icp1 icp2 cp" in lines
    assert any(line.startswith("Rring ring_tail vss 625 ") for line in lines)
    # band 8, code 2048, pump code 4: the high inputs follow the supply's ramp
    for name in ("band3", "therm1", "therm32", "icp2", "cp_en", "up_b", "dn_b"):
        assert "V%s %s vss pwl(0 0 1e-06 1.8)" % (name, name) in lines
    for name in ("band0", "band2", "therm33", "bin0", "bin5", "icp0", "up", "dn"):
        assert "V%s %s vss dc 0" % (name, name) in lines
    assert "tran 10n 0.0003 0 5e-08" in lines
    # no ideal switch, amplifier or controlled source between the blocks
    netlist = lines[:lines.index(".control")]
    assert not [line for line in netlist if line[:1].upper() in "SEGFHBW"]
    assert "ring.spice" not in text


def test_wake_deck_holds_power_down_then_releases_it(tmp_path):
    lines = bias_start.deck(corner(tmp_path), False, 625.0).splitlines()
    assert "Vsupply supply 0 dc 1.8" in lines
    assert "Vpd pd_source 0 pwl(0 1.8 5e-06 1.8 5.0001e-06 0)" in lines
    assert "Vband3 band3 vss dc 1.8" in lines
    assert "tran 10n 0.000305 0 5e-08" in lines
