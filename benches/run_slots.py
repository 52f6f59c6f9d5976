"""One slot of the machine's cores for each ngspice run, shared by every bench on the machine."""

import contextlib
import fcntl
import os
import tempfile
import threading
import time
from pathlib import Path

# With about forty decks on eight cores each ran at a fifth of its speed, and the closed-loop decks at ff,
# the run's longest chain, set the whole run's time (design notes, Run slots). A slot is an flock on a
# file, so the kernel frees it when its holder dies; a waiting run holds a ticket, and the first ticket in
# order takes the next free slot.
FOLDER = Path(os.environ.get("KOSPHASE_RUN_SLOTS", Path(tempfile.gettempdir()) / ("kosphase_run_slots_%d" % os.getuid())))
COUNT = int(os.environ.get("KOSPHASE_RUN_SLOT_COUNT", len(os.sched_getaffinity(0))))
POLL_S = 0.2
# the corner whose closed-loop benches run the longest serial decks
LEAD_CORNER = "ff"

LEAD = 0
OTHER = 1
_rank = OTHER
_serial = 0
_serial_lock = threading.Lock()


def lead_at(corner_name):
    """At LEAD_CORNER the runs of this process take free slots before any other's."""
    global _rank
    _rank = LEAD if corner_name == LEAD_CORNER else OTHER


def ticket_name(rank, stamp, pid, serial):
    return "%d_%020d_%d_%d" % (rank, stamp, pid, serial)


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


def take_free(folder, count):
    """The open, locked descriptor of a free slot, or None."""
    for number in range(count):
        descriptor = os.open(folder / ("slot%d" % number), os.O_CREAT | os.O_RDWR, 0o666)
        try:
            fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            os.close(descriptor)
            continue
        return descriptor
    return None


@contextlib.contextmanager
def slot(folder=None, count=None, rank=None):
    """Hold one slot for the length of the block."""
    global _serial
    folder = Path(folder or FOLDER)
    count = count or COUNT
    queue = folder / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    with _serial_lock:
        _serial += 1
        serial = _serial
    ticket = queue / ticket_name(_rank if rank is None else rank, time.time_ns(), os.getpid(), serial)
    ticket.touch()
    descriptor = None
    try:
        while descriptor is None:
            order = waiting(queue)
            if order and order[0] == ticket.name:
                descriptor = take_free(folder, count)
            if descriptor is None:
                time.sleep(POLL_S)
    finally:
        ticket.unlink(missing_ok=True)
    try:
        yield
    finally:
        os.close(descriptor)
