"""Cores shared by every simulation on the machine."""
from __future__ import annotations

import contextlib
import fcntl
import os
import random
import sys
import threading
import time
from pathlib import Path

POLL_S = 0.2
# its own generator, so that taking a core leaves every seeded draw alone
_ORDER = random.Random()


class CoresError(RuntimeError):
    """The pool of cores could not be used."""


def count() -> int:
    """The cores this process may run on (not nproc, which follows OMP_NUM_THREADS)."""
    return len(os.sched_getaffinity(0))


def pool_dir() -> Path:
    """One lock file a core and a queue of waiting runs, shared by every bench,
    configuration and fault copy that runs at once; WENDQS_CORES moves it."""
    return Path(os.environ.get("WENDQS_CORES") or f"/tmp/wendqs-cores-{os.getuid()}")


def _try_lock(path: Path, mode: int = fcntl.LOCK_EX) -> int | None:
    fd = os.open(path, os.O_CREAT | os.O_RDWR, 0o666)
    try:
        fcntl.flock(fd, mode | fcntl.LOCK_NB)
    except BlockingIOError:
        os.close(fd)
        return None
    return fd


def lead_default() -> bool:
    """Whether this process's runs are a lead bench's: WENDQS_LEAD=1, set by
    the bench with the longest chain of a sign-off run (the lane), and
    inherited by its workers."""
    v = os.environ.get("WENDQS_LEAD", "")
    if v not in ("", "0", "1"):
        raise CoresError(f"WENDQS_LEAD={v!r}: 0 or 1")
    return v == "1"


def _join_queue(queue: Path, whole: bool, lead: bool = False) -> tuple[int, str]:
    """A locked ticket in the queue, named by its class (0 whole, 1 lead,
    2 the rest) and its arrival, so that names sort in the order of service.
    It is locked before it is published, so no other run can take it for a
    dead one."""
    cls = 0 if whole else 1 if lead else 2
    name = f"{cls}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    draft = queue / f".{name}"
    fd = _try_lock(draft)
    if fd is None:
        raise CoresError(f"ticket {draft} is locked already")
    os.rename(draft, queue / name)
    return fd, name


def _ahead(queue: Path, name: str, count_all: bool = False) -> int:
    """Live tickets that came before this one (dead ones are cleared); without
    count_all it stops at the first, so 0 means first in the queue."""
    ahead = 0
    for other in sorted(p.name for p in queue.iterdir() if not p.name.startswith(".")):
        if other >= name:
            break
        fd = _try_lock(queue / other, fcntl.LOCK_SH)
        if fd is None:
            ahead += 1
            if not count_all:
                break
            continue
        with contextlib.suppress(FileNotFoundError):
            (queue / other).unlink()
        os.close(fd)
    return ahead


def _first_in_queue(queue: Path, name: str) -> bool:
    """Whether no live ticket came before this one; dead ones are cleared."""
    return _ahead(queue, name) == 0


def wait_message(ahead: int, folder: Path) -> str:
    """What a run prints, once, when it has to wait for the pool."""
    runs = "run" if ahead == 1 else "runs"
    return f"waiting for a core of the pool at {folder}: {ahead} {runs} ahead in the queue"


@contextlib.contextmanager
def take(most: int = 1, size: int | None = None, folder: Path | None = None,
         whole: bool = False, lead: bool | None = None, say=None):
    """Hold one of the pool's cores and up to most - 1 more that are free at
    that moment; yields how many.  Runs are served in the order they asked,
    so none waits behind later ones.  With whole, the run goes ahead of every
    single run waiting and, at the head of the queue, keeps taking cores until
    it holds most (or the whole pool) before it starts, so that a
    multi-threaded tool or a bench of short runs gets its cores on a busy
    machine.  A lead run (lead, or by default WENDQS_LEAD=1) goes ahead of
    the other single runs waiting, behind the whole takes.  A lock dies with
    its process, so a killed run frees its cores and its place.  A run that
    has to wait says so once through say (stderr by default), with the number
    of runs ahead of it."""
    size = count() if size is None else size
    lead = lead_default() if lead is None else lead
    folder = pool_dir() if folder is None else Path(folder)
    if most < 1 or size < 1:
        raise CoresError(f"take up to {most} of {size} cores")
    most = min(most, size)
    need = most if whole else 1
    queue = folder / "queue"
    try:
        queue.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise CoresError(f"no pool of cores at {folder}: {e}") from e
    slots = [folder / f"core{k}" for k in range(size)]
    held: list[int] = []
    # stderr, so that a bench's printed figures read the same whether it waited
    say = (lambda text: print(text, file=sys.stderr, flush=True)) if say is None else say
    ticket, name = _join_queue(queue, whole, lead)
    waited = False
    try:
        while True:
            if _first_in_queue(queue, name):
                for path in _ORDER.sample(slots, len(slots)):
                    if len(held) == most:
                        break
                    fd = _try_lock(path)
                    if fd is not None:
                        held.append(fd)
                if len(held) >= need:
                    break
            if not waited:
                say(wait_message(_ahead(queue, name, count_all=True), folder))
                waited = True
            time.sleep(POLL_S * (0.5 + _ORDER.random()))
        with contextlib.suppress(FileNotFoundError):
            (queue / name).unlink()
        os.close(ticket)
        ticket = None
        yield len(held)
    finally:
        if ticket is not None:
            with contextlib.suppress(FileNotFoundError):
                (queue / name).unlink()
            os.close(ticket)
        for fd in held:
            fcntl.flock(fd, fcntl.LOCK_UN)
            os.close(fd)


def core(size: int | None = None, folder: Path | None = None, say=None):
    """One core of the pool for one simulation."""
    return take(1, size, folder, say=say)
