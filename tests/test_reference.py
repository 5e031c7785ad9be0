"""The reference deck's figures (wendqs/reference.py)."""
import json
import os
import subprocess
import sys

import pytest

from wendqs import reference

LOG = """No. of Data Rows : 40008
period              =  5.652080e-09 targ=  1.7e-08 trig=  1.1e-08
period = 5.6520800000e-09
"""


def test_period_read_from_the_print_line():
    assert reference.read_period(LOG) == pytest.approx(5.65208, abs=1e-5)


@pytest.mark.parametrize("log", ["", "period = \n", "period = 5.6e-09\nperiod = 5.7e-09\n",
                                 "period = five\n"])
def test_missing_or_garbled_period_fails(log):
    with pytest.raises(reference.ReferenceError):
        reference.read_period(log)


@pytest.mark.parametrize("period", ["2.8e-09", "1.13e-08", "5.65e-12"])
def test_period_far_from_the_ring_fails(period):
    with pytest.raises(reference.ReferenceError):
        reference.read_period(f"period = {period}\n")


def test_child_cpu_counts_a_known_busy_child():
    code = ("import time\nt = time.process_time()\n"
            "while time.process_time() - t < 0.4:\n    pass\n")
    before = os.times()
    subprocess.run([sys.executable, "-c", code], check=True)
    after = os.times()
    assert 0.35 < reference.child_cpu(before, after) < 0.7


def test_units_divide_by_the_deck():
    assert reference.in_units(9000.0, 60.0) == pytest.approx(150.0)
    assert reference.in_units(60.0, 9000.0) == pytest.approx(1 / 150)


@pytest.mark.parametrize("total, ref", [(100.0, 0.0), (100.0, -1.0), (-5.0, 60.0)])
def test_units_refuse_a_bad_reference(total, ref):
    with pytest.raises(reference.ReferenceError):
        reference.in_units(total, ref)


def test_figures_file_read_back(tmp_path):
    path = tmp_path / "reference.json"
    path.write_text(json.dumps({"cpu_s": 61.5, "wall_s": 62.0, "period_ns": 5.65}))
    assert reference.load(path)["cpu_s"] == 61.5


@pytest.mark.parametrize("text", [None, "", "{", '{"wall_s": 3}', '{"cpu_s": 0}', '{"cpu_s": "x"}'])
def test_missing_or_garbled_figures_fail(tmp_path, text):
    path = tmp_path / "reference.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(reference.ReferenceError):
        reference.load(path)


def test_units_command_fails_without_figures(tmp_path, capsys):
    assert reference.main(["units", "100", "--figures", str(tmp_path / "none.json")]) == 1
    assert "FAILED" in capsys.readouterr().err


def test_units_command_prints_the_ratio_and_the_deck(tmp_path, capsys):
    path = tmp_path / "reference.json"
    path.write_text(json.dumps({"cpu_s": 60.0}))
    assert reference.main(["units", "9000", "--figures", str(path)]) == 0
    out = capsys.readouterr().out
    assert out.startswith("150.0 reference decks")
    assert "60.0 CPU s" in out
