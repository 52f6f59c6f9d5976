import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ramp  # noqa: E402


def test_peak_known_and_signed():
    assert ramp.peak_ui([10e-12, -62.5e-12, 30e-12]) == pytest.approx(0.05)
    assert ramp.peak_ui([62.5e-12, -10e-12]) == pytest.approx(0.05)
    assert ramp.peak_ui([31.25e-12], period=0.625e-9) == pytest.approx(0.05)


@pytest.mark.parametrize("garbled", [[], [1e-12, float("nan")], [[1e-12, 2e-12]], ["x"]])
def test_peak_garbled_raises(garbled):
    with pytest.raises((ramp.BenchError, ValueError)):
        ramp.peak_ui(garbled)


def test_unlocks_counted():
    assert ramp.unlock_count([1, 1, 0, 0, 1, 0, 1]) == 2
    assert ramp.unlock_count([0, 1, 1]) == 1
    assert ramp.unlock_count([1, 1, 1]) == 0


@pytest.mark.parametrize("garbled", [[], [1, 2, 1], [[1, 0]]])
def test_unlocks_garbled_raises(garbled):
    with pytest.raises(ramp.BenchError):
        ramp.unlock_count(garbled)


def test_relock_known():
    assert ramp.relock_cycles([0, 1, 1, 1, 0, 0, 0, 0], [1, 0, 0, 0, 0, 0, 1, 1]) == 3
    assert ramp.relock_cycles([1, 1, 0, 0], [0, 0, 0, 1]) == 2
    assert ramp.relock_cycles([1, 0, 0, 0], [0, 0, 0, 0]) is None


@pytest.mark.parametrize("standby, lock", [
    ([0, 1, 1, 0], [0, 0, 0]),
    ([0, 0, 0, 0], [0, 0, 1, 1]),
    ([1, 0, 1, 0, 0], [0, 0, 0, 0, 1]),
    ([0, 1, 1, 1], [0, 0, 0, 1]),
    ([1, 0, 0], [1, 1, 1]),
    ([1, 0, 3], [0, 0, 1]),
])
def test_relock_garbled_raises(standby, lock):
    with pytest.raises(ramp.BenchError):
        ramp.relock_cycles(standby, lock)


def write_runs(folder, first, second, cycles=3, full=3):
    runs = []
    for (ramp_name, shift), (error, lock, relock_lock) in zip(ramp.DIRECTIONS, (first, second)):
        numpy.savez(folder / ("ramp_tt_%s.npz" % ramp_name), error_s=numpy.array(error), lock=numpy.array(lock))
        numpy.savez(folder / ("relock_tt_%s.npz" % shift), standby=numpy.array([1, 1, 0, 0, 0, 0]),
                    lock=numpy.array(relock_lock))
        runs.append({"start_c": -40.0, "reached_c": 125.0, "cold_cycles": 100, "band": 8, "code": 2048,
                     "ramp_cycles": cycles, "ramp_cycles_full": full, "end_band": 8, "end_code": 2000,
                     "ramp_cpu_s": 1.0})
    return runs


def test_figures_worst_of_both_in_both_orders(tmp_path):
    small = ([10e-12, 20e-12, -5e-12], [1, 1, 1], [0, 0, 0, 1, 1, 1])
    large = ([10e-12, -50e-12, 5e-12], [1, 0, 1], [0, 0, 0, 0, 0, 1])
    for pair in ((small, large), (large, small)):
        values, notes = ramp.figures("tt", tmp_path, write_runs(tmp_path, *pair))
        assert values["ramp_peak_ui"] == pytest.approx(0.04)
        assert values["ramp_unlocks"] == 1
        assert values["relock_us"] == pytest.approx(4 / 50e6 * 1e6)
        assert values["ramp_cycles_per_s"] == pytest.approx(3.0)


def test_figures_partial_named_and_no_relock_fails_row(tmp_path):
    quiet = ([10e-12, 20e-12], [1, 1], [0, 0, 0, 0, 0, 0])
    values, notes = ramp.figures("tt", tmp_path, write_runs(tmp_path, quiet, quiet, cycles=2, full=10))
    assert "ramp_peak_ui" not in values and values["ramp_peak_partial_ui"] == pytest.approx(0.016)
    assert values["relock_us"] == pytest.approx(6 / 50e6 * 1e6)
    assert any("no relock" in note for note in notes)


def test_figures_garbled_raise(tmp_path):
    good = ([10e-12, 20e-12, 5e-12], [1, 1, 1], [0, 0, 0, 1, 1, 1])
    runs = write_runs(tmp_path, good, good)
    with pytest.raises(ramp.BenchError):
        ramp.figures("tt", tmp_path, [dict(runs[0], failed="no lock"), runs[1]])
    with pytest.raises(ramp.BenchError):
        ramp.figures("tt", tmp_path, [dict(runs[0], ramp_cycles=4), runs[1]])
    (tmp_path / "ramp_tt_down.npz").write_text("garbled")
    with pytest.raises(ramp.BenchError):
        ramp.figures("tt", tmp_path, runs)
    with pytest.raises(ramp.BenchError):
        ramp.simulate("nokit", tmp_path)


FIGURES = {"pump_up_n16_ua": 290.0, "pump_down_n16_ua": 310.0, "icp_code_n16": 3, "dac_step_n16_khz": 113.0,
           "ring_gain_n16_mhz_per_ma": 452.0}


def test_measured_plant_units():
    import phase_model
    measured = phase_model.measured_plant(FIGURES)
    assert measured["pump_unit_amp"] == pytest.approx(75e-6)
    assert measured["dac_hz_per_code"] == pytest.approx(113e3)
    assert measured["ring_hz_per_amp"] == pytest.approx(113e3 / 0.25e-6)


@pytest.mark.parametrize("measured", [{"band_hz": 1.0}, {"dac_hz_per_code": -1.0}, {"pump_unit_amp": float("nan")}])
def test_garbled_measured_figures_raise(tmp_path, measured):
    with pytest.raises(ramp.BenchError):
        ramp.simulate("tt", tmp_path, measured=measured)


class Corner:
    name = "tt"

    def __init__(self, folder):
        self.folder = folder


def test_model_bench_prints_ramp_figures(tmp_path, monkeypatch, capsys):
    import phase_model
    monkeypatch.setattr(phase_model.ramp_bench, "measure",
                        lambda corner, folder, measured: ({"ramp_peak_ui": 0.02, "ramp_unlocks": 0, "relock_us": 2.6}, ["note"]))
    assert phase_model.temperature_runs(Corner(tmp_path), FIGURES) == 0
    printed = capsys.readouterr().out
    assert "ramp_peak_ui = 0.02\n" in printed and "ramp_unlocks = 0\n" in printed and "relock_us = 2.6\n" in printed


def test_model_bench_fails_when_the_ramp_cannot_run(tmp_path, monkeypatch, capsys):
    import phase_model

    def broken(corner, folder, measured):
        raise ramp.BenchError("no plant set")
    monkeypatch.setattr(phase_model.ramp_bench, "measure", broken)
    assert phase_model.temperature_runs(Corner(tmp_path), FIGURES) == 1
    assert "ramp_peak_ui" not in capsys.readouterr().out


def test_simulator_is_verilator_where_installed_else_icarus(monkeypatch):
    class Done:
        def __init__(self, text):
            self.returncode, self.stdout = 0, text

    monkeypatch.setattr(ramp.shutil, "which", lambda name: "/usr/bin/" + name)
    monkeypatch.setattr(ramp.subprocess, "run", lambda *arguments, **options: Done("Verilator 5.046 2026-02-28 rev x"))
    assert ramp.simulator() == "verilator"
    monkeypatch.setattr(ramp.subprocess, "run", lambda *arguments, **options: Done("Verilator 4.038 2020-07-11"))
    assert ramp.simulator() == "icarus"
    monkeypatch.setattr(ramp.subprocess, "run", lambda *arguments, **options: Done("garbled"))
    assert ramp.simulator() == "icarus"
    monkeypatch.setattr(ramp.shutil, "which", lambda name: None)
    assert ramp.simulator() == "icarus"


def test_verilator_version_reads_major_and_minor():
    assert ramp.verilator_version("Verilator 5.036 2025-04-27 rev v5.036") == (5, 36)
    assert ramp.verilator_version("Verilator 4.038 2020-07-11") == (4, 38)
    assert ramp.verilator_version("") is None


def test_simulate_refuses_an_unknown_corner_or_garbled_plant(tmp_path):
    with pytest.raises(ramp.BenchError):
        ramp.simulate("nokit", tmp_path)
    with pytest.raises(ramp.BenchError):
        ramp.simulate("tt", tmp_path, measured={"pump_unit_amp": float("nan")})
    with pytest.raises(ramp.BenchError):
        ramp.simulate("tt", tmp_path, measured={"pump_amp": 75e-6})
