"""Tests of wendqs.codestep's analysis on clocks whose pulses are known."""
import numpy as np
import pytest

from wendqs import codestep, lane

VDD = 1.8
PS = 1e-12


def clock(t, edges):
    """A 0/VDD clock toggling at the given instants (starting low, so even
    edges rise), 10 ps edges."""
    v = np.zeros_like(t)
    lvl = 0.0
    for k, e in enumerate(edges):
        new = VDD * ((k + 1) % 2)
        ramp = np.clip((t - (e - 5 * PS)) / (10 * PS), 0.0, 1.0)
        v = np.where(t >= e - 5 * PS, lvl + (new - lvl) * ramp, v)
        lvl = new
    return v


def wave(cks_edges, ck250_edges):
    t = np.arange(0, 40e-9, 2 * PS)
    return {"time": t,
            "v(xrx.cks)": clock(t, cks_edges),
            "v(xrx.cksb)": clock(t, [e + 500 * PS for e in cks_edges]),
            "v(ck250)": clock(t, ck250_edges)}


def clean_edges():
    return [1e-9 + 0.5e-9 * k for k in range(70)]


def test_clean_clocks():
    ck250 = [1e-9 + 2e-9 * k for k in range(18)]
    f = codestep.analyse(wave(clean_edges(), ck250), VDD, 0.5e-9)
    assert f["cks_high_min_ps"] == pytest.approx(500, abs=0.5)
    assert f["cks_low_min_ps"] == pytest.approx(500, abs=0.5)
    assert f["ck250_period_min_ns"] == pytest.approx(4.0, abs=1e-3)
    assert f["ck250_period_max_ns"] == pytest.approx(4.0, abs=1e-3)
    assert f["ck250_short_cycles"] == 0


def test_runt_and_short_cycle_seen_high_or_low():
    e = clean_edges()
    e[21] = e[20] + 50 * PS          # a 50 ps high pulse (even edges rise)
    # rises at 1, 5, 9, 13 ns, then 16 ns: one 3 ns cycle
    ck250 = [1e-9 + 2e-9 * k for k in range(8)] + [16e-9 + 2e-9 * k for k in range(10)]
    f = codestep.analyse(wave(e, ck250), VDD, 0.5e-9)
    assert f["cks_high_min_ps"] == pytest.approx(50, abs=0.5)
    assert f["cks_low_min_ps"] == pytest.approx(500, abs=0.5)
    assert f["ck250_period_min_ns"] == pytest.approx(3.0, abs=1e-3)
    assert f["ck250_short_cycles"] == 1
    e = clean_edges()
    e[20] = e[19] + 50 * PS          # a 50 ps low pulse (odd edges fall)
    f = codestep.analyse(wave(e, [1e-9 + 2e-9 * k for k in range(18)]), VDD, 0.5e-9)
    assert f["cks_low_min_ps"] == pytest.approx(50, abs=0.5)
    assert f["cks_high_min_ps"] == pytest.approx(500, abs=0.5)


def test_missing_clock_fails():
    w = wave(clean_edges(), [1e-9 + 2e-9 * k for k in range(18)])
    del w["v(ck250)"]
    with pytest.raises(KeyError):
        codestep.analyse(w, VDD, 0.5e-9)
    w = wave(clean_edges(), [1e-9])
    with pytest.raises(lane.LaneError):
        codestep.analyse(w, VDD, 0.5e-9)
