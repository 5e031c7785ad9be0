"""Retraining interval"""
import math

import pytest

from wendqs import retrain
from wendqs.retrain import Rates, RetrainError


# Known answers
def test_interval_adds_both_drifts():
    rates = Rates(vdd_pct_per_s=1.0, temp_c_per_s=0.5)
    # half the margin a second from the supply, an eighth from temperature
    assert retrain.interval_s(2.0, 4.0, rates) == pytest.approx(1.6)
    # swapped figures give another answer
    assert retrain.interval_s(4.0, 2.0, rates) == pytest.approx(2.0)


def test_default_rates_are_15_mv_and_1_c_a_second():
    assert retrain.RATES.vdd_pct_per_s * retrain.VDD * 10.0 == pytest.approx(15.0)
    assert retrain.RATES.temp_c_per_s == 1.0
    # the ss column of the datasheet's drift table: 2.9 % and 248 C
    assert retrain.interval_s(2.9, 248.0) == pytest.approx(1.0 / (0.83333 / 2.9 + 1.0 / 248.0), rel=1e-4)
    assert retrain.interval_s(2.9, 248.0) == pytest.approx(3.43, abs=0.01)


def test_supply_alone_when_temperature_never_spends_the_margin():
    assert retrain.interval_s(2.5, math.inf, Rates(1.0, 1.0)) == pytest.approx(2.5)


def test_interval_shrinks_with_faster_drift():
    slow = retrain.interval_s(3.0, 50.0, Rates(0.5, 1.0))
    fast = retrain.interval_s(3.0, 50.0, Rates(1.0, 1.0))
    assert fast < slow


# The worst corner, in both orders
def test_worst_is_the_shortest_interval_in_either_order():
    assert retrain.worst({"ss": 3.0, "ff": 4.0}) == ("ss", 3.0)
    assert retrain.worst({"ff": 4.0, "ss": 3.0}) == ("ss", 3.0)
    assert retrain.worst({"tt": 4.3, "ff": 1.2, "ss": 3.4}) == ("ff", 1.2)


def test_intervals_at_each_corner():
    got = retrain.intervals({"tt": (3.8, 69.0), "ff": (3.8, 30.0)}, Rates(1.0, 1.0))
    assert got["tt"] == pytest.approx(1.0 / (1 / 3.8 + 1 / 69.0))
    assert got["ff"] < got["tt"]


# Missing or garbled input fails
@pytest.mark.parametrize("vdd, temp", [(0.0, 50.0), (-2.9, 248.0), (math.nan, 30.0), (3.8, -30.0), (3.8, 0.0)])
def test_bad_drift_fails(vdd, temp):
    with pytest.raises(RetrainError):
        retrain.interval_s(vdd, temp)


def test_one_rate_alone():
    assert retrain.interval_s(3.8, 69.0, Rates(0.0, 1.0)) == pytest.approx(69.0)
    assert retrain.interval_s(3.8, 69.0, Rates(1.0, 0.0)) == pytest.approx(3.8)


def test_bad_rates_fail():
    for rates in (Rates(-1.0, 1.0), Rates(1.0, math.inf), Rates(math.nan, 1.0), Rates(0.0, 0.0)):
        with pytest.raises(RetrainError):
            retrain.interval_s(3.8, 69.0, rates)


def test_no_corner_fails():
    with pytest.raises(RetrainError):
        retrain.worst({})
    with pytest.raises(RetrainError):
        retrain.intervals({})


BLOCKS_TAIL = """figures at ss (schematic netlists of the blocks, the delay line extracted; margins from the model):
margin_long_ui = 0.341
drift_vdd_pct = 2.93
drift_temp_c = 248.1
bench_cpu_s = 2600
"""


def test_read_drifts_from_blocks_output():
    assert retrain.read_drifts(BLOCKS_TAIL) == (2.93, 248.1)


@pytest.mark.parametrize("text", [
    BLOCKS_TAIL.replace("drift_temp_c = 248.1\n", ""),
    BLOCKS_TAIL.replace("2.93", "2,93"),
    BLOCKS_TAIL + "drift_vdd_pct = 3.1\n",
    "",
])
def test_read_drifts_fails_on_missing_or_garbled(text):
    with pytest.raises(RetrainError):
        retrain.read_drifts(text)


def test_main_prints_each_corner_and_the_worst(tmp_path, capsys):
    log = tmp_path / "ss.log"
    log.write_text(BLOCKS_TAIL)
    assert retrain.main([f"ss={log}", "ff=3.8,30", "--mv-per-s", "18", "--c-per-s", "1"]) == 0
    out = capsys.readouterr().out
    assert "worst corner = ss" in out
    want = 1.0 / (1.0 / 2.93 + 1.0 / 248.1)
    line = [x for x in out.splitlines() if x.startswith("retrain_interval_s = ")][0]
    assert float(line.split("=")[1]) == pytest.approx(want, rel=1e-3)


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert retrain.main([f"ss={tmp_path / 'none.log'}"]) == 1
    assert "retrain FAILED" in capsys.readouterr().out
