import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
import tdc  # noqa: E402

PERIOD = 1.25e-9
SPACING = PERIOD / 8


def line(delays, entry=1.0e-9, leave=1.6e-9, taps=tdc.STAGES, swing=1.7, width=4e-12, repeat=None):
    """Differential taps of a line whose edge enters at entry and whose phase falls at leave.

    Stage i inverts, so tap i rests at +swing for even i and -swing for odd i; the rising edge flips each tap
    after the sum of the first i delays, and the falling edge flips it back the same way. With repeat, a
    second pulse follows repeat later with delays twice as long.
    """
    time = numpy.arange(0, 4e-9, 1e-12)
    pulses = [(entry, leave, 1)] + ([(entry + repeat, leave + repeat, 2)] if repeat else [])
    waves = []
    for index in range(taps):
        high = numpy.zeros_like(time)
        for start, stop, scale in pulses:
            arrival = scale * numpy.sum(numpy.resize(delays, taps - 1)[:index])
            high += numpy.tanh((time - start - arrival) / width) / 2
            high -= numpy.tanh((time - stop - arrival) / width) / 2
        waves.append(swing * (-1) ** index * (1 - 2 * high))
    return time, waves


def test_stage_delay_even_line():
    time, taps = line([38e-12])
    delay, stages = tdc.stage_delay(time, taps, 0.9e-9)
    assert delay == pytest.approx(38e-12, rel=0.01)
    assert stages == 15  # the taps the edge reaches before the phase falls at tap 0, 600 ps later


def test_stage_delay_uneven_line_gives_the_mean():
    time, taps = line([45e-12, 36e-12, 41e-12, 36e-12, 41e-12], leave=2.2e-9)
    delay, stages = tdc.stage_delay(time, taps, 0.9e-9)
    arrival = numpy.cumsum(numpy.resize([45e-12, 36e-12, 41e-12, 36e-12, 41e-12], stages))
    assert delay == pytest.approx(arrival[-1] / stages, rel=0.01)


def test_stage_delay_follows_the_first_edge_after_start():
    time, taps = line([30e-12], entry=0.5e-9, leave=1.0e-9, repeat=1.5e-9)
    assert tdc.stage_delay(time, taps, 0.4e-9)[0] == pytest.approx(30e-12, rel=0.01)
    assert tdc.stage_delay(time, taps, 1.9e-9)[0] == pytest.approx(60e-12, rel=0.01)


def test_stage_delay_refuses_a_skipped_stage():
    time, taps = line([38e-12])
    with pytest.raises(spice.SimulationError):
        tdc.stage_delay(time, taps[:3] + taps[4:], 0.9e-9)


def test_stage_delay_refuses_a_falling_phase():
    time, taps = line([38e-12])
    with pytest.raises(spice.SimulationError):
        tdc.stage_delay(time, taps, 1.3e-9)


def test_stage_delay_refuses_a_still_line():
    time, taps = line([38e-12])
    with pytest.raises(spice.SimulationError):
        tdc.stage_delay(time, taps, 2.0e-9)
    with pytest.raises(spice.SimulationError):
        tdc.stage_delay(time, [numpy.full_like(time, 1.7)] * tdc.STAGES, 0.0)


def test_stage_delay_refuses_too_few_stages():
    time, taps = line([38e-12], leave=1.1e-9)
    with pytest.raises(spice.SimulationError):
        tdc.stage_delay(time, taps, 0.9e-9)


def test_measured_edge_before_and_after_ref():
    edges = numpy.arange(0, 10) * PERIOD
    assert tdc.measured_edge(edges, 3 * PERIOD + 80e-12, PERIOD, SPACING) == pytest.approx(3 * PERIOD)
    assert tdc.measured_edge(edges, 3 * PERIOD - 100e-12, PERIOD, SPACING) == pytest.approx(3 * PERIOD)
    assert tdc.measured_edge(edges, 3 * PERIOD - 500e-12, PERIOD, SPACING) == pytest.approx(2 * PERIOD)


def test_measured_edge_ignores_a_moved_earlier_edge():
    edges = numpy.array([0, PERIOD, 2 * PERIOD + 50e-12, 3 * PERIOD, 4 * PERIOD])
    assert tdc.measured_edge(edges, 3 * PERIOD - 75e-12, PERIOD, SPACING) == pytest.approx(3 * PERIOD)


def test_measured_edge_refuses_missing_or_extra_edges():
    with pytest.raises(spice.SimulationError):
        tdc.measured_edge(numpy.array([0.0, PERIOD]), 3 * PERIOD, PERIOD, SPACING)
    with pytest.raises(spice.SimulationError):
        tdc.measured_edge(numpy.array([3 * PERIOD, 3 * PERIOD + 10e-12]), 3 * PERIOD, PERIOD, SPACING)


def test_last_edges():
    edges = [numpy.arange(0, 5) * PERIOD + k * SPACING for k in range(8)]
    found = tdc.last_edges(edges, 2 * PERIOD + 2.5 * SPACING)
    assert found[2] == pytest.approx(2 * PERIOD + 2 * SPACING)
    assert found[3] == pytest.approx(PERIOD + 3 * SPACING)
    with pytest.raises(spice.SimulationError):
        tdc.last_edges(edges, -1e-12)


def sweep_rows(step=38e-12, start=-120e-12, insertion=-130e-12, points=24):
    """Rows of an ideal line under one sel: the count is the whole steps past the insertion."""
    rows = []
    for index in range(points):
        elapsed = start + index * 7e-12
        count = int(numpy.floor((elapsed - insertion) / step))
        rows.append(dict(index=index, delay=index * 7e-12, reference=1e-9 * index, selection=0, elapsed=elapsed,
                         count=count, coarse=1, step=step))
    return rows


def test_fit_insertion_of_an_ideal_line():
    rows = sweep_rows()
    # a count that drops the remainder sits half a step behind on average
    assert tdc.fit(rows, 38e-12) == pytest.approx(-130e-12 + 19e-12, abs=3e-12)


def test_fit_leaves_out_a_full_line():
    step, insertion = 23e-12, -60e-12
    rows = []
    for index in range(40):
        elapsed = 100e-12 + index * 13e-12
        count = min(int(numpy.floor((elapsed - insertion) / step)), tdc.STAGES)
        rows.append(dict(index=index, elapsed=elapsed, count=count, coarse=1, step=step))
    assert sum(row["count"] == tdc.STAGES for row in rows) > 5
    assert tdc.fit(rows, step) == pytest.approx(insertion + step / 2, abs=3e-12)


def test_fit_refuses_a_falling_count_and_too_few_readings():
    rows = sweep_rows()
    for row in rows:
        row["elapsed"] = -row["elapsed"]
    with pytest.raises(spice.SimulationError):
        tdc.fit(rows, 38e-12)
    with pytest.raises(spice.SimulationError):
        tdc.fit(sweep_rows(points=3), 38e-12)


def test_fine_step_is_the_mean_over_samples():
    rows = sweep_rows()
    for index, row in enumerate(rows):
        row["step"] = 38e-12 + (1 if index % 2 else -1) * 1e-12
    assert tdc.fine_step(rows) == pytest.approx(38e-12)
    with pytest.raises(spice.SimulationError):
        tdc.fine_step(rows[:2])


def with_readings(rows, step, insertion):
    for row in rows:
        row["reading"] = row["reference"] - row["elapsed"] + insertion + row["count"] * step
    return rows


def test_monotonic_errors_of_an_ideal_sweep_across_a_sel_change():
    step, insertion = 38e-12, -111e-12
    rows = sweep_rows(step)
    for row in rows[12:]:
        row["selection"] = 1
        row["elapsed"] -= SPACING
        row["count"] = int(numpy.floor((row["elapsed"] + 130e-12) / step))
    assert tdc.monotonic_errors(with_readings(rows, step, insertion), step) == 0


def test_monotonic_errors_counts_falls():
    step, insertion = 38e-12, -111e-12
    rows = sweep_rows(step)
    rows[10]["count"] += 1
    assert tdc.monotonic_errors(with_readings(rows, step, insertion), step) == 1
    rows = sweep_rows(step)
    for row in rows[12:]:
        row["selection"] = 1
        row["elapsed"] -= SPACING
        row["count"] = int(numpy.floor((row["elapsed"] + 130e-12) / step)) - 2
    assert tdc.monotonic_errors(with_readings(rows, step, insertion), step) == 1


def test_monotonic_errors_refuses_an_unordered_sweep():
    rows = with_readings(sweep_rows(), 38e-12, -111e-12)
    rows[3], rows[4] = rows[4], rows[3]
    with pytest.raises(spice.SimulationError):
        tdc.monotonic_errors(rows, 38e-12)


def test_coarse_fit_finds_a_late_sampling_moment():
    edges = [numpy.arange(0, 40) * PERIOD + k * SPACING for k in range(8)]
    rows = []
    for index in range(16):
        reference = (3 + 2 * index) * PERIOD + 0.25 * SPACING + index * 14.6e-12
        coarse = int(numpy.argmax(tdc.last_edges(edges, reference + 240e-12)))
        rows.append(dict(reference=reference, edges=edges, coarse=coarse))
    offset, wrong = tdc.coarse_fit(rows, PERIOD)
    assert wrong == 0
    assert offset == pytest.approx(-240e-12, abs=8e-12)
    rows[5]["coarse"] = (rows[5]["coarse"] + 4) % 8
    assert tdc.coarse_fit(rows, PERIOD)[1] == 1


def test_line_reach_of_a_known_line():
    # the count leaves zero 34 ps after the coarse boundary, so the line fills STAGES steps later
    step = 29.5e-12
    assert tdc.line_reach(34e-12 + step / 2, step) == pytest.approx(34e-12 + tdc.STAGES * step, abs=0.1e-12)
    assert tdc.line_reach(-20e-12 + 11.5e-12, 23e-12) == pytest.approx(-20e-12 + tdc.STAGES * 23e-12, abs=0.1e-12)
    with pytest.raises(spice.SimulationError):
        tdc.line_reach(10e-12, 0.0)
    with pytest.raises(spice.SimulationError):
        tdc.line_reach(10e-12, float("nan"))


def ports_text(fine, coarse=8, continued=False):
    names = ["vdd", "vss", "ref"] + ["ph%d" % k for k in range(8)] + ["sel0", "sel1", "sel2", "window"]
    names += ["coarse%d" % k for k in range(coarse)]
    if continued:
        return ".subckt tdc " + " ".join(names) + "\n+ " + " ".join(fine) + "\nXa a b c d e\n.ends tdc\n"
    return "* tdc\n.subckt tdc " + " ".join(names + fine) + "\nXa a b c d e\n.ends tdc\n"


def test_netlist_stages_counts_fine_ports():
    assert tdc.netlist_stages(ports_text(["fine%d" % i for i in range(24)])) == 24
    assert tdc.netlist_stages(ports_text(["fine%d" % i for i in range(32)], continued=True)) == 32


def test_netlist_stages_refuses_gaps_swaps_and_missing_subcircuits():
    with pytest.raises(spice.SimulationError):
        tdc.netlist_stages(ports_text(["fine0", "fine1", "fine3"]))
    with pytest.raises(spice.SimulationError):
        tdc.netlist_stages(ports_text(["fine1", "fine0", "fine2"]))
    with pytest.raises(spice.SimulationError):
        tdc.netlist_stages(ports_text([]))
    with pytest.raises(spice.SimulationError):
        tdc.netlist_stages(ports_text(["fine0"]).replace("subckt tdc", "subckt tdc_other"))
    with pytest.raises(spice.SimulationError):
        tdc.netlist_stages(ports_text(["fine0"]) * 2)


def test_netlist_is_the_generators_output_with_the_benchs_stages(tmp_path):
    written = tmp_path / "tdc.spice"
    subprocess.run([sys.executable, str(ROOT / "spice/generate_tdc.py"), str(written)], check=True,
                   capture_output=True)
    text = (ROOT / "spice/tdc.spice").read_text()
    assert written.read_text() == text
    assert "Written by spice/generate_tdc.py" in text
    assert tdc.netlist_stages(text) == tdc.STAGES


def test_every_multi_finger_device_carries_mult():
    devices = [line for line in (ROOT / "spice/tdc.spice").read_text().splitlines() if line.startswith("X")]
    fingered = [line for line in devices if re.search(r"\sm=(\d+)", line)]
    assert fingered
    for line in fingered:
        assert re.search(r"\smult=(\d+)", line), line
        assert re.search(r"\sm=(\d+)", line).group(1) == re.search(r"\smult=(\d+)", line).group(1), line


def test_spread_indices_span_the_sweep_evenly():
    assert tdc.spread_indices(16, 6) == [0, 3, 6, 9, 12, 15]
    assert tdc.spread_indices(16, 2) == [0, 15]
    assert tdc.spread_indices(6, 6) == [0, 1, 2, 3, 4, 5]


def test_spread_indices_refuses_more_samples_than_points_or_fewer_than_two():
    with pytest.raises(ValueError):
        tdc.spread_indices(16, 17)
    with pytest.raises(ValueError):
        tdc.spread_indices(16, 1)
