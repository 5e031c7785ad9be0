"""Content-keyed reuse of ngspice runs between benches.

The blocks, lane and dl benches run some of the same decks with the same
stimulus at a corner (the delay map, the end-to-end points, the decision
instants): signoff starts each bench in its own folder, so without reuse every
one of them is simulated two or three times.  A run's key is a SHA-256 over
what ngspice reads: the composed deck with every .include and .lib replaced
by the key of the file it names (its text with full-line comments dropped, so
that two benches' netlists that differ only in their title comment agree),
the .spiceinit lines, and the ngspice binary.  Files of the process kit are
keyed by path, size and modification time (they are read-only and large).

A finished run's outputs are kept under build/cache/spice/KEY/; a later run
with the same key copies them into its own folder and writes reused.txt there
naming the folder that ran it.  A lock file per key makes a second bench wait
while the first one simulates, so each run is simulated once.  A run that
fails is never kept.  A file that a deck includes and that cannot be found
makes the run uncacheable: it is then simulated as usual.
"""
from __future__ import annotations

import fcntl
import hashlib
import os
import re
import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.IGNORECASE)
INPUTS = ("run.sp", ".spiceinit", "stim.sp", "header.spice", "cells.spice")


class Uncacheable(Exception):
    """A run whose inputs cannot all be read."""


def _resolve(name: str, dirs: list[Path]) -> Path:
    p = Path(name.strip("\"'"))
    if p.is_absolute():
        if p.is_file():
            return p
        raise Uncacheable(f"no file {p}")
    for d in dirs:
        if (d / p).is_file():
            return d / p
    raise Uncacheable(f"no file {p} under {', '.join(str(d) for d in dirs)}")


def text_key(text: str, dirs: list[Path], kit: Path | None, seen: tuple = ()) -> str:
    """Key of a SPICE text: comment lines dropped, each included file by its own key."""
    h = hashlib.sha256()
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        m = INCLUDE.match(ln)
        if m:
            f = _resolve(m.group(2), dirs)
            h.update(f".{m.group(1).lower()} {file_key(f, dirs, kit, seen)}{m.group(3)}\n".encode())
        else:
            h.update((s + "\n").encode())
    return h.hexdigest()


def file_key(path: Path, dirs: list[Path], kit: Path | None, seen: tuple = ()) -> str:
    path = path.resolve()
    if kit is not None and kit in path.parents:
        st = path.stat()
        return hashlib.sha256(f"{path}:{st.st_size}:{st.st_mtime_ns}".encode()).hexdigest()
    if path in seen:
        raise Uncacheable(f"{path} includes itself")
    text = path.read_text(errors="replace")
    return text_key(text, [path.parent] + dirs, kit, seen + (path,))


def run_key(run_sp: Path, rundir: Path, search: list[Path], kit: Path | None,
            extra: str = "") -> str:
    """The key of the composed deck run_sp as ngspice would run it in rundir."""
    h = hashlib.sha256()
    h.update(text_key(run_sp.read_text(), [rundir] + search, kit).encode())
    init = rundir / ".spiceinit"
    if init.is_file():
        h.update(init.read_text().encode())
    h.update(extra.encode())
    return h.hexdigest()


def cache_dir(root: Path) -> Path:
    return Path(os.environ.get("WENDQS_RUN_CACHE") or root / "build" / "cache" / "spice")


@contextmanager
def _locked(path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


def _restore(entry: Path, rundir: Path) -> None:
    for f in entry.iterdir():
        if f.name in INPUTS or f.name == "origin.txt":
            continue
        shutil.copy2(f, rundir / f.name)
    origin = (entry / "origin.txt").read_text().strip()
    (rundir / "reused.txt").write_text(
        f"not simulated here: the outputs of the run in {origin}, whose inputs had the same "
        f"key {entry.name}\n")


def _store(entry: Path, rundir: Path) -> None:
    tmp = Path(tempfile.mkdtemp(prefix=".tmp.", dir=entry.parent))
    for f in rundir.iterdir():
        if f.is_file() and f.name not in INPUTS and f.name != "reused.txt":
            shutil.copy2(f, tmp / f.name)
    (tmp / "origin.txt").write_text(f"{rundir}\n")
    if entry.exists():
        shutil.rmtree(entry)
    os.replace(tmp, entry)


def reuse_or_run(key: str | None, rundir: Path, root: Path, simulate) -> bool:
    """Simulate in rundir (simulate() raises on failure) unless a run with the
    same key was kept; returns True where the outputs were reused."""
    if key is None:
        simulate()
        return False
    base = cache_dir(root)
    entry = base / key
    with _locked(base / f"{key}.lock"):
        if (entry / "origin.txt").is_file():
            _restore(entry, rundir)
            return True
        (rundir / "reused.txt").unlink(missing_ok=True)
        simulate()
        _store(entry, rundir)
        return False
