"""Tests of wendqs.measure, each on a signal whose answer is worked by hand."""
from pathlib import Path

import numpy as np
import pytest

from wendqs import measure as m
from wendqs.prbs import bytes_from_bits, prbs7

CASES = Path(__file__).parent / "cases"
UI = 500e-12
PS = 1e-12


def pwl(points, step=1 * PS):
    """Sample a piecewise-linear waveform on a 1 ps grid plus its own corners."""
    tp = np.array([p[0] for p in points])
    vp = np.array([p[1] for p in points])
    t = np.union1d(np.arange(tp[0], tp[-1], step), tp)
    return t, np.interp(t, tp, vp)


def data_wave(levels, jitter, tr=100 * PS, ui=UI):
    """A bit waveform: bit k holds levels[k] from k*ui; the change into bit k is a
    linear edge of tr centred on k*ui + jitter[k]."""
    pts = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            c = k * ui + jitter[k]
            pts += [(c - tr / 2, levels[k - 1]), (c + tr / 2, levels[k])]
    pts.append((len(levels) * ui, levels[-1]))
    return pwl(pts)


# ------------------------------------------------------------------ read_wrdata

def test_read_real_wrdata():
    d = m.read_wrdata(CASES / "wrdata_rc.txt")
    assert list(d) == ["time", "v(a)", "v(b)", "i(vdd)"]
    assert len(d["time"]) == 70
    assert d["time"][0] == 0.0 and d["time"][-1] == pytest.approx(1e-9)
    assert np.all(d["i(vdd)"] == -1.8e-3)
    # the PWL edges are 100-150 ps up and 600-650 ps down: 0.9 V at 125 and 625 ps
    assert m.crossings(d["time"], d["v(a)"], 0.9, "rise") == pytest.approx([125 * PS], abs=1e-16)
    assert m.crossings(d["time"], d["v(a)"], 0.9, "fall") == pytest.approx([625 * PS], abs=1e-16)
    # 100 ohm x 0.5 pF: v(b) rises behind v(a) and falls behind it
    assert 125 * PS < m.crossings(d["time"], d["v(b)"], 0.9, "rise")[0] < 250 * PS
    assert 625 * PS < m.crossings(d["time"], d["v(b)"], 0.9, "fall")[0] < 750 * PS


def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        m.read_wrdata(tmp_path / "nothing.txt")


@pytest.mark.parametrize("name, message", [
    ("wrdata_empty.txt", "empty"),
    ("wrdata_header_only.txt", "data rows"),
    ("wrdata_no_header.txt", "no header"),
    ("wrdata_not_singlescale.txt", "wr_singlescale"),
    ("wrdata_columns.txt", "fields"),
    ("wrdata_truncated.txt", "fields"),
    ("wrdata_nonnumeric.txt", "non-numeric"),
    ("wrdata_time_backwards.txt", "time does not increase"),
])
def test_read_garbled_file_fails(name, message):
    with pytest.raises(ValueError, match=message):
        m.read_wrdata(CASES / name)


def test_read_nan_field_fails(tmp_path):
    p = tmp_path / "nan.txt"
    p.write_text(" time v(a)\n 0.0 0.0\n 1e-12 nan\n 2e-12 0.0\n")
    with pytest.raises(ValueError, match="non-finite"):
        m.read_wrdata(p)


# ------------------------------------------------------------------ crossings

def test_crossings_rise_fall_both():
    # up 0 -> 1 V over 1..2 s, down 1 -> 0 V over 3..5 s, up again 6..7 s
    t, v = pwl([(0, 0), (1, 0), (2, 1), (3, 1), (5, 0), (6, 0), (7, 1), (8, 1)], step=0.5)
    assert list(m.crossings(t, v, 0.5, "rise")) == pytest.approx([1.5, 6.5])
    assert list(m.crossings(t, v, 0.5, "fall")) == pytest.approx([4.0])
    assert list(m.crossings(t, v, 0.25, "fall")) == pytest.approx([4.5])
    assert list(m.crossings(t, v, 0.25, "rise")) == pytest.approx([1.25, 6.25])
    assert list(m.crossings(t, v, 0.5, "both")) == pytest.approx([1.5, 4.0, 6.5])
    assert m.crossings(t, v, 2.0, "both").size == 0


def test_crossings_bad_input():
    with pytest.raises(ValueError):
        m.crossings([0, 1, 2], [0, 1, 0], 0.5, "up")
    with pytest.raises(ValueError):
        m.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(ValueError):
        m.crossings([0, 1, 2], [0, 1], 0.5)


# ------------------------------------------------------------------ sample_bits

def test_sample_bits():
    t, v = pwl([(0, 0), (1, 0), (2, 1), (3, 1), (5, 0)], step=0.5)
    # at 1.4 v = 0.4, at 1.6 v = 0.6, at 4.2 v = 0.4
    assert m.sample_bits(t, v, [0.5, 1.4, 1.6, 2.5, 4.2], 0.5) == [0, 0, 1, 1, 0]
    with pytest.raises(ValueError):
        m.sample_bits(t, v, [5.5], 0.5)


# ------------------------------------------------------------------ align / compare

def test_align_finds_latency_and_errors():
    sent = prbs7(200)
    received = [1, 0, 1, 1, 0] + sent + [0, 1]
    received[5 + 17] ^= 1
    received[5 + 150] ^= 1
    assert m.align(sent, received, max_latency=12) == (5, 2, 200)
    assert m.compare_at(sent, received, 5) == (2, 200)
    assert m.compare_at(sent, received, 4)[0] > 50


def test_align_tie_takes_smallest_latency():
    sent = [0, 1] * 8
    received = sent + [0, 1]
    assert m.align(sent, received, max_latency=2, min_compared=16) == (0, 0, 16)


def test_align_too_few_compared_fails():
    sent = prbs7(130)
    with pytest.raises(ValueError, match="need at least 127"):
        m.align(sent, sent, max_latency=5)
    with pytest.raises(ValueError):
        m.compare_at(sent, sent[:10], 0, min_compared=11)
    with pytest.raises(ValueError):
        m.compare_at(sent, [0, 2, 1], 0)


def test_words_compare():
    sent = bytes_from_bits(prbs7(8 * 20))
    received = [[0] * 8, [1] * 8, [0, 1] * 4] + [list(b) for b in sent]
    received[3 + 7][2] ^= 1
    assert m.words_compare(sent, received, 3) == 1
    assert m.words_compare(sent, received, 2) >= 15
    ints = [sum(b << i for i, b in enumerate(w)) for w in sent]
    assert m.words_compare(ints, received, 3) == 1
    with pytest.raises(ValueError):
        m.words_compare(sent, received, 3, min_compared=21)
    with pytest.raises(ValueError):
        m.words_compare([[0] * 8], [[0] * 16], 0)


# ------------------------------------------------------------------ eye

# Bits 0 1 1 0 0 1 0 1 0 1, held at 0 / 1.8 V except a weak 1 (1.5 V) and a
# weak 0 (0.3 V) side by side: 1.5 -> 0.3 is symmetric about 0.9 V, so every
# crossing of 0.9 V sits at its edge's centre.  Edge centres move by the jitter
# (ps): the earliest -30, the latest +20, so the crossings spread 50 ps.
LEVELS = [0, 1.8, 1.5, 0.3, 0, 1.8, 0, 1.8, 0, 1.8, 0]
JITTER = [0, -30, 0, 20, 0, 10, -30, 0, 20, -10, 0]


def test_eye_by_hand_with_wrap_at_fold():
    t, v = data_wave(LEVELS, np.array(JITTER) * PS)
    # phase 0 on a bit boundary: the crossings sit at -30..+20 ps, across the fold
    e = m.eye(t, v, UI, t0=0.0, threshold=0.9)
    assert e["width_s"] == pytest.approx(450 * PS, abs=1e-15)
    assert e["width_ui"] == pytest.approx(0.9, abs=1e-6)
    assert e["spread_s"] == pytest.approx(50 * PS, abs=1e-15)
    # cluster middle -5 ps, centre opposite it: 245 ps
    assert e["centre_phase_s"] == pytest.approx(245 * PS, abs=1e-15)
    assert e["height_v"] == pytest.approx(1.5 - 0.3, abs=1e-9)
    assert e["n_crossings"] == 8  # edges into bits 1, 3, 5, 6, 7, 8, 9, 10
    assert e["n_samples"] == 11


def test_eye_same_eye_from_a_fold_mid_bit():
    t, v = data_wave(LEVELS, np.array(JITTER) * PS)
    # phase 0 at a bit's middle: crossings at 220..270 ps, centre 245 - 250 = -5 ps -> 495 ps
    e = m.eye(t, v, UI, t0=250 * PS, threshold=0.9)
    assert e["width_ui"] == pytest.approx(0.9, abs=1e-6)
    assert e["centre_phase_s"] == pytest.approx(495 * PS, abs=1e-15)
    assert e["height_v"] == pytest.approx(1.2, abs=1e-9)


def test_eye_height_taken_at_exactly_the_centre_phase():
    # triangle 1010: 0 V at even bit middles, 1.8 V at odd ones, crossing 0.9 V
    # on every bit boundary; the centre is at 250 ps, where it peaks.  5 ps off
    # centre would lose 2 * 1.8 * 5/500 = 36 mV.
    pts = [(k * UI + UI / 2, 1.8 * (k % 2)) for k in range(-1, 12)]
    t, v = pwl(pts)
    t, v = t - t[0], v
    t0 = UI / 2  # a bit boundary (the triangle's first corner is at t = 0 after the shift)
    e = m.eye(t, v, UI, t0=t0, threshold=0.9, t_stop=t0 + 10 * UI)
    assert e["width_ui"] == pytest.approx(1.0, abs=1e-6)
    assert e["centre_phase_s"] == pytest.approx(250 * PS, abs=1e-15)
    assert e["height_v"] == pytest.approx(1.8, abs=1e-6)


def test_eye_closed_signal_fails():
    t = np.linspace(0, 5 * UI, 101)
    with pytest.raises(ValueError, match="crossings"):
        m.eye(t, np.full_like(t, 1.8), UI, t0=0.0, threshold=0.9)
    with pytest.raises(ValueError):
        m.eye(t, np.full_like(t, 1.8), UI, t0=-1e-12, threshold=0.9)
    with pytest.raises(ValueError):
        m.eye(t, np.full_like(t, 1.8), UI, t0=4.5 * UI, threshold=0.9)


# ------------------------------------------------------------------ centring

def centring_case(offset):
    """Data crossings on a 500 ps grid with 1-, 2- and 3-UI bits; one sample in
    every bit at its middle + offset."""
    edges = np.array([0, 1, 2, 4, 5, 8, 9, 10, 12]) * UI
    samples = (np.arange(0, 12) + 0.5) * UI + offset
    return samples, edges


@pytest.mark.parametrize("offset_ps", [20, -10, -30, 10])
def test_centring_sign_and_size(offset_ps):
    s, c = centring_case(offset_ps * PS)
    assert m.centring(s, c, UI) == pytest.approx(offset_ps, abs=1e-6)
    assert np.allclose(m.centring_offsets(s, c, UI), offset_ps * PS, atol=1e-18)


def test_centring_uses_the_surrounding_crossings():
    # crossings at 0 and 440 ps (one short bit), sample at 240: middle 220, +20 ps
    assert m.centring([240 * PS], [0, 440 * PS], UI) == pytest.approx(20, abs=1e-6)
    # samples outside the crossings are skipped; none left fails
    with pytest.raises(ValueError, match="no sampling instant"):
        m.centring([-1 * PS, 600 * PS], [0, 500 * PS], UI)
    with pytest.raises(ValueError, match="runt"):
        m.centring([100 * PS], [0, 100 * PS, 500 * PS], UI)


@pytest.mark.parametrize("errs, worst", [
    ([20, -10], 20), ([-10, 20], 20),
    ([-30, 10], -30), ([10, -30], -30),
    ([20, -20], 20), ([-20, 20], 20),
])
def test_worst_centring_keeps_sign_in_both_orders(errs, worst):
    assert m.worst_centring(errs) == worst


def test_worst_centring_empty_fails():
    with pytest.raises(ValueError):
        m.worst_centring([])


# ------------------------------------------------------------------ energy

def test_energy_constant_currents_and_weights():
    t = np.linspace(0, 10e-9, 11)
    cur = {"dq": np.full(11, 1e-3), "strobe": np.full(11, 8e-3)}
    w = {"dq": 1.0, "strobe": 1 / 8}
    # dq: 1.8 V * 1 mA * 5 ns / 10 bits = 0.9 pJ; strobe: 1.8 * 8 mA * 5 ns / 8 / 10 = 0.9 pJ
    e = m.energy_by_supply_pj_per_bit(t, cur, 1.8, w, 10, 0.0, 5e-9)
    assert e == pytest.approx({"dq": 0.9, "strobe": 0.9}, rel=1e-12)
    assert m.energy_pj_per_bit(t, cur, 1.8, w, 10, 0.0, 5e-9) == pytest.approx(1.8, rel=1e-12)
    vd = {"dq": 1.8, "strobe": 0.9}
    assert m.energy_pj_per_bit(t, cur, vd, w, 10, 0.0, 5e-9) == pytest.approx(1.35, rel=1e-12)


def test_energy_window_ends_between_points():
    # i = 1 mA * t / 10 ns, window 2.5..7.5 ns: charge 1e5 A/s * 25e-18 s^2 = 2.5 pC
    t = np.linspace(0, 10e-9, 11)
    i = 1e-3 * t / 10e-9
    e = m.energy_pj_per_bit(t, {"dq": i}, 1.8, {"dq": 1}, 10, 2.5e-9, 7.5e-9)
    assert e == pytest.approx(1.8 * 2.5e-12 / 10 * 1e12, rel=1e-12)


def test_energy_on_real_wrdata():
    d = m.read_wrdata(CASES / "wrdata_rc.txt")
    # 1.8 V * 1.8 mA * 1 ns / 2 bits = 1.62 pJ
    e = m.energy_pj_per_bit(d["time"], {"vdd": -d["i(vdd)"]}, 1.8, {"vdd": 1}, 2, 0.0, 1e-9)
    assert e == pytest.approx(1.62, rel=1e-9)
    with pytest.raises(ValueError, match="negative"):
        m.energy_pj_per_bit(d["time"], {"vdd": d["i(vdd)"]}, 1.8, {"vdd": 1}, 2, 0.0, 1e-9)


@pytest.mark.parametrize("kw", [
    dict(t_start=-1e-9, t_stop=5e-9),
    dict(t_start=0.0, t_stop=11e-9),
    dict(t_start=5e-9, t_stop=5e-9),
    dict(weights={"dq": 0.0}),
    dict(weights={"other": 1.0}),
    dict(nbits=0),
])
def test_energy_bad_input_fails(kw):
    t = np.linspace(0, 10e-9, 11)
    args = dict(t=t, currents_by_supply={"dq": np.full(11, 1e-3)}, vdd=1.8,
                weights={"dq": 1.0}, nbits=10, t_start=0.0, t_stop=5e-9)
    args.update(kw)
    with pytest.raises(ValueError):
        m.energy_pj_per_bit(**args)


# --------------------------------------------------------------------------
# open_gap: the eye between pooled crossing phases


def test_open_gap_known_cluster():
    # crossings at 80..120 ps of a 500 ps UI: the gap runs 120 -> 580 (= 80), centre 350
    w, c = m.open_gap([0.08e-9, 0.10e-9, 0.12e-9], 0.5e-9)
    assert w == pytest.approx(0.46e-9, abs=1e-15)
    assert c == pytest.approx(0.35e-9, abs=1e-15)


def test_open_gap_cluster_across_the_fold():
    # crossings at 480 ps and 20 ps straddle the fold: width 460 ps, centre 250 ps
    for ph in ([0.48e-9, 0.02e-9], [0.02e-9, 0.48e-9]):
        w, c = m.open_gap(ph, 0.5e-9)
        assert w == pytest.approx(0.46e-9, abs=1e-15)
        assert c == pytest.approx(0.25e-9, abs=1e-15)


def test_open_gap_bad_input():
    with pytest.raises(ValueError):
        m.open_gap([0.1e-9], 0.5e-9)          # one crossing: no gap
    with pytest.raises(ValueError):
        m.open_gap([0.1e-9, 0.6e-9], 0.5e-9)  # a phase outside [0, ui)
    with pytest.raises(ValueError):
        m.open_gap([0.1e-9, float("nan")], 0.5e-9)


# ------------------------------------------------------------------ crossing_slew

def test_crossing_slew_ramps_of_unequal_slope_in_both_orders():
    # rise at 2 mV/ps through 0.9 V, then fall at 1 mV/ps: 2e9 and 1e9 V/s
    t, v = pwl([(0, 0.0), (900 * PS, 1.8), (1000 * PS, 1.8), (2800 * PS, 0.0)])
    s = m.crossing_slew(t, v, 0.9, 10 * PS)
    assert s == pytest.approx([2e9, 1e9], rel=1e-6)
    t2, v2 = pwl([(0, 1.8), (1800 * PS, 0.0), (1900 * PS, 0.0), (2800 * PS, 1.8)])
    s2 = m.crossing_slew(t2, v2, 0.9, 10 * PS)
    assert s2 == pytest.approx([1e9, 2e9], rel=1e-6)


def test_crossing_slew_of_a_sine_at_its_zero():
    # 1 GHz, 0.5 V amplitude: slope at the zero crossing 2*pi*f*A = 3.1416e9 V/s
    t = np.arange(0, 2e-9, 0.1 * PS)
    v = 0.5 * np.sin(2 * np.pi * 1e9 * t + 0.3)
    s = m.crossing_slew(t, v, 0.0, 2 * PS)
    assert s == pytest.approx(np.full(s.size, 2 * np.pi * 1e9 * 0.5), rel=1e-4)
    assert s.size == 4


def test_crossing_slew_fails_without_a_crossing_or_with_bad_input():
    t, v = pwl([(0, 0.0), (100 * PS, 0.5)])
    with pytest.raises(ValueError):
        m.crossing_slew(t, v, 0.9, 10 * PS)
    with pytest.raises(ValueError):
        m.crossing_slew(t, v, 0.25, 0.0)
    with pytest.raises(ValueError):
        m.crossing_slew(t, np.full(t.size, np.nan), 0.25, 10 * PS)
    with pytest.raises(ValueError):
        m.crossing_slew(t[:5], v, 0.25, 10 * PS)


# ------------------------------------------------------------------ pulse_widths

def square(segments, tr=10 * PS):
    """Levels 0/1 V held for the given durations, with linear edges of tr."""
    t = 0.0
    pts = []
    for k, (dur, lvl) in enumerate(segments):
        if k:
            pts.append((t + tr / 2, lvl))
        else:
            pts.append((0.0, lvl))
        t += dur
        pts.append((t - tr / 2, lvl))
    return pwl(pts)


def test_pulse_widths_known_high_and_low_in_both_orders():
    # low 300, high 200, low 400, high 100, low 300 (ps, 50 % to 50 %)
    t, v = square([(300 * PS, 0), (200 * PS, 1), (400 * PS, 0), (100 * PS, 1), (300 * PS, 0)])
    hi, lo = m.pulse_widths(t, v, 0.5)
    assert hi == pytest.approx([200 * PS, 100 * PS], abs=0.01 * PS)
    assert lo == pytest.approx([400 * PS], abs=0.01 * PS)
    t, v = square([(300 * PS, 1), (100 * PS, 0), (400 * PS, 1), (200 * PS, 0), (300 * PS, 1)])
    hi, lo = m.pulse_widths(t, v, 0.5)
    assert lo == pytest.approx([100 * PS, 200 * PS], abs=0.01 * PS)
    assert hi == pytest.approx([400 * PS], abs=0.01 * PS)


def test_pulse_widths_fail_without_a_pulse_or_on_garbled_input():
    t, v = square([(300 * PS, 0), (300 * PS, 1)])
    with pytest.raises(ValueError):
        m.pulse_widths(t, v, 0.5)
    with pytest.raises(ValueError):
        m.pulse_widths(t, v[:-1], 0.5)
    with pytest.raises(TypeError):
        m.pulse_widths(t, v, "half")


# ------------------------------------------------------------------ edge_wander

TCK = 1e-9


def clock(rises, tr=40 * PS, high=TCK / 2, vdd=1.8):
    """A clock with its rising 50 % crossings at `rises`, each pulse `high` long
    from 50 % to 50 %, linear edges of tr."""
    pts = [(0.0, 0.0)]
    for r in rises:
        pts += [(r - tr / 2, 0.0), (r + tr / 2, vdd), (r + high - tr / 2, vdd), (r + high + tr / 2, 0.0)]
    pts.append((rises[-1] + TCK, 0.0))
    return pwl(pts)


def test_wander_of_a_sinusoidal_clock():
    # 10 ps of wander at 1/13 of the clock over 120 edges: 20 ps p-p, 7.07 ps rms
    k = np.arange(120)
    rises = 1e-9 + k * TCK + 10 * PS * np.sin(2 * np.pi * k / 13)
    t, v = clock(rises)
    print("sinusoidal wander, 10 ps at 1/13 of the clock")
    w = m.edge_wander(t, v, 0.9, TCK, 0.5e-9, t[-1])
    assert w["n_edges"] == 120
    assert w["pp_s"] == pytest.approx(20 * PS, rel=0.03)
    assert w["rms_s"] == pytest.approx(10 * PS / np.sqrt(2), rel=0.03)
    assert w["period_s"] == pytest.approx(TCK, rel=1e-4)


def test_wander_of_alternating_steps_and_the_trend_removed():
    # every other edge 10 ps late on a clock 0.1 % slow: 10 ps p-p, 5 ps rms, the
    # slope taken out
    k = np.arange(100)
    rises = 1e-9 + k * 1.001 * TCK + 10 * PS * (k % 2)
    t, v = clock(rises)
    w = m.edge_wander(t, v, 0.9, TCK, 0.5e-9, t[-1])
    assert w["pp_s"] == pytest.approx(10 * PS, abs=0.4 * PS)
    assert w["rms_s"] == pytest.approx(5 * PS, abs=0.2 * PS)
    assert w["period_s"] == pytest.approx(1.001 * TCK, rel=1e-5)
    # no wander at all on the same slow clock
    t, v = clock(1e-9 + k * 1.001 * TCK)
    assert m.edge_wander(t, v, 0.9, TCK, 0.5e-9, t[-1])["pp_s"] < 0.01 * PS


def test_wander_counts_only_the_window_and_rising_edges():
    # a 30 ps step outside the window leaves no wander inside it
    k = np.arange(60)
    rises = 1e-9 + k * TCK + 30 * PS * (k >= 40)
    t, v = clock(rises)
    w = m.edge_wander(t, v, 0.9, TCK, 0.5e-9, 1e-9 + 39.5 * TCK)
    assert w["n_edges"] == 40 and w["pp_s"] < 0.01 * PS
    # falling edges that wander do not count
    t, v = clock(1e-9 + k * TCK, high=0.4 * TCK)
    assert m.edge_wander(t, v, 0.9, TCK, 0.5e-9, t[-1])["pp_s"] < 0.01 * PS


def test_wander_fails_on_a_missing_edge_a_short_run_or_garbled_input():
    k = np.arange(60)
    rises = 1e-9 + np.delete(k, 30) * TCK
    t, v = clock(rises)
    print("a clock with edge 30 missing")
    with pytest.raises(ValueError, match="missed edge"):
        m.edge_wander(t, v, 0.9, TCK, 0.5e-9, t[-1])
    t, v = clock(1e-9 + k[:10] * TCK)
    with pytest.raises(ValueError, match="rising edges"):
        m.edge_wander(t, v, 0.9, TCK, 0.5e-9, t[-1])
    with pytest.raises(ValueError, match="outside"):
        m.edge_wander(t, v, 0.9, TCK, 0.5e-9, t[-1] + 1e-9)
    with pytest.raises(ValueError):
        m.edge_wander(t, v[:-1], 0.9, TCK, 0.5e-9, t[-1])
    with pytest.raises(ValueError):
        m.edge_wander(t, v, 0.9, -TCK, 0.5e-9, t[-1])


# ------------------------------------------------------------------ crossing_level

def skewed_data(rise_late, n=200, tr=100 * PS):
    """PRBS7 at 0 / 1.8 V whose rising edges sit rise_late after the bit boundary
    and whose falling edges sit rise_late before it."""
    bits = prbs7(n)
    jitter = [0.0] + [rise_late if b > a else -rise_late for a, b in zip(bits[:-1], bits[1:])]
    t, v = data_wave([1.8 * b for b in bits], jitter, tr=tr)
    return t, v


@pytest.mark.parametrize("rise_late, level", [(10 * PS, 0.72), (-10 * PS, 1.08), (0.0, 0.9),
                                              (20 * PS, 0.54)])
def test_crossing_level_of_skewed_edges(rise_late, level):
    # 100 ps edges of 1.8 V: rising edges 10 ps late and falling 10 ps early meet
    # 10 ps before their middles, 0.1 of the swing below mid
    t, v = skewed_data(rise_late)
    got = m.crossing_level(t, v, UI, 3 * UI, t[-1] - UI, 0.45, 1.35)
    print(f"rise {rise_late / PS:+.0f} ps: crossing at {got:.4f} V")
    assert got == pytest.approx(level, abs=1e-3)


def test_crossing_level_fails_without_both_edges_or_a_crossing_in_the_bracket():
    t, v = skewed_data(10 * PS)
    with pytest.raises(ValueError, match="do not cross"):
        m.crossing_level(t, v, UI, 3 * UI, t[-1] - UI, 0.8, 1.35)
    step_t, step_v = pwl([(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 1.8), (3e-9, 1.8)])
    with pytest.raises(ValueError):
        m.crossing_level(step_t, step_v, UI, 0.0, 3e-9, 0.45, 1.35)
    with pytest.raises(ValueError):
        m.crossing_level(t, v, UI, 3 * UI, t[-1] - UI, 1.35, 0.45)
    with pytest.raises(ValueError):
        m.crossing_level(t, v[:-1], UI, 3 * UI, t[-1] - UI, 0.45, 1.35)


# ------------------------------------------------------------------ edge_offset, extremes

def test_edge_offset_in_both_orders_across_the_fold():
    k = np.arange(40)
    a = 3e-9 + k * UI + 30 * PS
    b = 3e-9 + k * 2 * UI + 480 * PS
    assert m.edge_offset(a, b, UI) == pytest.approx(50 * PS, abs=1e-15)
    assert m.edge_offset(b, a, UI) == pytest.approx(-50 * PS, abs=1e-15)
    assert m.edge_offset(a + 7 * PS, a, UI) == pytest.approx(7 * PS, abs=1e-15)
    with pytest.raises(ValueError):
        m.edge_offset([], b, UI)
    with pytest.raises(ValueError):
        m.edge_offset(a, [np.nan], UI)


def test_extremes_known_answer_and_window():
    t, v = pwl([(0.0, 0.0), (1e-9, 2.1), (2e-9, -0.3), (3e-9, 0.9), (4e-9, 1.2)])
    assert m.extremes(t, v, 0.0, 4e-9) == pytest.approx((-0.3, 2.1))
    # a window between the corners takes the interpolated ends
    assert m.extremes(t, v, 2.5e-9, 3.5e-9) == pytest.approx((0.3, 1.05))
    with pytest.raises(ValueError):
        m.extremes(t, v, 3e-9, 5e-9)
    with pytest.raises(ValueError):
        m.extremes(t, v, 3e-9, 2e-9)
    with pytest.raises(ValueError):
        m.extremes(t, v[:-1], 0.0, 4e-9)
