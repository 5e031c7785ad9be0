"""Content-keyed reuse of ngspice runs (wendqs/runcache.py)."""
import threading
import time
from pathlib import Path

import pytest

from wendqs import runcache


def _deck(d: Path, netlist: str, stim: str = "vin a 0 1\n") -> Path:
    d.mkdir(parents=True, exist_ok=True)
    (d / "cells.spice").write_text(netlist)
    (d / "stim.sp").write_text(stim)
    run = d / "run.sp"
    run.write_text(f"* title\n.include {d / 'cells.spice'}\n.include stim.sp\n.end\n")
    return run


def test_title_comment_does_not_change_the_key(tmp_path):
    a = _deck(tmp_path / "a", "* The cells of bench blocks\nR1 a b 1k\n")
    b = _deck(tmp_path / "b", "* The cells of bench lane\nR1 a b 1k\n")
    ka = runcache.run_key(a, a.parent, [], None)
    kb = runcache.run_key(b, b.parent, [], None)
    assert ka == kb


def test_a_value_in_an_included_file_changes_the_key(tmp_path):
    a = _deck(tmp_path / "a", "R1 a b 1k\n")
    b = _deck(tmp_path / "b", "R1 a b 2k\n")
    assert runcache.run_key(a, a.parent, [], None) != runcache.run_key(b, b.parent, [], None)


def test_a_nested_include_is_keyed_by_its_content(tmp_path):
    keys = []
    for k, val in enumerate(("1p", "2p")):
        d = tmp_path / f"n{k}"
        d.mkdir()
        (d / "inner.sp").write_text(f"C1 a 0 {val}\n")
        keys.append(runcache.run_key(_deck(d, f".include {d / 'inner.sp'}\n"), d, [], None))
    assert keys[0] != keys[1]


def test_stimulus_changes_the_key(tmp_path):
    a = _deck(tmp_path / "a", "R1 a b 1k\n", "vin a 0 1\n")
    b = _deck(tmp_path / "b", "R1 a b 1k\n", "vin a 0 1.1\n")
    assert runcache.run_key(a, a.parent, [], None) != runcache.run_key(b, b.parent, [], None)


def test_a_missing_include_makes_the_run_uncacheable(tmp_path):
    d = tmp_path / "m"
    run = _deck(d, "R1 a b 1k\n")
    run.write_text("* t\n.include nowhere.sp\n.end\n")
    with pytest.raises(runcache.Uncacheable):
        runcache.run_key(run, d, [], None)


def _sim(rundir: Path, calls: list, value: str = "42"):
    def simulate():
        calls.append(rundir)
        (rundir / "out.txt").write_text(value)
    return simulate


def test_second_run_reuses_the_first(tmp_path, monkeypatch):
    monkeypatch.setenv("WENDQS_RUN_CACHE", str(tmp_path / "cache"))
    calls = []
    a, b = tmp_path / "a", tmp_path / "b"
    a.mkdir(), b.mkdir()
    assert runcache.reuse_or_run("k1", a, tmp_path, _sim(a, calls)) is False
    assert runcache.reuse_or_run("k1", b, tmp_path, _sim(b, calls)) is True
    assert calls == [a]
    assert (b / "out.txt").read_text() == "42"
    assert str(a) in (b / "reused.txt").read_text()
    # another key simulates
    c = tmp_path / "c"
    c.mkdir()
    assert runcache.reuse_or_run("k2", c, tmp_path, _sim(c, calls, "7")) is False
    assert (c / "out.txt").read_text() == "7"


def test_a_failed_run_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setenv("WENDQS_RUN_CACHE", str(tmp_path / "cache"))
    a, b = tmp_path / "a", tmp_path / "b"
    a.mkdir(), b.mkdir()

    def fail():
        (a / "out.txt").write_text("partial")
        raise RuntimeError("ngspice failed")
    with pytest.raises(RuntimeError):
        runcache.reuse_or_run("k", a, tmp_path, fail)
    calls = []
    assert runcache.reuse_or_run("k", b, tmp_path, _sim(b, calls)) is False
    assert calls == [b]


def test_no_key_always_simulates(tmp_path, monkeypatch):
    monkeypatch.setenv("WENDQS_RUN_CACHE", str(tmp_path / "cache"))
    calls = []
    for n in ("a", "b"):
        d = tmp_path / n
        d.mkdir()
        runcache.reuse_or_run(None, d, tmp_path, _sim(d, calls))
    assert len(calls) == 2


def test_two_at_once_simulate_once(tmp_path, monkeypatch):
    monkeypatch.setenv("WENDQS_RUN_CACHE", str(tmp_path / "cache"))
    calls, reused = [], []

    def slow(d):
        def simulate():
            calls.append(d)
            time.sleep(0.3)
            (d / "out.txt").write_text("x")
        return simulate

    def one(n):
        d = tmp_path / n
        d.mkdir()
        reused.append(runcache.reuse_or_run("same", d, tmp_path, slow(d)))
    ts = [threading.Thread(target=one, args=(n,)) for n in ("a", "b")]
    [t.start() for t in ts]
    [t.join() for t in ts]
    assert len(calls) == 1
    assert sorted(reused) == [False, True]
