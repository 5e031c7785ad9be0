"""Tests of the sampler bench's measurements, each on a case worked by hand."""
import math
from pathlib import Path

import numpy as np
import pytest

from wendqs import sampler as s

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9


# ------------------------------------------------------------------ printed values

def test_printed_values_from_a_real_log():
    lines = (CASES / "sampler_print_ok.txt").read_text().splitlines()
    got = s.printed_values(lines, ["v(vref0)", "v(vref1)"])
    assert got == {"v(vref0)": pytest.approx(0.9065654961), "v(vref1)": pytest.approx(0.9194693348)}


def test_printed_values_names_in_either_case():
    got = s.printed_values(["V(XVR.T3) = 7.381e-01"], ["v(xvr.t3)"])
    assert got["v(xvr.t3)"] == pytest.approx(0.7381)


@pytest.mark.parametrize("case", ["sampler_print_missing.txt", "sampler_print_garbled.txt",
                                  "sampler_print_empty.txt"])
def test_printed_values_refuses_a_garbled_log(case):
    lines = (CASES / case).read_text().splitlines()
    with pytest.raises(ValueError):
        s.printed_values(lines, ["v(vref0)", "v(vref1)"])


def test_printed_values_refuses_nan():
    with pytest.raises(ValueError):
        s.printed_values(["v(vref0) = nan"], ["v(vref0)"])


# ------------------------------------------------------------------ codes

def test_code_bits_lsb_first():
    assert s.code_bits(0) == [0, 0, 0, 0, 0]
    assert s.code_bits(1) == [1, 0, 0, 0, 0]
    assert s.code_bits(16) == [0, 0, 0, 0, 1]
    assert s.code_bits(22) == [0, 1, 1, 0, 1]
    assert s.code_bits(31) == [1, 1, 1, 1, 1]


@pytest.mark.parametrize("bad", [-1, 32, 100])
def test_code_bits_refuses_codes_outside_the_ladder(bad):
    with pytest.raises(ValueError):
        s.code_bits(bad)


@pytest.mark.parametrize("bad", [3.0, "3", True, None])
def test_code_bits_refuses_non_integers(bad):
    with pytest.raises(TypeError):
        s.code_bits(bad)


def test_trim_code_is_the_mean_of_half_ones_codes_rounded_half_up():
    # half-ones codes 4.5 and 18.5: mean 11.5, rounded up
    assert s.trim_code(4, 18) == 12
    assert s.trim_code(18, 4) == 12
    # 4.5 and 19.5: mean 12
    assert s.trim_code(4, 19) == 12
    assert s.trim_code(19, 4) == 12
    assert s.trim_code(0, 0) == 1
    assert s.trim_code(2, 15) == 9
    assert s.trim_code(30, 30) == 31


@pytest.mark.parametrize("a,b", [(-1, 5), (5, 32), (None, 5)])
def test_trim_code_refuses_a_missing_crossing(a, b):
    with pytest.raises((ValueError, TypeError)):
        s.trim_code(a, b)


# ------------------------------------------------------------------ decisions

def q_wave(bits, edges, vdd=1.8, delay=300 * PS, tr=40 * PS, t_end=None):
    """An SR latch output: after each edge + delay, a ramp of tr to the new bit."""
    pts = [(0.0, bits[0] * vdd)]
    level = bits[0]
    for b, e in zip(bits, edges):
        if b != level:
            pts += [(e + delay, level * vdd), (e + delay + tr, b * vdd)]
            level = b
    pts.append((t_end or edges[-1] + 2 * NS, level * vdd))
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    grid = np.union1d(np.arange(0, t[-1], 5 * PS), t)
    return grid, np.interp(grid, t, v)


def test_decisions_read_each_edge():
    edges = np.array([0.2, 1.2, 2.2, 3.2]) * NS
    t, q = q_wave([1, 0, 0, 1], edges)
    assert s.decisions(t, q, edges, 1.8, 0.95 * NS) == [1, 0, 0, 1]


def test_decisions_read_too_early_see_the_old_bit():
    edges = np.array([0.2, 1.2, 2.2, 3.2]) * NS
    t, q = q_wave([1, 0, 0, 1], edges, delay=600 * PS)
    assert s.decisions(t, q, edges, 1.8, 0.95 * NS) == [1, 0, 0, 1]
    assert s.decisions(t, q, edges, 1.8, 0.3 * NS) == [1, 1, 0, 0]


def test_decisions_refuse_an_undecided_sampler():
    edges = np.array([0.2, 1.2]) * NS
    t = np.linspace(0, 3 * NS, 301)
    q = np.full_like(t, 0.8)
    with pytest.raises(ValueError, match="undecided"):
        s.decisions(t, q, edges, 1.8, 0.95 * NS)


def test_decisions_refuse_a_read_past_the_waveform():
    edges = np.array([0.2, 1.2]) * NS
    t, q = q_wave([1, 0], edges, t_end=1.5 * NS)
    with pytest.raises(ValueError):
        s.decisions(t, q, edges, 1.8, 0.95 * NS)


def test_decisions_refuse_garbled_waveforms():
    t = np.linspace(0, 3 * NS, 31)
    with pytest.raises(ValueError):
        s.decisions(t[::-1], np.zeros(31), [0.2 * NS], 1.8, 0.5 * NS)
    with pytest.raises(ValueError):
        s.decisions(t, np.zeros(30), [0.2 * NS], 1.8, 0.5 * NS)
    q = np.zeros(31)
    q[5] = np.nan
    with pytest.raises(ValueError):
        s.decisions(t, q, [0.2 * NS], 1.8, 0.5 * NS)


# ------------------------------------------------------------------ window mean

def test_window_mean_of_a_ramp_and_a_sine():
    t = np.linspace(0, 2 * NS, 2001)
    assert s.window_mean(t, 3.0 + 0 * t, 0.3 * NS, 1.7 * NS) == pytest.approx(3.0)
    ramp = t / NS
    assert s.window_mean(t, ramp, 0.5 * NS, 1.5 * NS) == pytest.approx(1.0)
    assert s.window_mean(t, ramp, 0.0, 0.5 * NS) == pytest.approx(0.25)
    sine = 0.9 + 0.01 * np.sin(2 * math.pi * t / NS)
    assert s.window_mean(t, sine, 0.37 * NS, 1.37 * NS) == pytest.approx(0.9, abs=1e-7)


def test_window_mean_uses_the_simulators_own_points():
    t = np.array([0.0, 0.1, 0.9, 1.0]) * NS
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert s.window_mean(t, v, 0.0, 1.0 * NS) == pytest.approx(0.9)


@pytest.mark.parametrize("t0,t1", [(0.5, 0.5), (0.6, 0.4), (-0.1, 0.5), (0.5, 2.1)])
def test_window_mean_refuses_bad_windows(t0, t1):
    t = np.linspace(0, 2 * NS, 21)
    with pytest.raises(ValueError):
        s.window_mean(t, np.ones(21), t0 * NS, t1 * NS)


# ------------------------------------------------------------------ input offsets

def test_offset_points_hold_each_value_at_its_instant():
    inst = np.array([0.24, 0.75, 1.24, 1.75]) * NS
    vals = [1e-3, -2e-3, -2e-3, 5e-3]
    pts = s.offset_points(inst, vals)
    tp = [p[0] for p in pts]
    vp = [p[1] for p in pts]
    assert np.all(np.diff(tp) > 0)
    assert tp[0] == 0.0
    assert np.interp(inst, tp, vp) == pytest.approx(vals)
    # each change starts 60 ps after the instant before it
    assert np.interp(0.24 * NS + 59 * PS, tp, vp) == pytest.approx(1e-3)
    assert np.interp(0.24 * NS + 80 * PS, tp, vp) == pytest.approx(-2e-3)
    assert np.interp(1.24 * NS + 70 * PS, tp, vp) == pytest.approx(1.5e-3)


def test_offset_points_refuse_bad_instants():
    with pytest.raises(ValueError):
        s.offset_points([0.75 * NS, 0.24 * NS], [0.0, 1e-3])
    with pytest.raises(ValueError):
        s.offset_points([0.24 * NS, 0.30 * NS], [0.0, 1e-3])
    with pytest.raises(ValueError):
        s.offset_points([0.0, 1 * NS], [0.0, 1e-3])
    with pytest.raises(ValueError):
        s.offset_points([0.24 * NS, 1 * NS], [0.0])
    with pytest.raises(ValueError):
        s.offset_points([0.24 * NS, 1 * NS], [0.0, math.nan])


# ------------------------------------------------------------------ flips and searches

def test_flip_threshold_midpoint_across_the_flip():
    e = [3e-3, 2e-3, 1e-3, 0.0, -1e-3, -2e-3]
    b = [1, 1, 1, 0, 0, 0]
    assert s.flip_threshold(e, b) == pytest.approx(0.5e-3)
    assert s.flip_threshold(e[::-1], b[::-1]) == pytest.approx(0.5e-3)


def test_flip_threshold_sign_of_the_offset():
    # a sampler that needs +7 mV on its input to decide 1
    e = np.arange(-20, 21) * 1e-3
    b = [int(x > 7e-3) for x in e]
    assert s.flip_threshold(e, b) == pytest.approx(7.5e-3)


@pytest.mark.parametrize("e,b,word", [
    ([1e-3, 0.0, -1e-3], [1, 1, 1], "never flip"),
    ([1e-3, 0.0, -1e-3], [0, 0, 0], "never flip"),
    ([1e-3, 0.0, -1e-3], [0, 1, 0], "not monotonic"),
    ([1e-3, 0.0, -1e-3], [0, 0, 1], "not monotonic"),
    ([1e-3, 0.0], [1, 0, 0], "offsets for"),
    ([1e-3, 0.0], [1, 2], "0 and 1"),
])
def test_flip_threshold_refuses(e, b, word):
    with pytest.raises(ValueError, match=word):
        s.flip_threshold(e, b)


def ladder_decide(levels, offsets=(0.0, 0.0), taps=None):
    """Sampler k decides 1 where its input level exceeds tap(code) + its offset."""
    taps = np.arange(32) * 12.9e-3 + 0.7 if taps is None else taps
    calls = []

    def decide(codes):
        calls.append(tuple(codes))
        return tuple(int(levels[k] > taps[codes[k]] + offsets[k]) for k in range(2))
    return decide, calls, taps


@pytest.mark.parametrize("levels,want", [
    ((0.7 + 6.5 * 12.9e-3, 0.7 + 24.5 * 12.9e-3), [6, 24]),
    ((0.7 + 24.5 * 12.9e-3, 0.7 + 6.5 * 12.9e-3), [24, 6]),
    ((0.7 + 0.5 * 12.9e-3, 0.7 + 29.5 * 12.9e-3), [0, 29]),
    ((0.7 + 15.01 * 12.9e-3, 0.7 + 15.99 * 12.9e-3), [15, 15]),
])
def test_bisect_pair_finds_the_last_code_of_ones(levels, want):
    decide, calls, taps = ladder_decide(levels)
    got, runs = s.bisect_pair(decide)
    assert got == want
    assert runs == len(calls) <= 5
    for k in range(2):
        assert levels[k] > taps[got[k]] and levels[k] <= taps[got[k] + 1]


def test_bisect_pair_offsets_move_the_codes():
    lv = 0.7 + 15.5 * 12.9e-3
    decide, _, _ = ladder_decide((lv, lv), offsets=(+25e-3, -25e-3))
    got, _ = s.bisect_pair(decide)
    assert got == [13, 17]


def test_bisect_pair_refuses_a_garbled_decision():
    with pytest.raises(ValueError):
        s.bisect_pair(lambda codes: (1,))
    with pytest.raises(ValueError):
        s.bisect_pair(lambda codes: (1, 2))


def test_bisect_phase_pair_finds_each_flip():
    # S0 decides 1 before 3.2 ps, S1 decides 0 before -5.7 ps
    def decide(x):
        return int(x[0] < 3.2e-12), int(x[1] > -5.7e-12)
    got = s.bisect_phase_pair(decide, -8e-12, 8e-12, 0.5e-12, (1, 0))
    assert got[0] == pytest.approx(3.2e-12, abs=0.25e-12)
    assert got[1] == pytest.approx(-5.7e-12, abs=0.25e-12)


def test_bisect_phase_pair_swapped_polarity():
    def decide(x):
        return int(x[0] > -5.7e-12), int(x[1] < 3.2e-12)
    got = s.bisect_phase_pair(decide, -8e-12, 8e-12, 0.5e-12, (0, 1))
    assert got[0] == pytest.approx(-5.7e-12, abs=0.25e-12)
    assert got[1] == pytest.approx(3.2e-12, abs=0.25e-12)


def test_bisect_phase_pair_refuses_a_flip_outside():
    def decide(x):
        return int(x[0] < 9e-12), int(x[1] > 0.0)
    with pytest.raises(ValueError, match="sampler 0"):
        s.bisect_phase_pair(decide, -8e-12, 8e-12, 0.5e-12, (1, 0))
    with pytest.raises(ValueError):
        s.bisect_phase_pair(decide, 8e-12, -8e-12, 0.5e-12, (1, 0))
    with pytest.raises(ValueError):
        s.bisect_phase_pair(decide, -8e-12, 8e-12, 0.5e-12, (1,))


def run_search(threshold, disp=(0.0,), lo=-40e-3, hi=50e-3):
    srch = s.OffsetSearch(lo, hi, 0.5e-3)
    n = 0
    while not srch.done():
        want = srch.request()
        applied = want - disp[n % len(disp)]
        srch.add(want, applied, int(applied > threshold))
        n += 1
        assert n < 14
    return srch.threshold(), n


@pytest.mark.parametrize("thr", [7.3e-3, -12.1e-3, 0.0, 44e-3])
def test_offset_search_finds_the_threshold(thr):
    got, n = run_search(thr)
    assert got == pytest.approx(thr, abs=0.25e-3)
    assert n <= 8


def test_offset_search_counts_a_point_off_its_target():
    got, _ = run_search(7.3e-3, disp=(1.5e-3,))
    assert got == pytest.approx(7.3e-3, abs=0.25e-3)
    got, _ = run_search(-3.1e-3, disp=(1.5e-3, 1.2e-3, 1.8e-3))
    assert got == pytest.approx(-3.1e-3, abs=0.25e-3)


def test_offset_search_refuses_decisions_out_of_order():
    srch = s.OffsetSearch(-40e-3, 50e-3, 0.5e-3)
    srch.add(0.0, 2e-3, 1)
    srch.add(0.0, 3e-3, 0)
    with pytest.raises(ValueError, match="not monotonic"):
        srch.done()


def test_offset_search_refuses_a_threshold_outside():
    with pytest.raises(ValueError, match="never flip"):
        run_search(60e-3)
    with pytest.raises(ValueError):
        s.OffsetSearch(1e-3, -1e-3, 0.4e-3)
    srch = s.OffsetSearch(-1e-3, 1e-3, 0.4e-3)
    with pytest.raises(ValueError):
        srch.add(0.0, 0.0, 2)
    with pytest.raises(ValueError):
        srch.threshold()
    with pytest.raises(ValueError, match="never flip"):
        run_search(-45e-3)


# ------------------------------------------------------------------ levels and the worst

def test_crossing_level_is_the_mean_of_the_patterns():
    assert s.crossing_level(0.772, 1.009) == pytest.approx(0.8905)
    assert s.crossing_level(1.009, 0.772) == pytest.approx(0.8905)
    with pytest.raises(TypeError):
        s.crossing_level(None, 1.0)
    with pytest.raises(ValueError):
        s.crossing_level(math.nan, 1.0)


def test_worst_abs_both_orders_and_signs():
    assert s.worst_abs([-0.0815, 0.0631]) == pytest.approx(0.0815)
    assert s.worst_abs([0.0631, -0.0815]) == pytest.approx(0.0815)
    assert s.worst_abs([0.012, -0.003]) == pytest.approx(0.012)
    assert s.worst_abs([-0.003, 0.012]) == pytest.approx(0.012)
    with pytest.raises(ValueError):
        s.worst_abs([])
    with pytest.raises(ValueError):
        s.worst_abs([0.01, math.inf])


def fake_run(levels_by_time, k=0, instant=1.7 * NS):
    t = np.linspace(0, 3 * NS, 3001)
    v = np.interp(t, *levels_by_time)
    inst = (np.array([instant - NS, instant]),) * 2
    return s.Run((16, 16), "1010", (0.9, 0.9), inst, ([0, 0], [0, 0]),
                 (np.zeros(2), np.zeros(2)), (np.zeros(2), np.zeros(2)),
                 {"time": t, "v(dq_in)": v})


def test_quiet_level_skips_the_kicks_near_the_strobe():
    # a level of 0.9 V with a 50 mV kick 20 ps after the instant
    tk = 1.7 * NS
    run = fake_run(([0, tk, tk + 20 * PS, tk + 60 * PS, 3 * NS], [0.9, 0.9, 0.85, 0.9, 0.9]))
    assert s.quiet_level(run, 0) == pytest.approx(0.9)
    run = fake_run(([0, 3 * NS], [0.8, 1.1]))
    assert s.quiet_level(run, 0) == pytest.approx(0.8 + 0.3 * (tk + 250 * PS) / (3 * NS))


def test_quiet_level_refuses_a_run_too_short():
    run = fake_run(([0, 3 * NS], [0.9, 0.9]), instant=2.9 * NS)
    with pytest.raises(ValueError):
        s.quiet_level(run, 0)


# ------------------------------------------------------------------ the deck

def test_deck_delays_read_the_strobes():
    text = ".param tdata = 200p\n.param tck0 = 0.6860n\n.param TCK1 = 185.8p\n"
    assert s.deck_delays(text) == pytest.approx((0.686e-9, 185.8e-12))
    assert s.deck_delays(s.DECK.read_text())[0] > 0


@pytest.mark.parametrize("text", [".param tck0 = 0.686n\n",
                                  ".param tck0 = 0.686n\n.param tck1 = 0.1n\n.param tck1 = 0.2n\n",
                                  ".param tck0 = 0.6x86n\n.param tck1 = 0.1n\n"])
def test_deck_delays_refuse_a_garbled_deck(text):
    with pytest.raises(ValueError):
        s.deck_delays(text)


# ------------------------------------------------------------------ the model header

def test_mismatch_header_switches_the_kits_mismatch_on():
    text = s.mismatch_header("tt", 7)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".param MC_MM_SWITCH=0" not in text
    assert ".option seed=7" in text


def test_mismatch_header_refuses_a_wrong_corner():
    with pytest.raises(KeyError):
        s.mismatch_header("nokit", 1)
