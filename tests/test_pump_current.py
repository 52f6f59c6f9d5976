import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cycles  # noqa: E402
import spice  # noqa: E402

DECK = """* drain current signs
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
vdd vdd 0 1.8
vtail_up tail_up 0 0.9
vtail_down vdd tail_down 0
Xup tail_up 0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xdown tail_down vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
.control
op
print @m.xup.msky130_fd_pr__pfet_01v8[id] i(vtail_up) @m.xdown.msky130_fd_pr__nfet_01v8[id] i(vtail_down)
.endc
.end
"""


def test_up_current_goes_into_the_tail():
    assert cycles.pump_current([400e-6], [0.0])[0] == pytest.approx(400e-6)


def test_down_current_comes_out_of_the_tail():
    assert cycles.pump_current([0.0], [400e-6])[0] == pytest.approx(-400e-6)


def test_equal_currents_cancel():
    assert cycles.pump_current([400e-6, 1e-6], [400e-6, 1e-6]) == pytest.approx([0.0, 0.0])


def test_ngspice_gives_drain_currents_in_their_normal_direction(tmp_path):
    """The convention pump_current relies on: a PMOS sourcing into a meter and an NMOS sinking from one."""
    (tmp_path / "signs.sp").write_text(DECK.format(pdk=os.environ["PDK_ROOT"]))
    result = subprocess.run(["ngspice", "-b", "signs.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith(("@m.", "i(")):
            values[name.strip()] = float(value)
    up = values["@m.xup.msky130_fd_pr__pfet_01v8[id]"]
    down = values["@m.xdown.msky130_fd_pr__nfet_01v8[id]"]
    # a PMOS sourcing current out of its drain into vtail_up: the meter's current is positive
    assert up > 10e-6 and values["i(vtail_up)"] == pytest.approx(up, rel=1e-3)
    # an NMOS sinking current into its drain through vtail_down
    assert down > 10e-6 and values["i(vtail_down)"] == pytest.approx(down, rel=1e-3)


# START CODE

def test_corrected_code_moves_a_fast_ring_down_by_the_frequency_error_over_the_gain():
    assert cycles.corrected_code(2144, 822.66e6, 800e6, 112.5e3) == 2144 - 201
    assert cycles.corrected_code(1846, 790e6, 800e6, 100e3) == 1946


def test_corrected_code_stays_inside_the_dac():
    assert cycles.corrected_code(100, 900e6, 800e6, 100e3) == 0
    assert cycles.corrected_code(4000, 700e6, 800e6, 100e3) == 4095


@pytest.mark.parametrize("frequency, gain", [(0.0, 1e5), (8e8, 0.0), (float("nan"), 1e5), (8e8, -1e5)])
def test_corrected_code_refuses_a_garbled_frequency_or_gain(frequency, gain):
    with pytest.raises(ValueError):
        cycles.corrected_code(2000, frequency, 8e8, gain)


def tap_table(frequency, stop=100e-9):
    time = numpy.arange(0, stop, 5e-12)
    return {"time": time, "v(xtop.tap0)": 0.9 + 0.9 * numpy.sin(2 * numpy.pi * frequency * time)}


def test_start_frequency_reads_the_ring_at_tap0():
    assert cycles.start_frequency(tap_table(822.66e6), 1.8) == pytest.approx(822.66e6, rel=1e-3)
    assert cycles.start_frequency(tap_table(400e6), 1.8) == pytest.approx(400e6, rel=1e-3)


def test_start_frequency_fails_without_edges_in_its_window():
    with pytest.raises(spice.SimulationError):
        cycles.start_frequency(tap_table(800e6, stop=cycles.START_WINDOW[0] + 0.5e-9), 1.8)


def test_start_frequency_leaves_out_the_start():
    table = tap_table(800e6)
    early = table["time"] < cycles.START_WINDOW[0] - 2e-9
    table["v(xtop.tap0)"] = numpy.where(early, 0.9 + 0.9 * numpy.sin(2 * numpy.pi * 900e6 * table["time"]), table["v(xtop.tap0)"])
    assert cycles.start_frequency(table, 1.8) == pytest.approx(800e6, rel=2e-3)


def test_in_situ_zero_from_errors_and_charges():
    slope = 600e-6
    errors = numpy.array([-20e-12, -25e-12, -30e-12])
    charges = slope * (errors + 34e-12)
    assert cycles.in_situ_zero(errors, charges, slope) == pytest.approx(-34e-12, abs=1e-15)
    # positive charge at these errors puts the zero below them, negative charge above
    assert cycles.in_situ_zero(errors, charges, slope) < errors.min()
    assert cycles.in_situ_zero(errors, -charges, slope) > errors.max()
    # half the slope doubles the distance from the mean error
    far = cycles.in_situ_zero(errors, charges, slope / 2)
    assert far - errors.mean() == pytest.approx(2 * (-34e-12 - errors.mean()), rel=1e-9)


def test_in_situ_zero_refuses_garbled_input():
    with pytest.raises(spice.SimulationError):
        cycles.in_situ_zero([1e-12], [1e-15], 600e-6)
    with pytest.raises(spice.SimulationError):
        cycles.in_situ_zero([1e-12, float("nan")], [1e-15, 2e-15], 600e-6)
    with pytest.raises(spice.SimulationError):
        cycles.in_situ_zero([1e-12, 2e-12], [1e-15], 600e-6)
    with pytest.raises(ValueError):
        cycles.in_situ_zero([1e-12, 2e-12], [1e-15, 2e-15], -600e-6)
