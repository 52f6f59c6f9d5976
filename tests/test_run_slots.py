import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import run_slots  # noqa: E402


def hold(folder, count, rank, events, name, release):
    with run_slots.slot(folder, count, rank):
        events.append(name)
        release.wait(5)


def start(folder, count, rank, events, name, release):
    thread = threading.Thread(target=hold, args=(folder, count, rank, events, name, release))
    thread.start()
    return thread


def settle():
    time.sleep(4 * run_slots.POLL_S)


def test_no_more_runs_than_slots(tmp_path):
    events, release = [], threading.Event()
    threads = [start(tmp_path, 2, run_slots.OTHER, events, name, release) for name in "abc"]
    settle()
    assert len(events) == 2
    release.set()
    for thread in threads:
        thread.join(5)
    assert sorted(events) == ["a", "b", "c"]


def test_lead_run_takes_the_next_slot_before_an_earlier_one(tmp_path):
    events = []
    first, later = threading.Event(), threading.Event()
    holder = start(tmp_path, 1, run_slots.OTHER, events, "holder", first)
    settle()
    other = start(tmp_path, 1, run_slots.OTHER, events, "other", later)
    settle()
    lead = start(tmp_path, 1, run_slots.LEAD, events, "lead", later)
    settle()
    first.set()
    holder.join(5)
    settle()
    assert events == ["holder", "lead"]
    later.set()
    for thread in (other, lead):
        thread.join(5)
    assert events == ["holder", "lead", "other"]


def test_runs_of_one_rank_take_slots_in_turn(tmp_path):
    events = []
    first, later = threading.Event(), threading.Event()
    holder = start(tmp_path, 1, run_slots.LEAD, events, "holder", first)
    settle()
    threads = []
    for name in ("one", "two"):
        threads.append(start(tmp_path, 1, run_slots.LEAD, events, name, later))
        settle()
    first.set()
    holder.join(5)
    later.set()
    for thread in threads:
        thread.join(5)
    assert events == ["holder", "one", "two"]


def test_ticket_of_an_ended_process_is_removed(tmp_path):
    ended = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    pid = int(ended.stdout)
    queue = tmp_path / "queue"
    queue.mkdir()
    (queue / run_slots.ticket_name(run_slots.LEAD, 0, pid, 1)).touch()
    with run_slots.slot(tmp_path, 1, run_slots.OTHER):
        pass
    assert list(queue.iterdir()) == []


def test_slot_of_a_killed_holder_is_freed(tmp_path):
    benches = Path(run_slots.__file__).parent
    code = ("import sys, time; sys.path.insert(0, %r); import run_slots\n"
            "with run_slots.slot(%r, 1):\n    print('held', flush=True); time.sleep(60)" % (str(benches), str(tmp_path)))
    holder = subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline().strip() == "held"
    assert run_slots.take_free(tmp_path, 1) is None
    holder.kill()
    holder.wait()
    descriptor = run_slots.take_free(tmp_path, 1)
    assert descriptor is not None


def test_garbled_ticket_fails(tmp_path):
    queue = tmp_path / "queue"
    queue.mkdir()
    (queue / "stray_file").touch()
    with pytest.raises(ValueError):
        run_slots.waiting(queue)


def test_lead_only_at_the_lead_corner():
    try:
        run_slots.lead_at("tt")
        assert run_slots._rank == run_slots.OTHER
        run_slots.lead_at(run_slots.LEAD_CORNER)
        assert run_slots._rank == run_slots.LEAD
    finally:
        run_slots.lead_at("tt")
