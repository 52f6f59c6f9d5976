import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import phase_model as bench  # noqa: E402
import spice  # noqa: E402

RAW = """Title: * noise
Date: Mon Dec 21 06:01:11  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 7
No. Points: 2
Variables:
	0	frequency	frequency grid=3
	1	inoise_spectrum	voltage-density
	2	onoise.m.xbias.xcore.msky130_fd_pr__nfet_01v8	voltage-density
	3	onoise.m.xbias.xcore.msky130_fd_pr__nfet_01v8.1overf	voltage-density
	4	onoise_r.xbias.xresistor.x0.rbody	voltage-density
	5	onoise.m.xdac.xcell1.msky130_fd_pr__pfet_01v8	voltage-density
	6	onoise_spectrum	voltage-density
Values:
 0	1.000000e+03
	1.0e-09
	3.0e-12
	2.9e-12
	4.0e-12
	1.0e-12
	5.1e-12

 1	1.000000e+04
	1.0e-09
	1.0e-12
	0.5e-12
	2.0e-12
	1.0e-12
	2.4e-12

"""


def write_raw(tmp_path, text=RAW):
    path = tmp_path / "noise.raw"
    path.write_text(text)
    return path


def test_raw_file_reads_every_vector(tmp_path):
    plot = bench.read_raw(write_raw(tmp_path))[0]
    assert plot["frequency"] == pytest.approx([1e3, 1e4])
    assert plot["onoise_r.xbias.xresistor.x0.rbody"] == pytest.approx([4e-12, 2e-12])


def test_contributions_sum_device_totals_by_block(tmp_path):
    plot = bench.read_raw(write_raw(tmp_path))[0]
    sums = bench.contributions(plot, {"bias": ["xbias."], "dac": ["xdac."]})
    # the device's 1/f part is already in its total, and the resistor counts
    assert sums["bias"] == pytest.approx([9e-24 + 16e-24, 1e-24 + 4e-24])
    assert sums["dac"] == pytest.approx([1e-24, 1e-24])


def test_contributions_refuse_a_block_with_no_source(tmp_path):
    plot = bench.read_raw(write_raw(tmp_path))[0]
    with pytest.raises(spice.SimulationError):
        bench.contributions(plot, {"pump": ["xpump."]})


def test_raw_file_refuses_a_file_with_no_plot(tmp_path):
    with pytest.raises(spice.SimulationError):
        bench.read_raw(write_raw(tmp_path, "garbled\n"))


def test_raw_file_refuses_a_cut_file(tmp_path):
    with pytest.raises((ValueError, spice.SimulationError)):
        bench.read_raw(write_raw(tmp_path, RAW[:RAW.index(" 1\t1.000000e+04")]))


def test_stage_devices_come_from_the_ring_netlist():
    found = bench.netlist_devices(spice.BLOCKS / "ring.spice", list(bench.STAGE_DEVICES))
    model, sizes = found["xp_x0"]
    assert model == "sky130_fd_pr__pfet_01v8"
    assert "mult=5" in sizes and "m=5" in sizes and "$" not in sizes


def test_stage_devices_refuse_a_netlist_without_them(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text(".subckt ring tail vss en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7\n.ends ring\n")
    with pytest.raises(spice.SimulationError):
        bench.netlist_devices(path, list(bench.STAGE_DEVICES))


def test_kick_times_step_through_the_cycle():
    nodes, tails, stop = bench.kick_times(1.25e-9)
    phases = (numpy.array(nodes) / 1.25e-9) % 1
    assert len(nodes) == bench.NODE_KICKS and len(tails) == bench.TAIL_KICKS
    assert numpy.ptp(phases) > 0.9
    assert len(numpy.unique(numpy.round(phases, 4))) == bench.NODE_KICKS
    assert stop > tails[-1]


def test_pulses_carry_the_charge():
    text = bench.pulses([1e-9], 2e-15)
    values = numpy.array(text[4:-1].split(), dtype=float).reshape(-1, 2)
    assert numpy.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(2e-15)


# RING OPERATING POINT

def sweep_of(currents):
    frequencies = 2e8 + 4e11 * currents - 2e13 * currents ** 2
    volts = 0.6 + 300 * currents - 1e4 * currents ** 2
    return currents, frequencies, volts


def test_operating_point_known_answer():
    currents, frequencies, volts = sweep_of(numpy.geomspace(0.7e-3, 3.0e-3, 9))
    point = bench.operating_point(currents, frequencies, volts, 800e6)
    current = point["current"]
    assert 2e8 + 4e11 * current - 2e13 * current ** 2 == pytest.approx(800e6, rel=1e-9)
    assert point["ring_hz_per_amp"] == pytest.approx(4e11 - 4e13 * current, rel=1e-6)
    assert point["tail_resistance"] == pytest.approx(300 - 2e4 * current, rel=1e-6)
    assert point["tail_volts"] == pytest.approx(0.6 + 300 * current - 1e4 * current ** 2, rel=1e-9)


def test_operating_point_tells_600_from_800_mhz():
    sweep = sweep_of(numpy.geomspace(0.7e-3, 3.0e-3, 9))
    low = bench.operating_point(*sweep, 600e6)
    high = bench.operating_point(*sweep, 800e6)
    assert low["current"] < high["current"]
    assert low["ring_hz_per_amp"] > high["ring_hz_per_amp"]


def test_operating_point_refuses_a_target_outside_the_sweep():
    with pytest.raises(ValueError):
        bench.operating_point(*sweep_of(numpy.geomspace(0.7e-3, 1.0e-3, 5)), 800e6)


def test_operating_point_refuses_a_falling_frequency():
    currents, frequencies, volts = sweep_of(numpy.geomspace(0.7e-3, 3.0e-3, 9))
    frequencies[4] = frequencies[2]
    with pytest.raises(ValueError):
        bench.operating_point(currents, frequencies, volts, 800e6)


# RING NOISE SUM

def flat_kicks(node, tail):
    phases = numpy.arange(16) / 16
    return {"node_phases": phases, "node_sensitivity": numpy.full(16, node), "tail_sensitivity": tail,
            "delays": {"ph5": 0.3}, "bias_phase": phases}


def device_noise(white_of):
    return {name: (numpy.full(16, white_of.get(name, 0.0)), numpy.zeros(16)) for name in bench.STAGE_DEVICES}


def test_ring_sum_takes_eight_halves_of_stage_zero():
    white, flicker = bench.ring_growth(flat_kicks(2.0, 0.0), device_noise({"xn_x0": 3.0}))
    assert white == pytest.approx(8 * 4 * 3.0)
    assert flicker == 0


def test_pmos_charge_leaves_the_tail_as_it_enters_its_node():
    white, _ = bench.ring_growth(flat_kicks(2.0, -5.0), device_noise({"xp_x0": 1.0}))
    assert white == pytest.approx(8 * 49.0)
    nmos, _ = bench.ring_growth(flat_kicks(2.0, -5.0), device_noise({"xn_x0": 1.0}))
    assert nmos == pytest.approx(8 * 4.0)


# LOOP PARAMETERS FROM THE BLOCKS

def test_loop_takes_the_measured_pump_at_the_nominal_code():
    ring = {"ring_hz_per_amp": 3.8e11, "tail_capacitance": 4e-13, "tail_resistance": 150.0}
    supply = {"lsb": 2.5e-7, "pump_up": 440e-6, "pump_down": 460e-6}
    parameters, code = bench.parameters_for(ring, supply, 29e-12, 16)
    assert code == 5
    assert parameters.pump_amp == pytest.approx(450e-6)
    assert parameters.dac_hz_per_code == pytest.approx(3.8e11 * 2.5e-7)
    assert parameters.ratio == 16


def test_settling_run_setup_gives_the_model_its_loop():
    import behavioural
    volts = numpy.linspace(1.0, 1.3, 7)
    current = 1e-3 + 5e-3 * (volts - 1.0)
    frequency = 5e8 + 2e9 * (volts - 1.0)
    fit = behavioural.RingFit(volts, current, frequency, 4e-13, 30e-12)
    setup = {"fit": fit, "ring_gain": 4e11, "dac_gain": 1e5, "step": 29e-12, "shift": 3, "icp": 5}
    parameters = bench.setup_parameters(setup)
    assert parameters.tail_resistance_ohm == pytest.approx(200.0, rel=1e-6)
    assert parameters.pump_amp == pytest.approx(6 * 74.3e-6)
    assert parameters.tau_s == pytest.approx(200 * 4e-13, rel=1e-6)
    assert parameters.integral_shift == 3


# REFERENCE BUFFER

def test_probed_subcircuit_brings_out_its_inner_node():
    text = (spice.BLOCKS / "ref_buffer.spice").read_text()
    probe = bench.probed(text, "ref_buffer", "squared")
    assert probe.splitlines()[0] == ".subckt ref_buffer_probed vdd vss ref_in ref squared"
    assert probe.count("XMpin") == 1 and probe.rstrip().endswith(".ends")


def test_probed_refuses_a_missing_node_or_subcircuit():
    text = (spice.BLOCKS / "ref_buffer.spice").read_text()
    with pytest.raises(spice.SimulationError):
        bench.probed(text, "ref_buffer", "nowhere")
    with pytest.raises(spice.SimulationError):
        bench.probed(text, "nokit_buffer", "squared")


def test_edge_noise_known_answer():
    offsets = numpy.arange(4) * 10e-12
    sensitivity = {"squared": numpy.array([0.0, 2.0, 2.0, 0.0]), "ref": numpy.zeros(4)}
    found = {name: (numpy.zeros(4), numpy.zeros(4)) for name in bench.REFERENCE_DEVICES}
    found["xmnin"] = (numpy.full(4, 6.0), numpy.full(4, 9.0))
    variance, flicker = bench.edge_noise(sensitivity, found, offsets)
    assert variance == pytest.approx(2 * 4 * 6.0 / 2 * 10e-12)
    assert flicker == pytest.approx((2 * 2 * 3.0 * 10e-12) ** 2)
    found["xmpout"] = (numpy.full(4, 6.0), numpy.zeros(4))
    assert bench.edge_noise(sensitivity, found, offsets)[0] == pytest.approx(variance)


RESISTOR_RAW = """Title: * noise
Date: Mon Dec 21 08:40:00  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 1
Variables:
	0	frequency	frequency grid=3
	1	onoise.m.xband.xdiode.msky130_fd_pr__pfet_01v8	voltage-density
	2	onoise_r.xband.xfilter_resistor.x0.rbody	voltage-density
	3	onoise_r.xband.xfilter_resistor.x0.rbody_thermal	voltage-density
	4	onoise_r.xband.xfilter_resistor.x0.rbody_1overf	voltage-density
	5	onoise_spectrum	voltage-density
Values:
 0	1.000000e+03
	3.0e-12
	4.0e-12
	3.9e-12
	1.0e-12
	5.0e-12
"""


def test_contributions_count_a_kit_resistor_once_by_its_total(tmp_path):
    plot = bench.read_raw(write_raw(tmp_path, RESISTOR_RAW))[0]
    sums = bench.contributions(plot, {"band": ["xband."]})
    assert sums["band"] == pytest.approx([9e-24 + 16e-24])
