import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import spice  # noqa: E402


class FakeCorner:
    def __init__(self, root, bench, netlist_text, name="tt", temp=27.0):
        self.name = name
        self.process = name
        self.vdd = 1.8
        self.temp = temp
        self.seed = ""
        self.folder = root / "spec" / bench / name
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = root / "header.spice"
        if not self.header.exists():
            self.header.write_text(".lib models tt\n")
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text(netlist_text)


def block_text(name):
    return (spice.BLOCKS / ("%s.spice" % name)).read_text()


def test_normalised_netlist_drops_comments_and_spacing_only():
    text = "* title\nXa  a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ why this size\n\n"
    assert loop.normalised_netlist(text) == "xa a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    assert loop.normalised_netlist(text) != loop.normalised_netlist(text.replace("w=1", "w=2"))


def test_benches_with_different_cells_of_the_same_circuits_get_one_key(tmp_path):
    # signoff's netlist holds the bench's own cell with its comments dropped
    loop_corner = FakeCorner(tmp_path, "loop", "* The cells of bench loop\n" + loop.normalised_netlist(block_text("tdc")))
    cycles_corner = FakeCorner(tmp_path, "cycles", "* ring\n" + block_text("ring"))
    assert loop.presets_key(loop_corner) == loop.presets_key(cycles_corner)


def test_a_changed_device_temperature_or_corner_changes_the_key(tmp_path):
    base = FakeCorner(tmp_path, "loop", block_text("tdc"))
    key = loop.presets_key(base)
    changed = FakeCorner(tmp_path, "cycles", block_text("ring").replace("w=8 ", "w=9 ", 1))
    assert loop.presets_key(changed) != key
    assert loop.presets_key(FakeCorner(tmp_path, "model", block_text("tdc"), temp=125.0)) != key
    assert loop.presets_key(FakeCorner(tmp_path, "loop", block_text("tdc"), name="ss")) != key


def test_presets_run_once_and_the_other_bench_reads_them(tmp_path, monkeypatch):
    runs = []

    def block_presets(corner):
        runs.append(corner.folder)
        return {"band": 9, "folder": str(corner.folder)}

    monkeypatch.setattr(loop, "block_presets", block_presets)
    monkeypatch.setattr(loop, "finish_presets", lambda corner, blocks: dict(blocks))
    first = FakeCorner(tmp_path, "loop", block_text("tdc"))
    second = FakeCorner(tmp_path, "cycles", block_text("ring"))
    setup, read = loop.shared_presets(first)
    again, read_again = loop.shared_presets(second)
    assert len(runs) == 1
    assert (read, read_again) == (False, True)
    assert again == setup
    assert runs[0].parent == tmp_path / "spec" / "presets"


def test_a_bench_that_asks_while_the_other_runs_them_waits(tmp_path, monkeypatch):
    runs = []
    release = threading.Event()

    def block_presets(corner):
        runs.append(corner.folder)
        release.wait(5)
        return {"band": 3}

    monkeypatch.setattr(loop, "block_presets", block_presets)
    monkeypatch.setattr(loop, "finish_presets", lambda corner, blocks: dict(blocks))
    corners = [FakeCorner(tmp_path, "loop", block_text("tdc")), FakeCorner(tmp_path, "cycles", block_text("ring"))]
    found = [None, None]

    def ask(index):
        found[index] = loop.shared_presets(corners[index])

    threads = [threading.Thread(target=ask, args=(index,)) for index in range(2)]
    for thread in threads:
        thread.start()
    release.set()
    for thread in threads:
        thread.join(10)
    # each step runs once, in whichever bench reaches it first, so neither bench read both
    assert len(runs) == 1
    assert [read for _, read in found] == [False, False] or sorted(read for _, read in found) == [False, True]
    assert found[0][0] == found[1][0] == {"band": 3}


def test_presets_of_another_circuit_in_the_folder_are_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "block_presets", lambda corner: {"band": 9})
    monkeypatch.setattr(loop, "finish_presets", lambda corner, blocks: dict(blocks))
    corner = FakeCorner(tmp_path, "loop", block_text("tdc"))
    loop.shared_presets(corner)
    kept = next((tmp_path / "spec" / "presets").glob("tt_*/setup.pickle"))
    import pickle
    stored = pickle.loads(kept.read_bytes())
    stored["key"] = "0" * 64
    kept.write_bytes(pickle.dumps(stored))
    with pytest.raises(spice.SimulationError):
        loop.shared_presets(corner)


def test_a_garbled_kept_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "block_presets", lambda corner: {"band": 9})
    monkeypatch.setattr(loop, "finish_presets", lambda corner, blocks: dict(blocks))
    corner = FakeCorner(tmp_path, "loop", block_text("tdc"))
    loop.shared_presets(corner)
    kept = next((tmp_path / "spec" / "presets").glob("tt_*/setup.pickle"))
    kept.write_bytes(b"not a pickle")
    with pytest.raises(Exception):
        loop.shared_presets(corner)


def test_the_second_step_runs_once_on_the_first_steps_result(tmp_path, monkeypatch):
    runs = []

    def finish_presets(corner, blocks):
        runs.append(corner.folder)
        return dict(blocks, zero_charge=5e-12)

    monkeypatch.setattr(loop, "block_presets", lambda corner: {"band": 9})
    monkeypatch.setattr(loop, "finish_presets", finish_presets)
    first = FakeCorner(tmp_path, "cycles", block_text("ring"))
    blocks, blocks_read = loop.shared_blocks(first)
    setup, read = loop.shared_presets(first)
    again, read_again = loop.shared_presets(FakeCorner(tmp_path, "loop", block_text("tdc")))
    assert (blocks, blocks_read) == ({"band": 9}, False)
    assert (read, read_again) == (False, True)
    assert setup == again == {"band": 9, "zero_charge": 5e-12}
    assert len(runs) == 1
