import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402


def test_header_takes_the_passives_against_the_transistors():
    text = crossings.header("ss_passives_low", crossings.CROSSINGS["ss_passives_low"], "method=trap")
    assert "parameters_fet_ss.spice" in text and "corners/ss.spice" in text
    assert "parameters_res_low.spice" in text and "parameters_cap_low.spice" in text
    assert "rescap/res_low__cap_low.spice" in text and "rescap/res_low__cap_low__lin.spice" in text
    assert "high" not in text.split("\n", 1)[1] and "parameters_fet_ff" not in text
    assert ".temp 125\n" in text and ".param vdd=1.71\n" in text and ".option seed=1 method=trap\n" in text
    high = crossings.header("ff_passives_high", crossings.CROSSINGS["ff_passives_high"], "")
    assert "parameters_fet_ff.spice" in high and "rescap/res_high__cap_high.spice" in high
    assert ".temp -40\n" in high and ".param vdd=1.89\n" in high and "low" not in high.split("\n", 1)[1]


def test_unknown_process_or_passives_raise():
    with pytest.raises(crossings.CrossingError):
        crossings.header("x", {"process": "nokit", "vdd": 1.8, "temp": 27, "passives": "low"}, "")
    with pytest.raises(crossings.CrossingError):
        crossings.header("x", {"process": "ss", "vdd": 1.8, "temp": 27, "passives": "lowest"}, "")


def test_rows_hold_only_every_corner_rows():
    limits = {"spec": [{"name": "band_low", "figure": "tuning.f_low_mhz", "max": 600},
                       {"name": "band_high", "figure": "tuning.f_high_mhz", "min": 800},
                       {"name": "count_tt", "figure": "tuning.count", "max": 0, "corners": ["tt"]},
                       {"name": "other", "figure": "ring.f_low_mhz", "max": 1}]}
    assert crossings.rows_of(limits, "tuning") == [("band_low", "f_low_mhz", None, 600),
                                                   ("band_high", "f_high_mhz", 800, None)]
    assert crossings.rows_of(limits, "pfd") == []


def test_judge_minimum_and_maximum_both_ways():
    rows = [("band_low", "f_low_mhz", None, 600), ("band_high", "f_high_mhz", 800, None)]
    verdicts = crossings.judge(rows, {"f_low_mhz": 601.0, "f_high_mhz": 799.0})
    assert [verdict.split()[0] for _, _, _, verdict in verdicts] == ["missed", "missed"]
    verdicts = crossings.judge(rows, {"f_low_mhz": 599.0, "f_high_mhz": 801.0})
    assert [verdict.split()[0] for _, _, _, verdict in verdicts] == ["met", "met"]
    verdicts = crossings.judge(rows, {"f_low_mhz": 500.0})
    assert verdicts[1][3] == "missed (no figure)"


def test_figures_parse_and_an_empty_output_raises():
    assert crossings.parse_figures("note\nf_low_mhz = 498.15\ngain = -1.5e3\n") == {"f_low_mhz": 498.15, "gain": -1500.0}
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures("lane 3 has only 1 edges\n")


def test_a_failed_run_is_reported_as_not_run():
    lines, good = crossings.report("ss_passives_low", "tdc", 1, "", "ngspice failed\n", [])
    assert not good and "did not run" in lines[0]
    lines, good = crossings.report("ss_passives_low", "tuning", 0, "f_low_mhz = 650\n", "",
                                   [("band_low", "f_low_mhz", None, 600)])
    assert not good and "missed" in lines[-1]


def test_every_listed_bench_has_a_cell_schematic():
    import tomllib
    config = tomllib.loads(crossings.CONFIG.read_text())
    cells = crossings.bench_cells(config)
    for bench in crossings.BENCHES:
        command, schematic = cells[bench]
        assert command == "python3 benches/%s.py" % bench
        assert (crossings.ROOT / schematic).exists()


def test_unknown_crossing_raises():
    with pytest.raises(crossings.CrossingError):
        crossings.main(["nokit_corner", "--benches", "divider"])
    with pytest.raises(crossings.CrossingError):
        crossings.main(["ss_passives_low", "--benches", "logic"])
