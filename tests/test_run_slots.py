import os
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import run_slots  # noqa: E402


def hold(folder, count, rank, events, name, release, long_count=None):
    with run_slots.slot(folder, count, rank, long_count):
        events.append(name)
        release.wait(5)


def start(folder, count, rank, events, name, release, long_count=None):
    thread = threading.Thread(target=hold, args=(folder, count, rank, events, name, release, long_count))
    thread.start()
    return thread


def settle():
    time.sleep(4 * run_slots.POLL_S)


def test_no_more_runs_than_slots(tmp_path):
    events, release = [], threading.Event()
    threads = [start(tmp_path, 2, run_slots.SHORT, events, name, release) for name in "abc"]
    settle()
    assert len(events) == 2
    release.set()
    for thread in threads:
        thread.join(5)
    assert sorted(events) == ["a", "b", "c"]


def order_behind_a_holder(folder, earlier_rank, later_rank):
    """Slots taken, in turn, by a holder, then a run of earlier_rank and a later one of later_rank."""
    events = []
    first, later = threading.Event(), threading.Event()
    holder = start(folder, 1, run_slots.SHORT, events, "holder", first)
    settle()
    earlier_run = start(folder, 1, earlier_rank, events, "earlier", later)
    settle()
    later_run = start(folder, 1, later_rank, events, "later", later)
    settle()
    first.set()
    holder.join(5)
    settle()
    taken_first = list(events)
    later.set()
    for thread in (earlier_run, later_run):
        thread.join(5)
    return taken_first, events


def test_lead_run_takes_the_next_slot_before_an_earlier_one(tmp_path):
    taken_first, events = order_behind_a_holder(tmp_path, run_slots.SHORT, run_slots.LEAD)
    assert taken_first == ["holder", "later"]
    assert events == ["holder", "later", "earlier"]


def test_short_run_takes_the_next_slot_before_an_earlier_long_one(tmp_path):
    taken_first, events = order_behind_a_holder(tmp_path, run_slots.LONG, run_slots.SHORT)
    assert taken_first == ["holder", "later"]
    assert events == ["holder", "later", "earlier"]


def test_long_run_waits_behind_an_earlier_short_one(tmp_path):
    taken_first, events = order_behind_a_holder(tmp_path, run_slots.SHORT, run_slots.LONG)
    assert taken_first == ["holder", "earlier"]
    assert events == ["holder", "earlier", "later"]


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
    with run_slots.slot(tmp_path, 1, run_slots.SHORT):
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


def test_closed_loop_ranks():
    try:
        run_slots.closed_loop_at("tt")
        assert run_slots._rank == run_slots.LONG
        run_slots.closed_loop_at(run_slots.LEAD_CORNER)
        assert run_slots._rank == run_slots.LEAD
    finally:
        run_slots._rank = run_slots.SHORT


def test_long_runs_leave_slots_to_short_ones(tmp_path):
    events, release = [], threading.Event()
    threads = []
    for name in ("long1", "long2"):
        threads.append(start(tmp_path, 3, run_slots.LONG, events, name, release, long_count=1))
        settle()
    threads.append(start(tmp_path, 3, run_slots.SHORT, events, "short", release, long_count=1))
    settle()
    assert events == ["long1", "short"]
    release.set()
    for thread in threads:
        thread.join(5)
    assert events == ["long1", "short", "long2"]


def test_lead_run_gets_the_lead_niceness():
    sleeper = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(30)"])
    try:
        run_slots.closed_loop_at(run_slots.LEAD_CORNER)
        if run_slots.started(sleeper.pid):
            assert os.getpriority(os.PRIO_PROCESS, sleeper.pid) == run_slots.LEAD_NICENESS
        else:
            assert os.geteuid() != 0
        run_slots.closed_loop_at("tt")
        before = os.getpriority(os.PRIO_PROCESS, sleeper.pid)
        assert run_slots.started(sleeper.pid)
        assert os.getpriority(os.PRIO_PROCESS, sleeper.pid) == before
    finally:
        run_slots._rank = run_slots.SHORT
        sleeper.kill()
        sleeper.wait()


def test_run_of_an_earlier_bench_goes_before_a_later_bench(tmp_path):
    events = []
    first, ours_done = threading.Event(), threading.Event()
    holder = start(tmp_path, 1, run_slots.SHORT, events, "holder", first)
    settle()
    benches = Path(run_slots.__file__).parent
    code = ("import sys; sys.path.insert(0, %r); import run_slots\n"
            "with run_slots.slot(%r, 1, run_slots.SHORT):\n    print('later bench', flush=True)" % (str(benches), str(tmp_path)))
    later_bench = subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, text=True)
    try:
        deadline = time.time() + 10
        while len(list((tmp_path / "queue").iterdir())) < 1 and time.time() < deadline:
            time.sleep(run_slots.POLL_S)
        ours = start(tmp_path, 1, run_slots.SHORT, events, "earlier bench", ours_done)
        settle()
        first.set()
        holder.join(5)
        settle()
        assert events == ["holder", "earlier bench"]
        assert later_bench.poll() is None
        ours_done.set()
        ours.join(5)
        assert later_bench.stdout.readline().strip() == "later bench"
        assert later_bench.wait(10) == 0
    finally:
        later_bench.kill()
        later_bench.wait()


def test_runs_of_one_bench_keep_their_order_past_nine():
    names = [run_slots.ticket_name(run_slots.SHORT, 5, 42, serial) for serial in (9, 10, 100)]
    assert sorted(names) == names
    assert run_slots.ticket_pid(names[1]) == 42
