"""The pool of cores shared by the benches' runs (wendqs/cores.py)."""
import subprocess
import sys
import threading
import time

import pytest

from wendqs import cores


def test_take_holds_what_is_free_and_no_more(tmp_path):
    with cores.take(3, size=2, folder=tmp_path) as got:
        assert got == 2
        with cores.take(1, size=4, folder=tmp_path) as more:
            assert more == 1                     # cores 2 and 3 of a larger pool
    with cores.core(size=2, folder=tmp_path):
        with cores.take(4, size=2, folder=tmp_path) as got:
            assert got == 1


def test_a_full_pool_waits_until_a_core_is_freed(tmp_path):
    order = []

    def second():
        with cores.core(size=1, folder=tmp_path):
            order.append("second")

    with cores.core(size=1, folder=tmp_path):
        waiter = threading.Thread(target=second)
        waiter.start()
        time.sleep(0.6)
        order.append("first done")
    waiter.join(5)
    assert order == ["first done", "second"]


def test_a_killed_holder_frees_its_core(tmp_path):
    code = ("import sys, time; from wendqs import cores\n"
            f"with cores.core(size=1, folder={str(tmp_path)!r}):\n"
            "    print('held', flush=True); time.sleep(60)\n")
    holder = subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline().strip() == "held"
    got = []
    t = threading.Thread(target=lambda: got.append(cores.core(size=1, folder=tmp_path).__enter__()))
    t.start()
    time.sleep(0.5)
    assert not got                               # still held by the other process
    holder.kill()
    holder.wait()
    t.join(5)
    assert got == [1]


def test_count_ignores_omp_threads(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    assert cores.count() == len(__import__("os").sched_getaffinity(0))


@pytest.mark.parametrize("most, size", [(0, 2), (1, 0)])
def test_bad_requests_fail(tmp_path, most, size):
    with pytest.raises(cores.CoresError):
        with cores.take(most, size=size, folder=tmp_path):
            pass


def test_a_whole_take_waits_for_all_and_stops_single_takers(tmp_path):
    events = []
    first = cores.core(size=3, folder=tmp_path)
    first.__enter__()                            # one core busy

    def wide():
        with cores.take(3, size=3, folder=tmp_path, whole=True) as got:
            events.append(("wide", got))
            time.sleep(0.5)

    def single():
        with cores.core(size=3, folder=tmp_path):
            events.append(("single", 1))

    wide_thread = threading.Thread(target=wide)
    wide_thread.start()
    time.sleep(0.6)                              # the wide run now holds two cores, first in the queue
    single_thread = threading.Thread(target=single)
    single_thread.start()
    time.sleep(0.6)
    assert events == []                          # the single run waits behind it
    first.__exit__(None, None, None)
    wide_thread.join(5)
    single_thread.join(5)
    assert events == [("wide", 3), ("single", 1)]


def test_a_whole_take_is_capped_by_the_pool(tmp_path):
    with cores.take(8, size=2, folder=tmp_path, whole=True) as got:
        assert got == 2


def test_waiting_runs_are_served_in_the_order_they_asked(tmp_path):
    order = []

    def waiter(tag):
        with cores.core(size=1, folder=tmp_path):
            order.append(tag)
            time.sleep(0.1)

    holder = cores.core(size=1, folder=tmp_path)
    holder.__enter__()
    threads = []
    for tag in ("first", "second", "third"):
        threads.append(threading.Thread(target=waiter, args=(tag,)))
        threads[-1].start()
        time.sleep(0.3)
    holder.__exit__(None, None, None)
    for t in threads:
        t.join(10)
    assert order == ["first", "second", "third"]


def test_a_killed_waiter_leaves_the_queue(tmp_path):
    holder = cores.core(size=1, folder=tmp_path)
    holder.__enter__()
    code = ("import time; from wendqs import cores\n"
            f"with cores.core(size=1, folder={str(tmp_path)!r}):\n"
            "    time.sleep(60)\n")
    waiting = subprocess.Popen([sys.executable, "-c", code])
    time.sleep(1.0)                              # its ticket is in the queue, ahead of ours
    got = []
    t = threading.Thread(target=lambda: got.append(cores.core(size=1, folder=tmp_path).__enter__()))
    t.start()
    waiting.kill()
    waiting.wait()
    holder.__exit__(None, None, None)
    t.join(5)
    assert got == [1]


def _served(folder, size, asks):
    """The order in which runs are served that ask, 0.3 s apart, while the
    whole pool is held; asks are (tag, most, whole, lead)."""
    order = []

    def run(tag, most, whole, lead):
        with cores.take(most, size=size, folder=folder, whole=whole, lead=lead):
            order.append(tag)
            time.sleep(0.1)

    holders = [cores.core(size=size, folder=folder) for _ in range(size)]
    for h in holders:
        h.__enter__()
    threads = []
    for ask in asks:
        threads.append(threading.Thread(target=run, args=ask))
        threads[-1].start()
        time.sleep(0.3)
    for h in holders:
        h.__exit__(None, None, None)
    for t in threads:
        t.join(10)
    return order


def test_a_whole_take_goes_ahead_of_single_runs_waiting(tmp_path):
    asks = [("single", 1, False, False), ("wide", 2, True, False)]
    assert _served(tmp_path, 2, asks) == ["wide", "single"]


def test_a_lead_run_goes_ahead_of_single_runs_but_behind_whole_takes(tmp_path):
    # asked in this order: a single run, a lead run, a whole take
    asks = [("single", 1, False, False), ("lead", 1, False, True), ("wide", 2, True, False)]
    assert _served(tmp_path, 2, asks) == ["wide", "lead", "single"]


def test_lead_runs_among_themselves_keep_their_order(tmp_path):
    asks = [("first", 1, False, True), ("second", 1, False, True)]
    assert _served(tmp_path, 1, asks) == ["first", "second"]


@pytest.mark.parametrize("value, lead", [("", False), ("0", False), ("1", True)])
def test_lead_follows_the_environment(monkeypatch, value, lead):
    monkeypatch.setenv("WENDQS_LEAD", value)
    assert cores.lead_default() is lead


def test_a_garbled_lead_setting_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("WENDQS_LEAD", "yes")
    with pytest.raises(cores.CoresError):
        with cores.core(size=1, folder=tmp_path):
            pass


def test_a_waiting_run_says_so_once_with_the_runs_ahead(tmp_path):
    said = {"first": [], "second": []}

    def waiter(tag):
        with cores.core(size=1, folder=tmp_path, say=said[tag].append):
            time.sleep(0.1)

    holder = cores.core(size=1, folder=tmp_path)
    holder.__enter__()
    threads = []
    for tag in ("first", "second"):
        threads.append(threading.Thread(target=waiter, args=(tag,)))
        threads[-1].start()
        time.sleep(0.8)                          # several polls each while they wait
    holder.__exit__(None, None, None)
    for t in threads:
        t.join(10)
    assert said["first"] == [cores.wait_message(0, tmp_path)]
    assert said["second"] == [cores.wait_message(1, tmp_path)]
    assert "1 run ahead" in said["second"][0]


def test_a_run_served_at_once_says_nothing(tmp_path):
    said = []
    with cores.core(size=2, folder=tmp_path, say=said.append):
        with cores.core(size=2, folder=tmp_path, say=said.append):
            pass
    assert said == []


def test_wait_message_counts_runs(tmp_path):
    assert "0 runs ahead" in cores.wait_message(0, tmp_path)
    assert "3 runs ahead" in cores.wait_message(3, tmp_path)
    assert str(tmp_path) in cores.wait_message(3, tmp_path)


def test_the_wait_is_said_on_stderr_not_among_the_figures(tmp_path, capsys):
    holder = cores.core(size=1, folder=tmp_path)
    holder.__enter__()
    waiter = threading.Thread(target=lambda: cores.core(size=1, folder=tmp_path).__enter__())
    waiter.start()
    time.sleep(0.6)
    holder.__exit__(None, None, None)
    waiter.join(5)
    said = capsys.readouterr()
    assert said.out == ""
    assert said.err == cores.wait_message(0, tmp_path) + "\n"
