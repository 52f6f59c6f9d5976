import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import closed_loop  # noqa: E402


def bridged_inputs(lines):
    outputs = next(line for line in lines if line.startswith("aoutputs"))
    return outputs.split("] [")[0].removeprefix("aoutputs [").split()


def presets(code=2100, state=closed_loop.STATE_TRACK):
    return closed_loop.presets(9, code, [k * 6 for k in range(8)], 48, 10, 3, 4, state=state)


def test_lines_that_start_high_are_held_and_no_other():
    levels = closed_loop.start_levels(presets())
    lines = closed_loop.logic_lines(levels)
    bridged = bridged_inputs(lines)
    assert len(bridged) == len(closed_loop.LOGIC_OUTPUTS)
    for name, signal in zip(closed_loop.LOGIC_OUTPUTS, bridged):
        held = bool(levels.get(name)) and name not in ("lock", "loaded")
        assert signal == ("d_%s_held" % name if held else "d_%s" % name), name
        assert any(line.startswith("ahold_%s " % name) for line in lines) == held
    # code 2100: 32 thermometer cells and bins 2, 4 high; icp 3 sets icp0 and icp1; cp_en high in tracking
    assert "d_therm32_held" in bridged and "d_therm33" in bridged
    assert "d_bin2_held" in bridged and "d_bin0" in bridged
    assert "d_icp0_held" in bridged and "d_icp2" in bridged
    assert "d_cp_en_held" in bridged and "d_sel0" in bridged


def test_the_hold_is_high_from_the_start_and_falls_after_the_release():
    lines = closed_loop.logic_lines(closed_loop.start_levels(presets()))
    source = next(line for line in lines if line.startswith("Vhold"))
    values = source.split("pwl(")[1].rstrip(")").split()
    assert values[:2] == ["0", "{vdd}"]
    assert float(values[2]) == closed_loop.RELEASE_HOLD and values[3] == "{vdd}"
    assert float(values[4]) > closed_loop.RELEASE_HOLD and values[5] == "0"


def test_idle_presets_leave_cp_en_alone_and_no_levels_hold_nothing():
    bridged = bridged_inputs(closed_loop.logic_lines(closed_loop.start_levels(presets(state=closed_loop.STATE_IDLE))))
    assert "d_cp_en" in bridged and "d_run_held" in bridged
    plain = closed_loop.logic_lines()
    assert bridged_inputs(plain) == ["d_%s" % name for name in closed_loop.LOGIC_OUTPUTS]
    assert not any(line.startswith(("Vhold", "ahold")) for line in plain)
