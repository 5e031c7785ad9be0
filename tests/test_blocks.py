"""Tests of the blocks bench's measurements on signals with known answers (no ngspice)."""
import math
from pathlib import Path

import numpy as np
import pytest

from wendqs import blocks as B
from wendqs import lane

CASES = Path(__file__).parent / "cases"
VDD = 1.8
UI = B.UI
TCK = B.TCK


# --------------------------------------------------------------------------
# Grid and waveform helpers


def test_grid_before():
    assert B.grid_before(B.T_EDGE0 + 3 * UI + 200e-12) == pytest.approx(B.T_EDGE0 + 3 * UI, abs=1e-18)
    assert B.grid_before(B.T_EDGE0 + 4 * UI - 1e-12) == pytest.approx(B.T_EDGE0 + 3 * UI, abs=1e-18)
    assert B.grid_before(B.T_EDGE0 + 4 * UI) == pytest.approx(B.T_EDGE0 + 4 * UI, abs=1e-18)


def test_launch_time_steps_one_ui_a_bit():
    assert B.launch_time(7) - B.launch_time(6) == pytest.approx(UI, abs=1e-18)
    # every launch is a grid point of the bench clock
    for b in (0, 1, 12, 121):
        assert B.grid_before(B.launch_time(b) + 1e-13) == pytest.approx(B.launch_time(b), abs=1e-18)


def test_window_resamples_on_the_grid():
    t = np.linspace(0, 10e-9, 2001)
    v = 1e8 * t                      # 0.1 V a ns
    rel, w = B.window(t, v, 5e-9, pre=0.5e-9, post=1e-9, step=5e-12)
    assert rel[0] == pytest.approx(-0.5e-9) and rel[-1] == pytest.approx(1e-9)
    assert np.allclose(np.diff(rel), 5e-12)
    assert np.allclose(w, 1e8 * (5e-9 + rel))
    with pytest.raises(B.BlocksError):
        B.window(t, v, 9.5e-9, pre=0.5e-9, post=1e-9)
    with pytest.raises(B.BlocksError):
        B.window(t, v, 0.2e-9, pre=0.5e-9, post=1e-9)


def test_level_before():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t < 5.5e-9, 0.3, 1.5)
    assert B.level_before(t, v, 5e-9, 1e-9) == pytest.approx(0.3, abs=1e-9)
    assert B.level_before(t, v, 7e-9, 1e-9) == pytest.approx(1.5, abs=1e-9)
    assert B.level_before(t, 1e8 * t, 4e-9, 2e-9) == pytest.approx(0.3, rel=1e-6)
    with pytest.raises(B.BlocksError):
        B.level_before(t, v, 0.5e-9, 1e-9)


# --------------------------------------------------------------------------
# Edge and crosstalk responses on a synthetic edges run

Q_LAT = 210e-12
D_TX = 460e-12
T_CROSS = 500e-12          # dq_in's mid crossing after the launch
TAU = 40e-12
XT_PEAK = 80e-3
XT_AT = 575e-12            # crosstalk peak after its launch
D_AGG = 14e-12             # a neighbour's source edge to its TX pad's crossing


def _edge(t, t50, tau, rising):
    """A smooth step of 1.8 V whose 50 % point is at t50."""
    x = 0.5 * (1 + np.tanh((t - t50) / (2 * tau)))
    return VDD * (x if rising else 1 - x)


def synthetic_edges(q_shift=0.0, glitch=False, xt_scale=1.0, dtx=D_TX):
    ev = B.edge_events()
    t_stop = B.launch_time(ev[-1].bit) + (B.EDGE_POST + 1) * UI
    t = np.arange(0, t_stop, 2e-12)
    rise = next(e for e in ev if e.kind == "victim" and e.edge == "rise")
    fall = next(e for e in ev if e.kind == "victim" and e.edge == "fall")
    tr, tf = B.launch_time(rise.bit), B.launch_time(fall.bit)
    w = {"time": t}
    w["v(xtx.q)"] = _edge(t, tr + Q_LAT + q_shift, 5e-12, True) - VDD + _edge(t, tf + Q_LAT, 5e-12, False)
    w["v(dq_tx)"] = _edge(t, tr + dtx, 20e-12, True) - VDD + _edge(t, tf + dtx, 20e-12, False)
    dq = _edge(t, tr + T_CROSS, TAU, True) - VDD + _edge(t, tf + T_CROSS, TAU, False)
    if glitch:
        w["v(xtx.q)"] = w["v(xtx.q)"] + VDD * ((t > tr - 6e-9) & (t < tr - 5.8e-9))
    agg = {1: np.zeros_like(t), 2: np.zeros_like(t)}
    for e in ev:
        if e.kind != "xtalk":
            continue
        at = B.launch_time(e.bit) + B.D_TX_GUESS + D_AGG
        agg[e.aggressor] += (1 if e.edge == "rise" else -1) * _edge(t, at, 15e-12, True)
        # the neighbour's source crosses at launch + D_TX_GUESS; its grid point is d_tx before
        t0 = B.launch_time(e.bit) + B.D_TX_GUESS - dtx
        sign = 1 if e.edge == "rise" else -1
        amp = xt_scale * XT_PEAK * (1 + 0.05 * e.victim) * (1 if e.aggressor == 1 else 0.5)
        dq = dq + sign * amp * np.exp(-((t - t0 - XT_AT) / 30e-12) ** 2)
    w["v(dq_in)"] = dq
    w["v(ag1_tx)"], w["v(ag2_tx)"] = agg[1], agg[2]
    return w, ev


def test_edges_known_answers():
    w, ev = synthetic_edges()
    r = B.analyse_edges(w, VDD, "long", ev)
    assert r.v_low == pytest.approx(0.0, abs=1e-3)
    assert r.v_high == pytest.approx(VDD, abs=1e-3)
    assert r.d_tx == pytest.approx(D_TX, abs=0.5e-12)
    assert r.q_latency == pytest.approx(Q_LAT, abs=0.5e-12)
    assert r.d_agg == pytest.approx(D_AGG, abs=0.5e-12)
    for name, wave, rising in (("rise", r.edge_rise, True), ("fall", r.edge_fall, False)):
        tt, vv = np.array(wave["t"]), np.array(wave["v"])
        assert tt[0] == pytest.approx(-UI) and tt[-1] == pytest.approx(B.EDGE_POST * UI)
        assert np.allclose(np.diff(tt), B.EDGE_STEP)
        # launch on the grid: the synthetic edge's 50 % point sits T_CROSS after it
        x = np.interp(VDD / 2, vv if rising else vv[::-1], tt if rising else tt[::-1])
        assert x == pytest.approx(T_CROSS, abs=1e-12), name
        assert (vv[-1] > vv[0]) == rising, name
    s = B.edge_summary(r)
    assert s["rise_cross_ps"] == pytest.approx(500, abs=1)
    assert s["fall_cross_ps"] == pytest.approx(500, abs=1)
    assert s["rise_settled_1ui_pct"] == pytest.approx(100, abs=0.1)


def test_crosstalk_cases_signs_and_alignment():
    w, ev = synthetic_edges()
    r = B.analyse_edges(w, VDD, "long", ev)
    cases = {(x["aggressor"], x["victim"], x["edge"]): x for x in r.xtalk}
    assert set(cases) == B.XTALK_CASES
    for (agg, vic, edge), x in cases.items():
        tt, dv = np.array(x["t"]), np.array(x["dv"])
        k = int(np.argmax(np.abs(dv)))
        want = XT_PEAK * (1 + 0.05 * vic) * (1 if agg == 1 else 0.5)
        assert tt[k] == pytest.approx(XT_AT, abs=B.EDGE_STEP)
        assert dv[k] == pytest.approx(want if edge == "rise" else -want, rel=0.02)
        assert abs(dv[0]) < 1e-4
    assert B.edge_summary(r)["xtalk_peak_mv"] == pytest.approx(84, rel=0.02)


def test_crosstalk_follows_the_measured_tx_delay():
    # a TX pad 40 ps later moves every neighbour's launch 40 ps earlier on its source
    w, ev = synthetic_edges(dtx=D_TX + 40e-12)
    r = B.analyse_edges(w, VDD, "long", ev)
    assert r.d_tx == pytest.approx(D_TX + 40e-12, abs=0.5e-12)
    x = r.xtalk[0]
    assert x["t"][int(np.argmax(np.abs(x["dv"])))] == pytest.approx(XT_AT, abs=B.EDGE_STEP)


def test_edges_launch_off_its_grid_point_fails():
    w, ev = synthetic_edges(q_shift=UI)
    with pytest.raises(B.BlocksError, match="grid point"):
        B.analyse_edges(w, VDD, "long", ev)


def test_edges_glitch_on_q_fails():
    w, ev = synthetic_edges(glitch=True)
    with pytest.raises(B.BlocksError, match="crossed"):
        B.analyse_edges(w, VDD, "long", ev)


def test_edges_missing_signal_or_short_run_fails():
    w, ev = synthetic_edges()
    del w["v(dq_tx)"]
    with pytest.raises(KeyError):
        B.analyse_edges(w, VDD, "long", ev)
    w, ev = synthetic_edges()
    del w["v(ag2_tx)"]
    with pytest.raises(KeyError):
        B.analyse_edges(w, VDD, "long", ev)
    w, ev = synthetic_edges()
    keep = w["time"] < B.launch_time(ev[-1].bit) + 3 * UI
    w = {k: v[keep] for k, v in w.items()}
    with pytest.raises(B.BlocksError):
        B.analyse_edges(w, VDD, "long", ev)


def test_edge_schedule_keeps_windows_apart():
    ev = B.edge_events()
    assert B.EDGE_SLOT >= B.EDGE_PRE + B.EDGE_POST + 1
    assert [e.bit for e in ev] == sorted(e.bit for e in ev)
    assert all(b - a == B.EDGE_SLOT for a, b in zip([e.bit for e in ev][:-1], [e.bit for e in ev][1:]))
    kinds = [(e.kind, e.edge, e.aggressor, e.victim) for e in ev]
    assert kinds.index(("victim", "rise", 0, 0)) == 4 and kinds[-1] == ("victim", "fall", 0, 0)
    assert {(e.aggressor, e.victim, e.edge) for e in ev if e.kind == "xtalk"} == B.XTALK_CASES
    bits = B.victim_bits(ev)
    r, f = ev[4].bit, ev[-1].bit
    assert bits[r - 1] == 0 and bits[r] == 1 and bits[f - 1] == 1 and bits[f] == 0
    assert sum(bits) == f - r
    # while the victim holds 0 (1), every neighbour event sees 0 (1)
    for e in ev:
        if e.kind == "xtalk":
            assert bits[e.bit] == e.victim


def test_edges_stim_route_and_segments(tmp_path):
    ev = B.edge_events()
    s_long, t_stop = B.edges_stim(VDD, "long", ev)
    s_short, _ = B.edges_stim(VDD, "short", ev)
    assert "route_long" in s_long and ".subckt route " in s_long and "route_short" not in s_long
    assert "route_short" in s_short
    assert "Venb en_b_s 0 1.8" in s_long and "Venb en_b_s 0 0\n" in s_short
    assert f"{t_stop:.4e}" in s_long
    assert "Rag1 ag1_tx_s ag1_tx 35" in s_long and "Cag2r ag2_rx 0 200f" in s_long


def test_lane_route_choice():
    assert "route_long" in lane.route_stim("long")
    assert "route_short" in lane.route_stim("short")
    with pytest.raises(lane.LaneError):
        lane.route_stim("nokit")
    with pytest.raises(lane.LaneError):
        lane.segment_stim(VDD, "medium")
    s, _ = lane.stepped_stim(VDD, [0, 255], route="short")
    assert "route_short" in s and "Venb en_b_s 0 0\n" in s
    s, _ = lane.stepped_stim(VDD, [0, 255])
    assert "route_long" in s and "Venb en_b_s 0 1.8" in s


# --------------------------------------------------------------------------
# Delay map


def test_dl_map_reads_a_slice():
    d = B.parse_dl_map(CASES / "blocks_dlmap_good.txt", 10, 13)
    assert list(d) == [10, 11, 12, 13]
    assert d[12] == (pytest.approx(2.212e-9), pytest.approx(2.220e-9))


@pytest.mark.parametrize("case", ["blocks_dlmap_missing_code.txt", "blocks_dlmap_no_scale.txt",
                                  "blocks_dlmap_nonnumeric.txt", "blocks_dlmap_truncated.txt",
                                  "blocks_dlmap_missed_edge.txt", "blocks_dlmap_absent.txt"])
def test_dl_map_garbled_fails(case):
    with pytest.raises(B.BlocksError):
        B.parse_dl_map(CASES / case, 10, 13)


def test_dl_out_reads_its_one_column():
    d = B.parse_dl_map(CASES / "blocks_dlout_good.txt", 10, 13, ("out_fall",))
    assert d[12] == (pytest.approx(2.215e-9),)
    # the map's file has two columns: reading it as the out-fall file fails
    with pytest.raises(B.BlocksError):
        B.parse_dl_map(CASES / "blocks_dlmap_good.txt", 10, 13, ("out_fall",))


def test_join_map_keeps_three_columns_and_refuses_a_short_row():
    a = {c: (1e-9 + c * 1e-12, 1.1e-9, 1.2e-9) for c in range(0, 129)}
    b = {c: (1e-9 + c * 1e-12, 1.1e-9, 1.2e-9) for c in range(128, 256)}
    m = B.join_map([a, b], sparse=False, width=3)
    assert m.rise.shape == (256,) and m.overlap == 0.0 and not m.sparse
    assert m.rise[200] == pytest.approx(1.2e-9) and m.out_fall[200] == pytest.approx(1.2e-9)
    b[130] = (1e-9, 1.1e-9)
    with pytest.raises(B.BlocksError):
        B.join_map([a, b], sparse=False, width=3)


def test_dl_map_other_slice_fails():
    with pytest.raises(B.BlocksError):
        B.parse_dl_map(CASES / "blocks_dlmap_good.txt", 10, 14)


def test_dl_map_reads_a_strided_run():
    d = B.parse_dl_map(CASES / "blocks_dlmap_stride.txt", 16, 48, stride=16)
    assert list(d) == [16, 32, 48]
    assert d[32] == (pytest.approx(2.975e-9), pytest.approx(2.983e-9))
    # the same file read as every code, or with another stride, fails
    for stride in (1, 8):
        with pytest.raises(B.BlocksError):
            B.parse_dl_map(CASES / "blocks_dlmap_stride.txt", 16, 48, stride=stride)


def test_slice_codes_and_strides():
    assert B.slice_codes(16, 128, 16) == [16, 32, 48, 64, 80, 96, 112, 128]
    assert B.slice_codes(0, 255, 255) == [0, 255]
    assert B.slice_codes(7, 7) == [7]
    for args in ((0, 100, 16), (3, 2, 1), (0, 256, 1), (0, 16, 0)):
        with pytest.raises(B.BlocksError):
            B.slice_codes(*args)


@pytest.mark.parametrize("n", [4, B.DL_SLICES])
def test_slice_bounds_cover_every_code_once_but_the_shared_ends(n):
    b = B.slice_bounds(n)
    assert len(b) == n
    assert b[0][0] == 0 and b[-1][1] == 255
    assert all(b[k][1] == b[k + 1][0] for k in range(n - 1))
    covered = sorted({c for a, z in b for c in range(a, z + 1)})
    assert covered == list(range(256))


def test_slice_bounds_refuse_no_slice():
    with pytest.raises(B.BlocksError):
        B.slice_bounds(0)


def _slices(rise, fall, bounds, shift=None):
    out = []
    for k, (a, z) in enumerate(bounds):
        d = {c: (rise[c], fall[c]) for c in range(a, z + 1)}
        if shift and k == shift[0]:
            c = shift[1]
            d[c] = (d[c][0] + shift[2], d[c][1])
        out.append(d)
    return out


def test_join_map_known_full_map():
    c = np.arange(256)
    rise = 2.1e-9 + 5.5e-12 * c
    fall = 2.12e-9 + 5.4e-12 * c
    b = B.slice_bounds(4)
    # a shared code keeps the later slice's reading, whichever slice is off
    for k, want in ((1, 4e-12), (0, 0.0)):
        m = B.join_map(_slices(rise, fall, b, shift=(k, b[1][0], 4e-12)), sparse=False)
        r, f = m.rise, m.fall
        assert np.allclose(f, fall, rtol=0, atol=1e-18)
        assert r[b[1][0]] == pytest.approx(rise[b[1][0]] + want, abs=1e-18)
        assert m.overlap == pytest.approx(4e-12, abs=1e-18)
        assert np.allclose(np.delete(r, b[1][0]), np.delete(rise, b[1][0]), rtol=0, atol=1e-18)


def test_join_map_disagreeing_or_missing_fails():
    c = np.arange(256)
    rise, fall = 2.1e-9 + 5.5e-12 * c, 2.1e-9 + 5.5e-12 * c
    b = B.slice_bounds(4)
    with pytest.raises(B.BlocksError, match="apart"):
        B.join_map(_slices(rise, fall, b, shift=(2, b[2][0], 11e-12)), sparse=False)
    s = _slices(rise, fall, b)
    del s[2][150]
    with pytest.raises(B.BlocksError, match="missing"):
        B.join_map(s, sparse=False)
    s = _slices(rise, fall, b)
    s[3][256] = (1e-9, 1e-9)
    with pytest.raises(B.BlocksError, match="not asked for"):
        B.join_map(s, sparse=False)


# --------------------------------------------------------------------------
# The sparse map (46 codes)


def _grouped_map(coarse_steps, pattern):
    """A map that is exactly the sparse model: coarse step k (ps) between
    codes 16k and 16k + 16, each group's pattern the bottom group's scaled
    by its coarse step against the first."""
    d = np.zeros(256)
    base = coarse_steps[0]
    for c in range(256):
        m, j = divmod(c, 16)
        d[c] = 3000.0 + sum(coarse_steps[:m]) + pattern[j] * coarse_steps[m] / base
    return d * 1e-12


def _runs_of(d2, runs=B.SPARSE_RUNS):
    return [{c: tuple(d2[c]) for c in B.slice_codes(*r)} for r in runs]


def test_sparse_codes_are_the_46():
    codes = B.sparse_codes()
    assert len(codes) == 46
    assert codes[:17] == list(range(17)) and codes[-16:] == list(range(240, 256))
    assert set(codes[17:-16]) == set(range(32, 240, 16))
    runs = sorted({c for r in B.SPARSE_RUNS for c in B.slice_codes(*r)})
    assert runs == codes


def test_sparse_fill_reproduces_a_grouped_map_exactly():
    steps = [80.0 + 3.0 * k for k in range(16)]
    pattern = [0, 6, 11, 17, 20, 26, 31, 37, 38, 44, 49, 55, 58, 64, 69, 75]   # a carry dip at 8
    rise = _grouped_map(steps, pattern)
    fall = _grouped_map([s * 0.9 for s in steps], pattern) + 5e-12
    m = B.join_map(_runs_of(np.column_stack([rise, fall])), sparse=True)
    assert m.sparse and len(m.measured) == 46
    assert np.allclose(m.rise, rise, rtol=0, atol=1e-18)
    assert np.allclose(m.fall, fall, rtol=0, atol=1e-18)
    # code 200 = 16 * 12 + 8 lies 38 ps of the bottom pattern scaled by 116 / 80 above code 192
    assert (m.rise[200] - m.rise[192]) * 1e12 == pytest.approx(38 * 116 / 80)


@pytest.mark.parametrize("bump", [+2e-12, -2e-12])
def test_sparse_fill_scales_the_bottom_pattern_by_the_local_coarse_step(bump):
    steps = [80.0] * 8 + [160.0] * 8          # the upper half's coarse step is twice the first
    pattern = [5.0 * j for j in range(16)]
    d = _grouped_map(steps, pattern)
    d2 = np.column_stack([d, d])
    d2[5] += bump                              # the bottom group's code 5 reads off
    m = B.join_map(_runs_of(d2), sparse=True)
    assert (m.rise[16 * 3 + 5] - d[16 * 3 + 5]) == pytest.approx(bump, abs=1e-18)
    assert (m.rise[16 * 12 + 5] - d[16 * 12 + 5]) == pytest.approx(2 * bump, abs=1e-18)
    assert m.rise[241 + 4] == pytest.approx(d[245], abs=1e-18)   # the top group is measured


def test_sparse_fill_refuses_what_it_cannot_model():
    d = _grouped_map([80.0] * 16, [5.0 * j for j in range(16)])
    d2 = np.column_stack([d, d])
    runs = _runs_of(d2)
    del runs[0][7]
    with pytest.raises(B.BlocksError, match="missing"):
        B.join_map(runs, sparse=True)
    runs = _runs_of(d2)
    runs[1][24] = (3e-9, 3e-9)                 # a code the sparse map does not ask for
    with pytest.raises(B.BlocksError, match="not asked for"):
        B.join_map(runs, sparse=True)
    flat = d2.copy()
    flat[16] = flat[0]                          # no first coarse step to scale by
    with pytest.raises(B.BlocksError, match="coarse step"):
        B.sparse_fill({c: flat[c] for c in B.sparse_codes()}, 2)
    bad = {c: d2[c] for c in B.sparse_codes()}
    bad[240] = np.array([np.nan, 3e-9])
    with pytest.raises(B.BlocksError, match="finite"):
        B.sparse_fill(bad, 2)


def test_step_stats_both_orders():
    r = np.array([0.0, 10.0, 12.0, 11.0, 30.0]) * 1e-12
    assert B.step_stats(r) == (pytest.approx(19e-12), pytest.approx(-1e-12))
    r2 = np.array([0.0, 19.0, 18.0, 20.0, 30.0]) * 1e-12
    assert B.step_stats(r2) == (pytest.approx(19e-12), pytest.approx(-1e-12))
    with pytest.raises(B.BlocksError):
        B.step_stats([1e-9])
    with pytest.raises(B.BlocksError):
        B.step_stats([1e-9, float("nan"), 2e-9])


def test_dl_stim():
    s = B.dl_stim(64, 128)
    assert ".csparam cfirst=64" in s and ".csparam clast=128" in s and ".temp" not in s
    assert ".csparam cstride=1\n" in s
    assert ".csparam cstride=16\n" in B.dl_stim(16, 128, stride=16)
    for first, last, stride in ((16, 100, 16), (0, 255, 255)):
        with pytest.raises(B.BlocksError):
            B.dl_stim(first, last, stride=stride)
    assert ".param vscale=1\n" in s
    s = B.dl_stim(7, 7, vscale=1.01, temp=37.0)
    assert ".param vscale=1.01" in s and ".temp 37" in s
    for a, z in ((-1, 3), (3, 2), (200, 256)):
        with pytest.raises(B.BlocksError):
            B.dl_stim(a, z)


# --------------------------------------------------------------------------
# Sensitivity


def test_sensitivity_arithmetic():
    per_pct, per_10c = B.sensitivity(3.000e-9, 2.965e-9, 3.012e-9)
    assert per_pct == pytest.approx(-35.0, abs=1e-6)
    assert per_10c == pytest.approx(12.0, abs=1e-6)
    # a 2 % step and a 20 C step halve the figures
    per_pct, per_10c = B.sensitivity(3.000e-9, 2.965e-9, 3.012e-9, pct=2.0, dtemp=20.0)
    assert per_pct == pytest.approx(-17.5, abs=1e-6)
    assert per_10c == pytest.approx(6.0, abs=1e-6)


@pytest.mark.parametrize("args", [(0.0, 1e-9, 1e-9), (1e-9, float("nan"), 1e-9), (1e-9, 1e-9, -1e-9),
                                  (1e-9, 1e-9, None)])
def test_sensitivity_bad_input_fails(args):
    with pytest.raises(B.BlocksError):
        B.sensitivity(*args)


# --------------------------------------------------------------------------
# End to end


def _dl():
    c = np.arange(256)
    rise = 2.1e-9 + 5.6e-12 * c + 2e-16 * c ** 2
    fall = 2.13e-9 + 5.5e-12 * c
    return rise, fall


def test_fit_offset_exact_across_the_fold():
    rise, _ = _dl()
    codes = [0, 128, 255]
    off = 0.93e-9                  # phases wrap past 1 ns between the codes
    ph = np.mod(rise[codes] + off, TCK)
    got, res = B.fit_offset(codes, ph, rise)
    assert got == pytest.approx(off, abs=1e-15)
    assert np.max(np.abs(res)) < 1e-15


def test_fit_offset_residual_and_sign():
    rise, _ = _dl()
    codes = [0, 128, 255]
    ph = np.mod(rise[codes] + 0.3e-9 + np.array([0.0, 6e-12, 0.0]), TCK)
    off, res = B.fit_offset(codes, ph, rise)
    assert off == pytest.approx(0.3e-9 + 2e-12, abs=1e-15)
    assert res == pytest.approx([-2e-12, 4e-12, -2e-12], abs=1e-15)


@pytest.mark.parametrize("codes, ph", [([0], [0.1e-9]), ([0, 0], [0.1e-9, 0.1e-9]),
                                       ([0, 256], [0.1e-9, 0.2e-9]), ([0, 1], [0.1e-9])])
def test_fit_offset_bad_input_fails(codes, ph):
    rise, _ = _dl()
    with pytest.raises(B.BlocksError):
        B.fit_offset(codes, ph, rise)


def test_e2e_fit_adds_the_decision_instant():
    rise, fall = _dl()
    dmap = B.DelayMap(rise, fall, 0.0)
    tdec = B.Tdec(15e-12, 25e-12, 2e-12)
    off0, off1 = 0.61e-9, 0.11e-9        # before the decision instants
    pts = [lane.MapPoint(c, float(np.mod(rise[c] + off0, TCK)), float(np.mod(fall[c] + off1, TCK)))
           for c in (0, 128, 255)]
    e = B.e2e_fit("long", pts, tdec, dmap)
    assert e.offset0 == pytest.approx(off0 + 15e-12, abs=1e-15)
    assert e.offset1 == pytest.approx(off1 + 25e-12, abs=1e-15)
    assert e.residual < 1e-15
    assert 0 <= e.s0[0] < TCK and 0 <= e.s1[0] - e.s0[0] < TCK
    assert np.all(np.diff(e.s0) > 0) and np.all(np.diff(e.s1) > 0)
    # the instants themselves, mod 1 ns, at every code
    assert np.allclose(np.mod(e.s0 - rise - off0 - 15e-12 + TCK / 2, TCK), TCK / 2, atol=1e-15)
    j = e.to_json()
    assert len(j["s0_s"]) == 256 and j["e2e_codes"] == [0, 128, 255]


def test_unwrap_pair_puts_s1_half_a_period_after_s0():
    rise, fall = _dl()
    s0, s1 = B.unwrap_pair(rise, fall, 0.4e-9, 0.9e-9)
    assert s0[0] == pytest.approx(np.mod(rise[0] + 0.4e-9, TCK))
    assert s1[0] - s0[0] == pytest.approx(np.mod(fall[0] + 0.9e-9 - rise[0] - 0.4e-9, TCK))
    assert s1[0] - s0[0] == pytest.approx(0.53e-9)


def test_duty_error_both_orders_and_scale():
    s0 = np.array([0.10, 0.20, 0.30]) * 1e-9
    a = s0 + TCK / 2 + np.array([3e-12, -12e-12, 5e-12])
    b = s0 + TCK / 2 + np.array([-12e-12, 3e-12, 5e-12])
    assert B.duty_error(s0, a) == pytest.approx(12e-12)
    assert B.duty_error(s0, b) == pytest.approx(12e-12)
    assert B.duty_error(s0, s0 + TCK / 2 + 2 * np.array([3e-12, -12e-12, 5e-12])) == pytest.approx(24e-12)
    with pytest.raises(B.BlocksError):
        B.duty_error(s0, a[:2])
    with pytest.raises(B.BlocksError):
        B.duty_error([], [])


# --------------------------------------------------------------------------
# Sampler


def _trip_run(offset, vdd=VDD, flips=1):
    t = np.arange(0, 60e-9, 5e-12)
    edges = 1e-9 + np.arange(1, 58) * 1e-9
    vin = 0.9 - 0.02 + 0.75e-3 / 1e-9 * (t - 1e-9)    # 0.75 mV a cycle
    q = np.zeros_like(t)
    for e in edges:
        x = np.interp(e, t, vin) - 0.9
        d = x > offset
        if flips == 2 and e > 50e-9:
            d = False
        q[(t >= e + 0.1e-9) & (t < e + 1.0e-9)] = vdd * d
    return t, q, vin, edges


def test_trip_offset_known():
    for off in (4.2e-3, -7.1e-3):
        t, q, vin, e = _trip_run(off)
        assert B.trip_offset(t, q, vin, e, 0.9, VDD) == pytest.approx(off, abs=0.4e-3)


def test_trip_offset_twice_or_unresolved_fails():
    t, q, vin, e = _trip_run(4e-3, flips=2)
    with pytest.raises(B.BlocksError, match="turn"):
        B.trip_offset(t, q, vin, e, 0.9, VDD)
    t, q, vin, e = _trip_run(4e-3)
    q[(t > e[10] + 0.5e-9) & (t < e[10] + 0.95e-9)] = VDD / 2
    with pytest.raises(B.BlocksError, match="unresolved"):
        B.trip_offset(t, q, vin, e, 0.9, VDD)
    t, q, vin, e = _trip_run(-0.1)             # already 1 at the start
    with pytest.raises(B.BlocksError):
        B.trip_offset(t, q, vin, e, 0.9, VDD)


def test_aperture_known_ramp():
    ts = np.arange(-20, 101, 2) * 1e-12
    f = np.clip((ts - 10e-12) / 40e-12, 0, 1)           # F rises linearly over 10..50 ps
    for scale in (1.0, -3.0):                            # the split's sign and size do not matter
        vs = scale * (0.2 - 0.4 * f)
        ap, f50 = B.aperture(ts, vs)
        assert ap == pytest.approx(32e-12, abs=1e-15)
        assert f50 == pytest.approx(30e-12, abs=1e-15)


def test_aperture_flat_or_unordered_fails():
    ts = np.arange(-20, 101, 2) * 1e-12
    with pytest.raises(B.BlocksError):
        B.aperture(ts, np.zeros_like(ts))
    with pytest.raises(B.BlocksError):
        B.aperture(ts[::-1], np.linspace(0, 1, ts.size))


def test_parse_prints():
    v = B.parse_prints((CASES / "blocks_prints.log").read_text(), ["vt0", "vt1"])
    assert v == {"vt0": pytest.approx(0.90647483326), "vt1": pytest.approx(0.90651)}
    with pytest.raises(B.BlocksError, match="2 times"):
        B.parse_prints((CASES / "blocks_prints_twice.log").read_text(), ["idsat"])
    with pytest.raises(B.BlocksError, match="not a number"):
        B.parse_prints((CASES / "blocks_prints_garbled.log").read_text(), ["idsat"])
    with pytest.raises(B.BlocksError, match="0 times"):
        B.parse_prints((CASES / "blocks_prints.log").read_text(), ["idsat"])


def test_read_vref_table():
    tab = B.read_table(CASES / "blocks_vref_taps.txt", ["code", "v0", "v1"])
    assert tab["code"].tolist() == list(range(32))
    step = np.diff(tab["v0"])
    # 400 mV over 31 steps at 1.8 V
    assert np.allclose(step, 0.4 / 31, rtol=0.02)
    with pytest.raises(B.BlocksError):
        B.read_table(CASES / "blocks_vref_taps.txt", ["code", "v1", "v0", "x"])


# --------------------------------------------------------------------------
# The figures object


def _wave(key):
    t = [k * 5e-12 for k in range(-100, 1001)]
    return {"t": t, key: [0.0] * len(t)}


def complete_figures():
    route = {"edge_rise": _wave("v"), "edge_fall": _wave("v"), "v_low": 0.0, "v_high": 1.8,
             "xtalk": [{"aggressor": a, "victim": v, "edge": e, **_wave("dv")}
                       for a, v, e in sorted(B.XTALK_CASES, key=str)],
             "s0_s": [k * 5e-12 for k in range(256)], "s1_s": [0.5e-9 + k * 5e-12 for k in range(256)],
             "e2e_codes": [0, 128, 255], "e2e_residual_s": 1e-12, "strobe": {}}
    return {"corner": "tt", "vdd": 1.8, "temp": 27.0, "ui_s": UI,
            "routes": {"long": dict(route), "short": dict(route)},
            "dl_rise_s": [2e-9] * 256, "dl_fall_s": [2e-9] * 256, "tdec_s0_s": 1e-11,
            "tdec_s1_s": 1e-11, "aperture_s": 2e-11, "duty_error_s": 5e-12, "step_max_s": 1e-11,
            "step_min_s": 1e-12, "vref_v": [0.7 + k * 0.013 for k in range(32)],
            "sampler_offset_v": 0.01, "sampler_noise_v": 3e-4, "fingerprint_idsat_a": 4.7e-4}


def test_check_figures_complete():
    assert B.check_figures(complete_figures()) == []


@pytest.mark.parametrize("damage, says", [
    (lambda f: f.pop("aperture_s"), "missing aperture_s"),
    (lambda f: f.__setitem__("vref_v", [0.9] * 31), "vref_v"),
    (lambda f: f["routes"].pop("short"), "routes.short missing"),
    (lambda f: f["routes"]["long"].pop("v_high"), "routes.long.v_high missing"),
    (lambda f: f["routes"]["long"].__setitem__("e2e_residual_s", 7e-12), "residual"),
    (lambda f: f["routes"]["long"]["xtalk"].pop(), "lacks"),
    (lambda f: f["routes"]["long"].__setitem__("edge_rise", {"t": [0.0, 1e-9], "v": [0, 1]}), "less than"),
    (lambda f: f["routes"]["short"]["s1_s"].__setitem__(100, 0.0), "falls"),
    (lambda f: f.__setitem__("tdec_s0_s", float("nan")), "tdec_s0_s"),
    (lambda f: f["routes"]["long"].pop("strobe"), "routes.long.strobe missing"),
])
def test_check_figures_finds_what_is_wrong(damage, says):
    f = complete_figures()
    damage(f)
    problems = B.check_figures(f)
    assert any(says in p for p in problems), problems


def test_check_figures_one_route_asked():
    f = complete_figures()
    f["routes"].pop("short")
    assert B.check_figures(f, ["long"]) == []


def test_write_json_round_trip(tmp_path):
    import json
    f = complete_figures()
    p = B.write_json(f, tmp_path / "blocks.json")
    assert json.loads(p.read_text()) == f
    assert math.isclose(json.loads(p.read_text())["ui_s"], 500e-12)


def _stepped_clocks(schedule, phases, drift=0.0, vdd=VDD):
    """cks and cksb as a lane map run would give them: each code's own phases
    (s0, s1) once settled, `drift` off before it has run E2E_SETTLE."""
    t = np.arange(0, lane.T_MAP0 + len(schedule) * lane.MAP_SLOT, 2e-12)
    runs = []
    for j, c in enumerate(schedule):
        t0 = 0.0 if j == 0 else lane.T_MAP0 + j * lane.MAP_SLOT
        if not runs or runs[-1][0] != c:
            runs.append([c, t0])
    w = {"time": t}
    for k, name in ((0, "cks"), (1, "cksb")):
        v = np.zeros_like(t)
        for n in range(int(t[-1] / TCK) + 1):
            # the phase this edge carries: that of the code it entered the line under
            te = lane.T_EDGE0 + n * TCK
            c, t0 = [r for r in runs if r[1] <= te][-1]
            settled = t0 == 0 or te >= t0 + B.E2E_SETTLE
            x = te + phases[c][k] + (0.0 if settled else drift)
            v += vdd * (np.clip((t - x + 10e-12) / 20e-12, 0, 1) - np.clip((t - x - 490e-12) / 20e-12, 0, 1))
        w[f"v(xrx.{name})"] = v
    return w


STEPPED = [0] + [128] * 4 + [255] * 4


def test_e2e_phases_read_the_settled_edges():
    sched = STEPPED
    phases = {0: (0.355e-9, 0.837e-9), 128: (0.055e-9, 0.530e-9), 255: (0.759e-9, 0.205e-9)}
    w = _stepped_clocks(sched, phases, drift=-15e-12)
    pts = B.e2e_phases(w, VDD, sched)
    assert [p.code for p in pts] == [0, 128, 255]
    for p in pts:
        assert p.s0 == pytest.approx(phases[p.code][0], abs=0.2e-12)
        assert p.s1 == pytest.approx(phases[p.code][1], abs=0.2e-12)


def test_e2e_phases_short_hold_or_missing_clock_fails():
    sched = [0, 128, 255]                       # one slot each: no settled edge
    w = _stepped_clocks(sched, {0: (0.3e-9, 0.8e-9), 128: (0.1e-9, 0.6e-9), 255: (0.7e-9, 0.2e-9)})
    with pytest.raises(B.BlocksError, match="settled"):
        B.e2e_phases(w, VDD, sched)
    w = _stepped_clocks([0, 0], {0: (0.3e-9, 0.8e-9)})
    assert B.e2e_phases(w, VDD, [0, 0])[0].s1 == pytest.approx(0.8e-9, abs=0.2e-12)
    del w["v(xrx.cksb)"]
    with pytest.raises(KeyError):
        B.e2e_phases(w, VDD, [0, 0])
    with pytest.raises(B.BlocksError, match="comes back"):
        B.e2e_phases(w, VDD, [0, 255, 255, 0])


def test_e2e_stim_quiet_neighbours_and_codes():
    sched = STEPPED
    s, t_stop = B.e2e_stim(VDD, "short", sched)
    assert t_stop == pytest.approx(lane.T_MAP0 + len(sched) * lane.MAP_SLOT)
    assert "route_short" in s and "Venb en_b_s 0 0\n" in s
    for k in range(1, 7):
        assert f"Vag{k} ag{k}_tx_s 0 0\n" in s and f"Cag{k}r ag{k}_rx 0 200f" in s
    # code bit 7 rises when 128 starts, bit 0 when 255 starts
    t128 = lane.T_MAP0 + 1 * lane.MAP_SLOT
    t255 = lane.T_MAP0 + 5 * lane.MAP_SLOT
    line7 = next(ln for ln in s.splitlines() if ln.startswith("Vdl7 "))
    line0 = next(ln for ln in s.splitlines() if ln.startswith("Vdl0 "))
    assert f"{t128 - 50e-12:.5e} 0" in line7 and f"{t128 + 50e-12:.5e} 1.8" in line7
    assert f"{t255 - 50e-12:.5e} 0" in line0 and f"{t128 - 50e-12:.5e}" not in line0


def _square(t, high, period=1e-9, first=0.2e-9, tr=30e-12):
    ph = np.mod(t - first, period)
    return VDD * np.interp(ph, [0, tr, high, high + tr, period], [0, 1, 1, 0, 0])


def test_strobe_duty_both_signs():
    t = np.arange(0, 12e-9, 1e-12)
    assert B.strobe_duty(t, _square(t, 495.7e-12), VDD, 4e-9) == pytest.approx(-4.3e-12, abs=0.05e-12)
    assert B.strobe_duty(t, _square(t, 508.6e-12), VDD, 4e-9) == pytest.approx(8.6e-12, abs=0.05e-12)
    with pytest.raises(B.BlocksError):
        B.strobe_duty(t, _square(t, 495e-12), VDD, 10.5e-9)
    with pytest.raises(B.BlocksError):
        B.strobe_duty(t, _square(t, 300e-12), VDD, 4e-9)


def test_dl_stim_duty():
    assert ".param duty=-4.3000e-12" in B.dl_stim(0, 3, duty=-4.3e-12)
    with pytest.raises(B.BlocksError):
        B.dl_stim(0, 3, duty=60e-12)


# --------------------------------------------------------------------------
# Closed-eye check run before any delay map


def _rc_edges(tau, v_low=0.0, v_high=1.8, route="long"):
    step = 1e-12
    t = np.arange(-500, 4501) * step
    s = np.where(t > 0, 1 - np.exp(-np.maximum(t, 0) / tau), 0.0)
    rise = {"t": t.tolist(), "v": (v_low + (v_high - v_low) * s).tolist()}
    fall = {"t": t.tolist(), "v": (v_high - (v_high - v_low) * s).tolist()}
    xt = [{"aggressor": a, "victim": v, "edge": e, "t": [0.0, 9 * UI], "dv": [0.0, 0.0]}
          for a in (1, 2) for v in (0, 1) for e in ("rise", "fall")]
    return B.RouteEdges(route, rise, fall, v_low, v_high, xt, 0.3e-9, 0.2e-9, 15e-12)


def test_closed_eyes_open_and_slow_routes():
    # tau 100 ps settles within a UI: open.  tau 800 ps: a lone bit climbs only
    # 1 - exp(-500/800) = 46.5 % of the swing, under mid-level: closed, with a
    # negative margin
    asked = []
    got = B.closed_eyes({"long": _rc_edges(100e-12), "short": _rc_edges(800e-12, route="short")}, VDD,
                        lambda: asked.append(1) or 3e-4)
    assert "long" not in got
    assert got["short"].margin_ui < 0
    assert "input noise 0.30 mV rms" in got["short"].assumes
    assert asked == [1]
    # two closed routes measure the noise once
    asked.clear()
    got = B.closed_eyes({"long": _rc_edges(800e-12), "short": _rc_edges(800e-12, route="short")}, VDD,
                        lambda: asked.append(1) or 3e-4)
    assert sorted(got) == ["long", "short"] and asked == [1]


def test_closed_eyes_measure_no_noise_for_open_routes():
    def never():
        raise AssertionError("noise measured for an open eye")
    assert B.closed_eyes({"long": _rc_edges(100e-12)}, VDD, never) == {}


def test_closed_eyes_no_swing_known_margin():
    # both segments fighting: no swing; margin -(2 * 7.03 * 2 ps + 15 ps) / 2 = -21.57 ps
    e = _rc_edges(100e-12, v_low=0.923, v_high=0.924)
    got = B.closed_eyes({"long": e}, VDD, lambda: 3e-4)
    assert got["long"].margin_ui == pytest.approx(-21.569e-12 / UI, rel=1e-3)
    # the cost entry beside the routes is skipped
    assert B.closed_eyes({"_cost": (1.0, 1.0), "long": _rc_edges(100e-12)}, VDD, lambda: 3e-4) == {}


def _ramped(t, high, tr, tf, period=1e-9, first=0.2e-9):
    ph = np.mod(t - first, period)
    return VDD * np.interp(ph, [0, tr, high, high + tf, period], [0, 1, 1, 0, 0])


def test_strobe_ramps_rise_and_fall_apart():
    t = np.arange(0, 12e-9, 0.5e-12)
    # linear ramps of 150 and 100 ps: 10-90 % is 0.8 of each
    r, f = B.strobe_ramps(t, _ramped(t, 500e-12, 150e-12, 100e-12), VDD, 4e-9)
    assert r == pytest.approx(120e-12, abs=0.5e-12) and f == pytest.approx(80e-12, abs=0.5e-12)
    r, f = B.strobe_ramps(t, _ramped(t, 500e-12, 100e-12, 150e-12), VDD, 4e-9)
    assert r == pytest.approx(80e-12, abs=0.5e-12) and f == pytest.approx(120e-12, abs=0.5e-12)
    with pytest.raises(B.BlocksError):
        B.strobe_ramps(t, _ramped(t, 500e-12, 150e-12, 100e-12), VDD, 11.5e-9)
    with pytest.raises(B.BlocksError):
        B.strobe_ramps(t, np.zeros_like(t), VDD, 4e-9)


def test_dl_stim_ramps():
    s = B.dl_stim(0, 3, ramps=(120e-12, 80e-12))
    assert ".param trise=1.5000e-10" in s and ".param tfall=1.0000e-10" in s
    with pytest.raises(B.BlocksError):
        B.dl_stim(0, 3, ramps=(120e-12, 0.0))


# --------------------------------------------------------------------------
# Crosstalk on the strobe pair

TX_PHASE = 0.46e-9
CK_DELAY = 250e-12
AGG_LATE = 1e-12          # the synthetic neighbours' pads cross this late against the plan


def test_strobe_events_alternate_and_line_up():
    ev = B.strobe_events()
    assert len(ev) == 16 and len(set(ev)) == 16
    pads = B.strobe_event_times(ev, TX_PHASE)
    for e, t in zip(ev, pads):
        phase = (t - B.T_EDGE0 - TX_PHASE - e.parity * UI) % B.TCK
        assert min(phase, B.TCK - phase) == pytest.approx(0, abs=1e-15)
    assert all(b - a == pytest.approx(B.STROBE_SLOT * UI + (eb.parity - ea.parity) * UI)
               for a, b, ea, eb in zip(pads[:-1], pads[1:], ev[:-1], ev[1:]))
    # each neighbour's own edges alternate, starting from low
    for agg in B.STROBE_AGGRESSORS:
        edges = [e.edge for e in ev if e.aggressor == agg]
        assert edges == ["rise", "fall", "rise", "fall"]
    assert pads[-1] + (max(B.STROBE_BITS) + 1) * UI + CK_DELAY < B.strobe_stop(len(ev))


def test_strobe_stim_places_sources_before_pads():
    ev = B.strobe_events()
    pads = B.strobe_event_times(ev, TX_PHASE)
    by_agg = {}
    for e, t in zip(ev, pads):
        by_agg.setdefault(e.aggressor, []).append((t, e.edge))
    s = B.strobe_stim(VDD, "long", by_agg, B.strobe_stop(len(ev)))
    assert "route_long" in s and "Venrx" in s and ".tran 5p" in s
    for agg in B.STROBE_AGGRESSORS:
        assert f"Vag{agg} ag{agg}_tx_s 0 PWL(" in s and f"Cag{agg}r ag{agg}_rx 0 200f" in s
    first = pads[0] - B.D_AGG_GUESS
    assert f"{first - 25e-12:.5e} 0 {first + 25e-12:.5e} 1.8" in s
    quiet = B.strobe_stim(VDD, "long", {}, B.strobe_stop(len(ev)))
    assert "Vag3 ag3_tx_s 0 PWL(0.00000e+00 0)" in quiet


def _clock(t, rises, delays, vdd=VDD, ramp=40e-12):
    """A 1 GHz clock: rising edge k at rises[k] + delays[k], falling half a period later."""
    pts_t, pts_v = [0.0], [0.0]
    for r, d in zip(rises, delays):
        for x, v in ((r + d - ramp / 2, 0.0), (r + d + ramp / 2, vdd),
                     (r + d + UI - ramp / 2, vdd), (r + d + UI + ramp / 2, 0.0)):
            pts_t.append(x)
            pts_v.append(v)
    return np.interp(t, pts_t, pts_v)


def _levels(t, times_edges, vdd=VDD, ramp=50e-12):
    pts_t, pts_v, level = [0.0], [0.0], 0.0
    for x, edge in sorted(times_edges):
        new = vdd if edge == "rise" else 0.0
        pts_t += [x - ramp / 2, x + ramp / 2]
        pts_v += [level, new]
        level = new
    return np.interp(t, pts_t, pts_v)


def ck_shift_wanted(e, j):
    """The synthetic answer: a neighbour edge moves the next strobe rising edge's ck
    by -a ps when it rises and +a ps when it falls (a its number), half that a UI
    later (parity 1)."""
    a = e.aggressor * 1e-12 * (1 if e.edge == "fall" else -1)
    return a if j == 0 else a / 2 if j == 1 else 0.0


def synthetic_strobe_runs():
    ev = B.strobe_events()
    pads = B.strobe_event_times(ev, TX_PHASE)
    t_stop = B.strobe_stop(len(ev))
    t = np.arange(0.0, t_stop, 2e-12)
    n = int(t_stop / B.TCK) + 1
    rises = B.T_EDGE0 + TX_PHASE + np.arange(-1, n) * B.TCK
    delay = np.full(rises.size, CK_DELAY)
    for e, x in zip(ev, pads):
        k = int(np.argmin(np.abs(rises - (x + AGG_LATE - e.parity * UI))))
        if e.parity == 0:
            delay[k] += ck_shift_wanted(e, 0)
        else:
            delay[k + 1] += ck_shift_wanted(e, 1)
    stq = _clock(t, rises, np.full(rises.size, 40e-12))
    quiet = {"time": t, "v(dqs_t_tx)": _clock(t, rises, np.zeros(rises.size)),
             "v(ck)": _clock(t, rises, np.full(rises.size, CK_DELAY)),
             "v(st_in)": stq, "v(sc_in)": VDD - stq}
    w = dict(quiet)
    w["v(ck)"] = _clock(t, rises, delay)
    bump = np.zeros(t.size)
    x0 = pads[0] + AGG_LATE          # neighbour 3 rising, parity 0: 30 mV at 100 ps on DQS_t
    bump += np.interp(t, [x0 + 50e-12, x0 + 100e-12, x0 + 150e-12], [0, 0.03, 0], left=0, right=0)
    w["v(st_in)"] = stq + bump
    for agg in B.STROBE_AGGRESSORS:
        w[f"v(ag{agg}_tx)"] = _levels(t, [(x + AGG_LATE, e.edge) for e, x in zip(ev, pads)
                                         if e.aggressor == agg])
    return w, quiet, ev, pads


def test_analyse_strobe_known_answers():
    w, quiet, ev, pads = synthetic_strobe_runs()
    s = B.analyse_strobe(w, quiet, VDD, "long", ev, pads)
    assert s.ck_delay == pytest.approx(CK_DELAY, abs=0.05e-12)
    assert s.d_agg == pytest.approx(B.D_AGG_GUESS + AGG_LATE, abs=0.05e-12)
    assert s.offset == pytest.approx(AGG_LATE, abs=0.05e-12)
    phase = (s.tx_rise - B.T_EDGE0 - TX_PHASE) % B.TCK
    assert min(phase, B.TCK - phase) == pytest.approx(0, abs=0.05e-12)
    at = {(m["aggressor"], m["edge"]): dict(zip(m["bits"], m["dt"])) for m in s.timing}
    assert len(at) == 8 and all(sorted(v) == list(B.STROBE_BITS) for v in at.values())
    for e in ev:
        for j in B.STROBE_BITS:
            assert at[(e.aggressor, e.edge)][j] == pytest.approx(ck_shift_wanted(e, j), abs=0.02e-12)
    x = next(x for x in s.xtalk if (x["aggressor"], x["edge"]) == (3, "rise"))
    dv = np.array(x["dv_t"])
    assert dv.max() == pytest.approx(0.03, abs=1e-4)
    assert x["t"][int(np.argmax(dv))] == pytest.approx(100e-12 - AGG_LATE, abs=5e-12)
    assert np.max(np.abs(x["dv_c"])) < 1e-9
    other = next(x for x in s.xtalk if (x["aggressor"], x["edge"]) == (4, "rise"))
    assert np.max(np.abs(other["dv_t"])) < 1e-9
    # the figures read back through the model
    from wendqs import model
    st = model.parse_strobe(model._Reader("test"), s.to_json(), "strobe", UI)
    assert model.strobe_jitter(st, UI).pp_s > 0


def test_analyse_strobe_refuses_short_quiet_run():
    w, quiet, ev, pads = synthetic_strobe_runs()
    keep = quiet["time"] < quiet["time"][-1] - 5e-9
    short = {k: v[keep] for k, v in quiet.items()}
    with pytest.raises(B.BlocksError, match="quiet strobe run ends"):
        B.analyse_strobe(w, short, VDD, "long", ev, pads)


def test_ck_shifts_sign_and_missing_edge():
    rises = 1e-9 + np.arange(40) * B.TCK
    quiet = rises + CK_DELAY
    event = quiet.copy()
    event[5] += 3e-12
    got = B.ck_shifts(event, quiet, rises, rises[5], CK_DELAY, bits=(-2, 0, 2))
    assert got == pytest.approx([0.0, 3e-12, 0.0], abs=1e-18)
    with pytest.raises(B.BlocksError, match="ck has no rising edge"):
        B.ck_shifts(np.delete(event, 5), quiet, rises, rises[5], CK_DELAY, bits=(0,))
    with pytest.raises(B.BlocksError, match="no strobe rising edge"):
        B.ck_shifts(event, quiet, rises, rises[5] + UI / 2, CK_DELAY, bits=(0,))
