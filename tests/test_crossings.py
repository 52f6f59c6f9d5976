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


def test_figures_parse_and_an_empty_output_raises():
    assert crossings.parse_figures("note\nf_low_mhz = 498.15\ngain = -1.5e3\n") == {"f_low_mhz": 498.15, "gain": -1500.0}
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures("lane 3 has only 1 edges\n")


def test_a_failed_run_is_reported_as_not_run():
    lines, good = crossings.report("ss_passives_low", "tdc", 1, "f = 1\n", "ngspice failed\n")
    assert not good and "did not run" in lines[0]
    lines, good = crossings.report("ss_passives_low", "tdc", 0, "no figures\n", "")
    assert not good
    lines, good = crossings.report("ss_passives_low", "tuning", 0, "f_low_mhz = 650\n", "")
    assert good and lines == ["ss_passives_low tuning f_low_mhz = 650"]


def test_every_listed_bench_has_a_cell_schematic():
    import tomllib
    config = tomllib.loads(crossings.CONFIG.read_text())
    cells = crossings.bench_cells(config)
    for bench in crossings.BENCHES:
        command, schematic = cells[bench]
        script = {"dac": "tuning.py --dac"}.get(bench, "%s.py" % bench)
        assert command == "python3 benches/%s" % script
        assert (crossings.ROOT / schematic).exists()


def test_unknown_crossing_raises():
    with pytest.raises(crossings.CrossingError):
        crossings.main(["nokit_corner", "--benches", "divider"])
    with pytest.raises(crossings.CrossingError):
        crossings.main(["ss_passives_low", "--benches", "logic"])
