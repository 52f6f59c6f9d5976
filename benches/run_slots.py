"""Slots for ngspice runs, shared by every bench on the machine."""

import contextlib
import fcntl
import os
import sys
import tempfile
import threading
import time
from pathlib import Path

# With about forty decks on eight cores each ran at a fifth of its speed, and the closed-loop decks at ff,
# the run's longest chain, set the whole run's time (design notes, Run slots). A slot is an flock on a
# file, so the kernel frees it when its holder dies; a waiting run holds a ticket, and the first ticket in
# order takes the next free slot: the closed-loop decks at ff, then every bench's short decks, then the
# closed-loop decks at the other corners, each rank in the order its benches started.
FOLDER = Path(os.environ.get("KOSPHASE_RUN_SLOTS", Path(tempfile.gettempdir()) / ("kosphase_run_slots_%d" % os.getuid())))
CORES = len(os.sched_getaffinity(0))
# With one slot a core and no cap, the closed-loop decks, each up to an hour long, held every slot for 15
# minutes, and the ring bench's short decks waited up to three minutes each and ran past its 30 minutes
# (design notes, Run slots). So the closed-loop decks at the other corners hold at most LONG_COUNT slots.
COUNT = int(os.environ.get("KOSPHASE_RUN_SLOT_COUNT", CORES * 3 // 2))
LONG_COUNT = max(1, CORES - 2)
POLL_S = 0.2
# the corner whose closed-loop benches run the longest serial decks
LEAD_CORNER = "ff"
# Beside the flow's four threads a lead deck at niceness 0 had two thirds of a core (design notes, Run
# slots). Only root may lower a niceness; elsewhere the lead decks keep their own.
LEAD_NICENESS = -5

LEAD = 0
SHORT = 1
LONG = 2
_rank = SHORT
# A bench's runs keep the place of its start. In the order that runs came, the ring bench's decks, one after
# another, each queued behind the spacing samples started since the last, and it passed its 30 minutes in
# the project's CI (design notes, Run slots).
BENCH_STARTED_NS = time.time_ns()
_serial = 0
_refused = False
_serial_lock = threading.Lock()


def closed_loop_at(corner_name):
    """The runs of a closed-loop bench: first in line at LEAD_CORNER, last elsewhere."""
    global _rank
    _rank = LEAD if corner_name == LEAD_CORNER else LONG


def started(pid):
    """Give a run of this process that has just started its rank's niceness. Returns False where the
    system refused it."""
    if _rank != LEAD:
        return True
    try:
        os.setpriority(os.PRIO_PROCESS, pid, LEAD_NICENESS)
    except PermissionError:
        global _refused
        if not _refused:
            print("run slots: niceness %d refused, so the lead decks keep their own" % LEAD_NICENESS, file=sys.stderr)
            _refused = True
        return False
    return True


def ticket_name(rank, stamp, pid, serial):
    return "%d_%020d_%010d_%010d" % (rank, stamp, pid, serial)


def ticket_pid(name):
    parts = name.split("_")
    if len(parts) != 4 or not all(part.isdigit() for part in parts):
        raise ValueError("not a run ticket: %r" % name)
    return int(parts[2])


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def waiting(queue):
    """Tickets in the order they take slots; those of ended processes are removed."""
    names = []
    for name in os.listdir(queue):
        if alive(ticket_pid(name)):
            names.append(name)
        else:
            (queue / name).unlink(missing_ok=True)
    return sorted(names)


def take_free(folder, count, kind="slot"):
    """The open, locked descriptor of a free slot of the kind, or None."""
    for number in range(count):
        descriptor = os.open(folder / ("%s%d" % (kind, number)), os.O_CREAT | os.O_RDWR, 0o666)
        try:
            fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            os.close(descriptor)
            continue
        return descriptor
    return None


def take(folder, count, long_count, rank):
    """Descriptors of the slots a run of the rank needs, all locked, or None with none held."""
    held = []
    if rank == LONG:
        descriptor = take_free(folder, long_count, "long")
        if descriptor is None:
            return None
        held.append(descriptor)
    descriptor = take_free(folder, count)
    if descriptor is None:
        for other in held:
            os.close(other)
        return None
    return held + [descriptor]


@contextlib.contextmanager
def slot(folder=None, count=None, rank=None, long_count=None):
    """Hold one slot for the length of the block."""
    global _serial
    folder = Path(folder or FOLDER)
    count = count or COUNT
    long_count = long_count or LONG_COUNT
    rank = _rank if rank is None else rank
    queue = folder / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    with _serial_lock:
        _serial += 1
        serial = _serial
    ticket = queue / ticket_name(rank, BENCH_STARTED_NS, os.getpid(), serial)
    ticket.touch()
    held = None
    try:
        while held is None:
            order = waiting(queue)
            if order and order[0] == ticket.name:
                held = take(folder, count, long_count, rank)
            if held is None:
                time.sleep(POLL_S)
    finally:
        ticket.unlink(missing_ok=True)
    try:
        yield
    finally:
        for descriptor in held:
            os.close(descriptor)
