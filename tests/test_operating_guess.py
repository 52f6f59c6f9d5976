import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import spice  # noqa: E402

TABLE = (" time           a              xtop.tail      vdd            time           v1#branch\n"
         " 0.0000000e+00  1.2500000e+00  9.0000000e-01  1.8000000e+00  0.0000000e+00  3.0000000e-04\n"
         " 2.0000000e-15  1.2400000e+00  9.1000000e-01  1.8000000e+00  2.0000000e-15  2.9000000e-04\n")


def test_first_row_gives_node_voltages_only(tmp_path):
    path = tmp_path / "operating_point.txt"
    path.write_text(TABLE)
    assert loop.read_operating_point(path) == {"a": 1.25, "xtop.tail": 0.9, "vdd": 1.8}


@pytest.mark.parametrize("text", ["", " time a\n", " time a b\n 0 1\n", " time a\n 0 x\n"])
def test_missing_or_garbled_operating_point_fails(tmp_path, text):
    path = tmp_path / "operating_point.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        loop.read_operating_point(path)


def test_nodesets_leave_out_held_and_source_nodes():
    deck = ".ic v(xtop.xpfd.reset_b)=0 v(ring_phase)=0.2\n.control\n.endc\n"
    nodes = {"a": 1.25, "xtop.xpfd.reset_b": 0.0, "ring_phase": 0.2, "vdd": 1.8, "run_logic": 1.8,
             "xtop.tail": 0.9}
    lines = loop.nodeset_lines(nodes, deck, per_line=1)
    assert lines == [".nodeset v(a)=1.25", ".nodeset v(xtop.tail)=0.9"]
