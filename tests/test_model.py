"""Tests of wendqs.model on routes whose answers are worked by hand."""
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from wendqs import lane, measure, model, prbs

CASES = Path(__file__).parent / "cases"
UI = 500e-12
PS = 1e-12
UNIT_TEST_NOISE_V = 1e-3                 # a unit test's sampler noise, no run's figure
TAU = 200e-12
E = math.exp(-UI / TAU)                  # e^-2.5 = 0.082085
MID = 0.5

# Single-pole RC, levels 0 and 1 V, a transition launched at t = 0:
#   s_rise(t) = 1 - exp(-t/tau),  s_fall(t) = -(1 - exp(-t/tau))
#   p1(t) = 1 - exp(-t/tau) for 0 <= t < UI, exp(-(t - UI)/tau) (1 - e) for t >= UI,
#   with e = exp(-UI/tau); p0 = -p1.  p1 is never negative, so the worst 1 is
#   the lone 1 (upper = p1) and the worst 0 the lone 0 (lower = 1 - p1).
#   Height: largest 2 p1 - 1, at tau = UI: 1 - 2e = 0.83583 V.
#   Edges at V/2: left where 1 - exp(-t/tau) = 1/2, t = tau ln 2 = 138.63 ps;
#   right where exp(-(t - UI)/tau)(1 - e) = 1/2, t = UI + tau ln(2(1 - e)) = 621.50 ps.
#   Width 482.87 ps (0.96574 UI), centre 380.06 ps, and there each rail is
#   0.5 +- 0.35045 V (1 - exp(-380.06/200) = 0.85045).
LEFT = TAU * math.log(2)
RIGHT = UI + TAU * math.log(2 * (1 - E))
HEIGHT = 1 - 2 * E
CENTRE = 0.5 * (LEFT + RIGHT)
RAIL = 1 - math.exp(-CENTRE / TAU)

Q = 7.034484                             # BER 1e-12
DEDUCTION = Q * 2 * PS + 15 * PS / 2 + 25 * PS / 2 + 20 * PS   # 54.069 ps


def rc_edge(tau, rising, v_low=0.0, v_high=1.0, step=0.25 * PS, span_ui=9):
    n = round(UI / step)
    t = np.arange(-n, span_ui * n + 1) * step
    s = np.where(t > 0, 1 - np.exp(-np.maximum(t, 0) / tau), 0.0)
    v = v_low + (v_high - v_low) * s if rising else v_high - (v_high - v_low) * s
    return {"t": t.tolist(), "v": v.tolist()}


def triangle(peak):
    """A coupled bump: 0 until 50 ps, peak at 150 ps, back to 0 at 250 ps."""
    return {"t": [0.0, 50 * PS, 150 * PS, 250 * PS, 9 * UI], "dv": [0.0, 0.0, peak, 0.0, 0.0]}


def strobe_dict(shift=None, pad_dv=0.0):
    """A route's strobe figures: a differential edge through 0 V at 100 ps
    (1.8 V over 100 ps on each leg: 36 mV/ps), ck 250 ps behind DQS_t's TX
    pad.  shift maps (aggressor, edge) to ck's shift at bit 0 (every other
    bit 0); pad_dv is a flat dv on DQS_t from 0 to 400 ps for every rising
    neighbour edge (falling ones the opposite)."""
    shift = shift or {}
    t = (np.arange(-100, 401) * 5 * PS).tolist()
    st = np.clip((np.array(t) - 50 * PS) / (100 * PS), 0, 1) * 1.8
    timing, xtalk = [], []
    for agg, edge in model.STROBE_KINDS:
        dt = [shift.get((agg, edge), 0.0) if j == 0 else 0.0 for j in model.STROBE_BITS]
        timing.append({"aggressor": agg, "edge": edge, "bits": list(model.STROBE_BITS), "dt": dt})
        sign = 1 if edge == "rise" else -1
        dv = [sign * pad_dv if 0 <= x <= 400 * PS else 0.0 for x in t]
        xtalk.append({"aggressor": agg, "edge": edge, "t": t, "dv_t": dv, "dv_c": [0.0] * len(t)})
    return {"tx_rise_s": 2.7e-9, "ck_delay_s": 250 * PS, "d_agg_s": 19 * PS, "offset_s": -1 * PS,
            "edge": {"t": t, "st": st.tolist(), "sc": (1.8 - st).tolist(), "ck": st.tolist()},
            "xtalk": xtalk, "timing": timing}


def route_dict(tau_rise=TAU, tau_fall=TAU, xtalk=None, s1_after=150 * PS, step=0.25 * PS,
               strobe=None):
    """A route object of blocks.json.  xtalk maps (aggressor, victim, edge) to a
    peak (triangle bump); missing entries are zero.  s0_s runs from 2 ns in 2 ps
    steps, s1_s lies s1_after plus one UI after it."""
    xtalk = xtalk or {}
    items = []
    for agg, vic, edge in model.XTALK_KINDS:
        items.append({"aggressor": agg, "victim": vic, "edge": edge,
                      **triangle(xtalk.get((agg, vic, edge), 0.0))})
    s0 = 2e-9 + np.arange(256) * 2 * PS
    return {
        "edge_rise": rc_edge(tau_rise, True, step=step),
        "edge_fall": rc_edge(tau_fall, False, step=step),
        "v_low": 0.0, "v_high": 1.0,
        "xtalk": items,
        "s0_s": s0.tolist(), "s1_s": (s0 + UI + s1_after).tolist(),
        "e2e_codes": [0, 128, 255], "e2e_residual_s": 3 * PS,
        "strobe": strobe_dict() if strobe is None else strobe,
    }


def figures_dict(**kw):
    step = kw.pop("step", 0.25 * PS)
    return {
        "corner": "tt", "vdd": 1.8, "temp": 27, "ui_s": UI,
        "routes": {"long": route_dict(step=step, **kw), "short": route_dict(step=step)},
        "dl_rise_s": (2e-9 + np.arange(256) * 2 * PS).tolist(),
        "dl_fall_s": (2.011e-9 + np.arange(256) * 2 * PS).tolist(),
        "tdec_s0_s": 30 * PS, "tdec_s1_s": 32 * PS,
        "aperture_s": 25 * PS, "duty_error_s": 11 * PS,
        "step_max_s": 20 * PS, "step_min_s": 1 * PS,
        # tap 16 sits exactly at 0.5 V, 0.4 V / 31 a step
        "vref_v": (0.5 + (np.arange(32) - 16) * 0.4 / 31).tolist(),
        "sampler_offset_v": 0.0,
        "sampler_noise_v": UNIT_TEST_NOISE_V,
        "fingerprint_idsat_a": 5e-4,
    }


def figures(**kw):
    return model.parse_figures(figures_dict(**kw), "test")


@pytest.fixture(scope="module")
def rc():
    return figures()


@pytest.fixture(scope="module")
def rc_eye(rc):
    return model.pda_eye(rc.route("long"))


# ------------------------------------------------------------------ pulses and eye

def test_rc_pulse_responses(rc):
    p = model.pulse_responses(rc.route("long"))
    for t, want in ((100 * PS, 1 - math.exp(-0.5)), (UI, 1 - E),
                    (UI + 300 * PS, math.exp(-1.5) * (1 - E)), (-200 * PS, 0.0), (3e-9, 0.0)):
        i = int(np.argmin(np.abs(p.t - t)))
        assert p.t[i] == pytest.approx(t, abs=1e-15)
        assert p.p1[i] == pytest.approx(want, abs=1e-4)
        assert p.p0[i] == pytest.approx(-want, abs=1e-4)


def test_rc_eye_by_hand(rc_eye):
    assert rc_eye.height_v == pytest.approx(HEIGHT, abs=1e-3)
    op = rc_eye.opening(MID)
    assert op.is_open
    assert op.left_s == pytest.approx(LEFT, abs=0.3 * PS)
    assert op.right_s == pytest.approx(RIGHT, abs=0.3 * PS)
    assert op.width_ui == pytest.approx((RIGHT - LEFT) / UI, abs=1e-3)
    assert rc_eye.at(CENTRE) == pytest.approx((RAIL, 1 - RAIL), abs=1e-4)
    assert rc_eye.xtalk_upper_v == 0.0 and rc_eye.xtalk_lower_v == 0.0


def test_rc_eye_off_mid_threshold(rc_eye):
    # at 0.6 V the upper rail binds on the left (p1 > 0.6: t = -tau ln 0.4 = 183.26 ps)
    # and on the right (exp(-(t - UI)/tau)(1 - e) = 0.6: t = UI + tau ln((1 - e)/0.6) = 585.04 ps)
    op = rc_eye.opening(0.6)
    assert op.left_s == pytest.approx(-TAU * math.log(0.4), abs=0.3 * PS)
    assert op.right_s == pytest.approx(UI + TAU * math.log((1 - E) / 0.6), abs=0.3 * PS)
    assert (op.left_rail, op.right_rail) == ("upper", "upper")
    op = rc_eye.opening(0.4)
    assert (op.left_rail, op.right_rail) == ("lower", "lower")


def test_rc_eye_is_open():
    assert not model.eye_closed(figures().route("long"))


def test_crosstalk_sign_decides_which_rail_closes():
    # aggressor 1's rise couples +A and its fall -B (A = 0.3 V, B = 0.05 V),
    # bumps shorter than a UI: lone-1 pulse +A then -B a UI later, so the worst
    # phase moves the 1 down by B and the 0 up by A.  At V/2 the lower rail then
    # binds: 1 - p1 + A < 1/2 for p1 > 0.8, left at -tau ln 0.2 = 321.89 ps and
    # right at UI + tau ln((1 - e)/0.8) = 527.50 ps.
    a, b = 0.3, 0.05
    up = {(1, v, "rise"): a for v in (0, 1)} | {(1, v, "fall"): -b for v in (0, 1)}
    down = {(1, v, "rise"): -a for v in (0, 1)} | {(1, v, "fall"): b for v in (0, 1)}
    e1 = model.pda_eye(figures(xtalk=up).route("long"))
    e2 = model.pda_eye(figures(xtalk=down).route("long"))
    assert (e1.xtalk_upper_v, e1.xtalk_lower_v) == pytest.approx((-b, a), abs=1e-6)
    assert (e2.xtalk_upper_v, e2.xtalk_lower_v) == pytest.approx((-a, b), abs=1e-6)
    o1, o2 = e1.opening(MID), e2.opening(MID)
    assert (o1.left_rail, o1.right_rail) == ("lower", "lower")
    assert (o2.left_rail, o2.right_rail) == ("upper", "upper")
    for o in (o1, o2):
        assert o.left_s == pytest.approx(-TAU * math.log(0.2), abs=0.3 * PS)
        assert o.right_s == pytest.approx(UI + TAU * math.log((1 - E) / 0.8), abs=0.3 * PS)
    assert e1.at(CENTRE) == pytest.approx((RAIL - b, 1 - RAIL + a), abs=1e-4)
    assert e2.at(CENTRE) == pytest.approx((RAIL - a, 1 - RAIL + b), abs=1e-4)


def test_crosstalk_uses_victim_level():
    # coupling only while the victim holds 1: only the upper rail moves
    x = {(2, 1, "rise"): 0.1, (2, 1, "fall"): -0.1}
    e = model.pda_eye(figures(xtalk=x).route("long"))
    assert (e.xtalk_upper_v, e.xtalk_lower_v) == pytest.approx((-0.1, 0.0), abs=1e-6)


def test_aggressors_share_one_phase():
    # aggressor 1's falling bump peaks at 150 ps, aggressor 2's is the same: at
    # the common worst phase they add (-0.05 - 0.03); aggressor 2 delayed by half
    # a UI could never meet aggressor 1's peak and leaves -0.05 alone
    same = {(1, 1, "fall"): -0.05, (2, 1, "fall"): -0.03}
    e = model.pda_eye(figures(xtalk=same).route("long"))
    assert e.xtalk_upper_v == pytest.approx(-0.08, abs=1e-6)
    d = figures_dict(xtalk=same)
    for item in d["routes"]["long"]["xtalk"]:
        if item["aggressor"] == 2:
            item["t"] = [0.0, 300 * PS, 400 * PS, 500 * PS, 9 * UI]
    e = model.pda_eye(model.parse_figures(d).route("long"))
    assert e.xtalk_upper_v == pytest.approx(-0.05, abs=1e-6)


def test_rise_and_fall_apart():
    # rise 150 ps, fall 250 ps.  At 0.6 V the worst 1 rises through 0.6 at
    # -150 ln 0.4 = 137.44 ps, the worst 0 falls through it at 250 ln(1/0.6) =
    # 127.71 ps: the upper rail binds at 137.4 ps.  Swapped (rise 250, fall 150)
    # the worst 1 crosses at -250 ln 0.4 = 229.07 ps.  The slow fall's tail
    # after a fast rise adds under 1 mV of ISI, about half a ps here.
    fast_rise = model.pda_eye(figures(tau_rise=150 * PS, tau_fall=250 * PS).route("long"))
    slow_rise = model.pda_eye(figures(tau_rise=250 * PS, tau_fall=150 * PS).route("long"))
    a, b = fast_rise.opening(0.6), slow_rise.opening(0.6)
    assert a.left_s == pytest.approx(-150 * PS * math.log(0.4), abs=1.5 * PS)
    assert b.left_s == pytest.approx(-250 * PS * math.log(0.4), abs=1.5 * PS)
    assert a.left_rail == b.left_rail == "upper"
    # at V/2 the slower edge binds on the left: the 0's fall in one order, the 1's rise in the other
    assert fast_rise.opening(MID).left_rail == "lower"
    assert slow_rise.opening(MID).left_rail == "upper"


def test_closed_eye_and_its_margin():
    # a 0.6 V bump on every rise puts the worst 0 above mid-level everywhere
    x = {(1, v, "rise"): 0.6 for v in (0, 1)} | {(1, v, "fall"): -0.01 for v in (0, 1)}
    f = figures(xtalk=x)
    route = model.parse_route(figures_dict(xtalk=x)["routes"]["long"], UI, "long", timing=False)
    assert route.s0_s is None
    assert model.eye_closed(route)
    b = model.centred_budget(route, aperture_s=25 * PS, step_s=20 * PS, duty_error_s=11 * PS,
                             noise_v=UNIT_TEST_NOISE_V)
    assert b.margin_s == pytest.approx(-DEDUCTION, abs=0.01 * PS)
    assert b.margin_ui < 0
    assert not b.samplers[0].opening.is_open
    with pytest.raises(model.FiguresError, match="decision map"):
        model.budget(model.Figures(**{**f.__dict__, "routes": {"long": route}}), "long", 0, 16, 16)


# ------------------------------------------------------------------ budget

def test_q_at_1e12():
    assert model.q_of_ber(1e-12) == pytest.approx(Q, abs=1e-5)


def test_centred_instant_gives_the_plain_form(rc):
    # margin = (eye - RJ - DCD - aperture)/2 - step with RJ = 2 Q 2 ps = 28.14 ps,
    # DCD = 15 ps (measured 11 is smaller), aperture 25 ps, step 20 ps:
    # (482.87 - 28.14 - 15 - 25)/2 - 20 = 187.37 ps = 0.3747 UI
    b = model.centred_budget(rc.route("long"), aperture_s=25 * PS, step_s=20 * PS,
                             duty_error_s=11 * PS, noise_v=UNIT_TEST_NOISE_V)
    width = RIGHT - LEFT
    plain = (width - 2 * Q * 2 * PS - 15 * PS - 25 * PS) / 2 - 20 * PS
    assert b.margin_s == pytest.approx(plain, abs=0.3 * PS)
    assert b.margin_ui == pytest.approx(0.3747, abs=1e-3)
    assert b.dcd_s == 15 * PS
    f = b.figures()
    assert f["rj_ps"] == pytest.approx(28.14, abs=0.01)
    assert "1e-12" in b.assumes and "2.0 ps rms" in b.assumes and "measured 11.0 ps" in b.assumes


def test_measured_duty_error_when_larger():
    d = figures_dict()
    d["duty_error_s"] = 33 * PS
    f = model.parse_figures(d)
    b = model.budget(f, "long", 190, 16, 16)      # S0 at 2380 ps: tau = 380 ps
    assert b.dcd_s == 33 * PS
    assert b.samplers[0].setup_margin_s == pytest.approx(
        CENTRE - LEFT - (Q * 2 * PS + 16.5 * PS + 12.5 * PS + 20 * PS), abs=0.5 * PS)


@pytest.mark.parametrize("s1_after, code, limit, side", [
    # S0 at 300 ps: setup 161.37 ps; S1 at 450 ps: hold 171.50 ps
    (150 * PS, 150, "S0 setup", 300 * PS - LEFT),
    # the same instants in the other order
    (350 * PS, 225, "S1 setup", 300 * PS - LEFT),
    # S0 at 320 ps: setup 181.37 ps; S1 at 470 ps: hold 151.50 ps
    (150 * PS, 160, "S1 hold", RIGHT - 470 * PS),
    (350 * PS, 235, "S0 hold", RIGHT - 470 * PS),
])
def test_margin_picks_the_lesser(s1_after, code, limit, side):
    f = figures(s1_after=s1_after)
    b = model.budget(f, "long", code, 16, 16)
    assert b.limit == limit
    assert b.margin_s == pytest.approx(side - DEDUCTION, abs=0.5 * PS)
    i = int(limit[1])
    s = b.samplers[i]
    got = s.setup_s if limit.endswith("setup") else s.hold_s
    assert got == pytest.approx(side, abs=0.5 * PS)
    other = b.samplers[1 - i]
    assert min(other.setup_margin_s, other.hold_margin_s) > b.margin_s


def test_threshold_is_vref_plus_offset():
    # offset +0.1 V on S0 moves its threshold to 0.6 V: left edge 183.26 ps
    f = figures()
    b = model.budget(f, "long", 190, 16, 16, offsets_v=(0.1, 0.0))
    assert b.samplers[0].threshold_v == pytest.approx(0.6, abs=1e-9)
    assert b.samplers[0].opening.left_s == pytest.approx(-TAU * math.log(0.4), abs=0.3 * PS)
    assert b.samplers[1].threshold_v == pytest.approx(0.5, abs=1e-9)
    # a vref code one tap up adds one ladder step
    b = model.budget(f, "long", 190, 17, 16)
    assert b.samplers[0].threshold_v == pytest.approx(0.5 + 0.4 / 31, abs=1e-9)


def test_voltage_budget(rc):
    # S0 at 380 ps sees 0.85045 and 0.14955 V about 0.5 V; less half a ladder
    # step (6.45 mV) and Q x 1 mV of input noise (7.03 mV): 336.97 mV
    b = model.budget(rc, "long", 190, 16, 16)
    s = b.samplers[0]
    assert s.instant_s == pytest.approx(380 * PS, abs=1e-15)
    assert s.above_v == pytest.approx(1 - math.exp(-1.9) - 0.5, abs=1e-4)
    assert s.below_v == pytest.approx(0.5 - math.exp(-1.9), abs=1e-4)
    assert s.voltage_margin_v == pytest.approx(1 - math.exp(-1.9) - 0.5 - 0.2 / 31 - Q * 1e-3,
                                               abs=1e-4)
    assert b.eye_height_v == pytest.approx(HEIGHT, abs=1e-3)


def test_budget_takes_the_figures_noise():
    # the figures' 0.3 mV and an explicit 2 mV: the voltage margin moves by Q x 1.7 mV
    f = model.parse_figures(figures_dict() | {"sampler_noise_v": 0.3e-3}, "test")
    own = model.budget(f, "long", 190, 16, 16)
    given = model.budget(f, "long", 190, 16, 16, noise_v=2e-3)
    assert own.noise_rms_v == 0.3e-3 and given.noise_rms_v == 2e-3
    assert own.voltage_margin_v - given.voltage_margin_v == pytest.approx(Q * 1.7e-3, abs=1e-9)
    assert "input noise 0.30 mV rms" in own.assumes
    assert own.figures()["noise_mv"] == pytest.approx(0.3)


def test_figures_need_the_sampler_noise():
    d = figures_dict()
    del d["sampler_noise_v"]
    with pytest.raises(model.FiguresError, match="sampler_noise_v"):
        model.parse_figures(d, "test")
    for bad in (0.0, -1e-3, "1e-3", float("nan")):
        with pytest.raises(model.FiguresError, match="sampler_noise_v"):
            model.parse_figures(figures_dict() | {"sampler_noise_v": bad}, "test")


def test_tables_take_the_figures_noise(tmp_path):
    f = model.parse_figures(figures_dict() | {"sampler_noise_v": 0.27e-3}, "test")
    assert model.read_tables(model.write_tables(f, "long", tmp_path / "a"))["noise_mv"] == 0.27
    t = model.read_tables(model.write_tables(f, "long", tmp_path / "b", noise_v=0.5e-3))
    assert t["noise_mv"] == 0.5


def test_margin_scan_follows_the_code(rc):
    scan = model.margin_scan(rc, "long", 16, 16)
    # S0's instant moves 2 ps a code, so setup grows and hold shrinks by 2 ps a code
    setup = scan["s0_setup_s"]
    assert setup[181] - setup[180] == pytest.approx(2 * PS, abs=0.01 * PS)
    assert scan["s0_hold_s"][181] - scan["s0_hold_s"][180] == pytest.approx(-2 * PS, abs=0.01 * PS)
    assert scan["margin_s"][150] == pytest.approx(300 * PS - LEFT - DEDUCTION, abs=0.5 * PS)


def test_budget_refuses_a_bad_code(rc):
    with pytest.raises(ValueError):
        model.budget(rc, "long", 256, 16, 16)
    with pytest.raises(ValueError):
        model.budget(rc, "long", 10, 32, 16)
    with pytest.raises(model.FiguresError):
        model.budget(rc, "medium", 10, 16, 16)


# ------------------------------------------------------------------ tables

def test_tables_round_trip(rc, tmp_path):
    folder = model.write_tables(rc, "long", tmp_path / "long", offsets_v=(0.012, -0.007),
                                seed=7)
    t = model.read_tables(folder)
    # t_x = tau ln 2 = 138.63 ps for both edges
    assert model.crossing_delay(rc.route("long")) == pytest.approx(LEFT, abs=0.05 * PS)
    assert t["s0_ps"][0] == pytest.approx(2000 - 138.63, abs=0.01)
    assert t["s1_ps"][255] == pytest.approx(2000 + 510 + 500 + 150 - 138.63, abs=0.01)
    lvl = t["lvl_mv"]
    # context 0010 (a lone rise at m): the level at the data grid's boundary is the trip level
    assert lvl[0b0010, 0] == pytest.approx(500, abs=0.01)
    # context 0110 at p = 0: the rise at m-1 is UI + t_x old, 1 - exp(-638.63/200) = 958.96 mV
    assert lvl[0b0110, 0] == pytest.approx(958.96, abs=0.02)
    # context 1001 at p = 400: from 1 V, the fall at m-1 (1038.63 ps old) and the rise
    # at m+1 (38.63 ps old): 1 - (1 - exp(-5.193)) + 1 - exp(-0.19315) = 181.20 mV
    assert lvl[0b1001, 400] == pytest.approx(181.20, abs=0.02)
    assert lvl[0b0000] == pytest.approx(np.zeros(500), abs=1e-9)
    assert lvl[0b1111] == pytest.approx(np.full(500, 1000.0), abs=1e-9)
    assert t["vref_mv"][16] == pytest.approx(500, abs=1e-6)
    assert (t["offset0_mv"], t["offset1_mv"]) == pytest.approx((12, -7), abs=1e-6)
    assert (t["noise_mv"], t["rj_ps"], t["xtalk_mv"], t["seed"]) == (1.0, 2.0, 0.0, 7)
    assert (folder / "params.txt").read_text().splitlines()[5] == "7"


def test_tables_crosstalk_peak(tmp_path):
    f = figures(xtalk={(1, 1, "rise"): 0.04, (1, 1, "fall"): -0.06})
    t = model.read_tables(model.write_tables(f, "long", tmp_path))
    assert t["xtalk_mv"] == pytest.approx(60, abs=0.01)


def test_tables_missing_or_garbled(rc, tmp_path):
    folder = model.write_tables(rc, "long", tmp_path / "a")
    (folder / "vref_mv.txt").write_text("1\n" * 31)
    with pytest.raises(ValueError, match="31 lines"):
        model.read_tables(folder)
    folder = model.write_tables(rc, "long", tmp_path / "b")
    (folder / "s1_ps.txt").write_text("x\n" * 256)
    with pytest.raises(ValueError, match="not a number"):
        model.read_tables(folder)
    folder = model.write_tables(rc, "long", tmp_path / "c")
    (folder / "params.txt").unlink()
    with pytest.raises(FileNotFoundError):
        model.read_tables(folder)


# ------------------------------------------------------------------ agreement

# Runs of six around lone bits: every 1 is a lone 1 or the first of a run, so
# the eye of the stream is the peak-distortion eye: crossings at t_x = 138.63 ps
# (after a run) and 121.50 ps (ending a lone bit), width 482.87 ps, centre
# phase 380.06 ps, height 2 x 0.35045 = 0.70090 V.
PATTERN = ([0] * 6 + [1] + [0] * 6 + [1] * 6 + [0] + [1] * 6) * 5
T_LAUNCH = lane.T_EDGE0 + 20 * UI


def test_agreement_eye_by_hand(rc):
    e = model.agreement_eye(rc.route("long"), PATTERN, T_LAUNCH, lane.T_EDGE0 + 0.35e-9,
                            T_LAUNCH + 2 * UI, T_LAUNCH + 120 * UI, MID, xtalk_lead=0.0)
    assert e["width_ui"] == pytest.approx((RIGHT - LEFT) / UI, abs=2e-3)
    assert e["centre_phase_s"] == pytest.approx(CENTRE, abs=1 * PS)
    assert e["height_v"] == pytest.approx(2 * RAIL - 1, abs=2e-3)
    assert "no added jitter" in e["assumes"]


def test_agreement_crosstalk_from_the_lane_aggressors():
    # aggressor 1 couples +0.1 V on its rises while the victim holds 1 and
    # nothing while it holds 0; its bits are PRBS7 from lane.AGG_SEEDS[0]
    f = figures(xtalk={(1, 1, "rise"): 0.1})
    route = f.route("long")
    phase = lane.T_EDGE0 + 0.35e-9
    t_end = lane.T_EDGE0 + 60 * UI
    t, v = model.lane_waveform(route, [1] * 80, lane.T_EDGE0, phase, lane.T_EDGE0, t_end,
                               xtalk_lead=0.0)
    a = prbs.prbs7(70, seed=lane.AGG_SEEDS[0])
    first = next(i for i in range(1, 70) if a[i] and not a[i - 1])
    peak = phase + first * UI + 150 * PS
    assert np.interp(peak, t, v) == pytest.approx(1.1, abs=1e-3)
    assert np.interp(peak - 100 * PS, t, v) == pytest.approx(1.0, abs=1e-3)
    ups = sum(1 for i in range(1, 70) if a[i] and not a[i - 1]
              and phase + i * UI + 250 * PS < t_end)
    assert np.count_nonzero(np.diff((v > 1.05).astype(int)) == 1) == ups
    # records launched 120 ps before their source edge put every bump 120 ps earlier
    t, v = model.lane_waveform(route, [1] * 80, lane.T_EDGE0, phase, lane.T_EDGE0, t_end,
                               xtalk_lead=120 * PS)
    assert np.interp(peak - 120 * PS, t, v) == pytest.approx(1.1, abs=1e-3)
    assert np.interp(peak, t, v) == pytest.approx(1.0, abs=1e-3)
    t, v = model.lane_waveform(route, [0] * 80, lane.T_EDGE0, phase, lane.T_EDGE0, t_end,
                               xtalk_lead=0.0)
    assert np.max(np.abs(v)) == pytest.approx(0.0, abs=1e-9)


def test_first_launch_found_from_crossings(rc):
    route = rc.route("long")
    bits = lane.sent_stream(16)
    t_launch = lane.T_EDGE0 + 13 * UI
    t, v = model.lane_waveform(route, bits, t_launch, lane.T_EDGE0, lane.T_EDGE0,
                               t_launch + 120 * UI, xtalk_lead=0.0)
    rise = measure.crossings(t, v, MID, "rise")
    fall = measure.crossings(t, v, MID, "fall")
    assert model.first_launch(route, bits, rise, fall, MID) == pytest.approx(t_launch, abs=1e-15)
    with pytest.raises(ValueError, match="nine tenths"):
        model.first_launch(route, prbs.prbs7(160, seed=0x2A), rise, fall, MID)


def test_agreement_errors_both_ways():
    m = {"width_ui": 0.9, "height_v": 1.5}
    assert model.agreement_errors(m, 1.0, 1.2) == pytest.approx(
        {"model_width_err_pct": 10.0, "model_height_err_pct": 25.0})
    m = {"width_ui": 1.1, "height_v": 0.9}
    assert model.agreement_errors(m, 1.0, 1.2) == pytest.approx(
        {"model_width_err_pct": 10.0, "model_height_err_pct": 25.0})
    with pytest.raises(ValueError):
        model.agreement_errors(m, 0.0, 1.2)


def test_agreement_refuses_short_bits(rc):
    with pytest.raises(ValueError, match="before t_stop"):
        model.agreement_eye(rc.route("long"), [0, 1] * 10, T_LAUNCH, T_LAUNCH,
                            T_LAUNCH + 2 * UI, T_LAUNCH + 60 * UI, MID, xtalk_lead=0.0)


# ------------------------------------------------------------------ plot

@pytest.mark.parametrize("kind", ["code", "rails"])
def test_margin_plot(rc, tmp_path, kind):
    out = model.plot_margin_scan(rc, "long", tmp_path / f"{kind}.png", "test run", 16, 16,
                                 trained_code=190, kind=kind)
    data = out.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 100_000


# ------------------------------------------------------------------ reading blocks.json

def test_load_round_trip(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(figures_dict(step=5 * PS)))
    f = model.load_figures(path)
    assert f.corner == "tt" and f.ui_s == UI
    assert f.routes["short"].e2e_codes == (0, 128, 255)
    assert f.ladder_step_v == pytest.approx(0.4 / 31)
    assert f.route("long").xtalk[(2, 1, "fall")].v.max() == 0.0


def _patch(data, case):
    *path, last = case["key"].split(".")
    node = data
    for k in path:
        node = node[int(k)] if isinstance(node, list) else node[k]
    key = int(last) if isinstance(node, list) else last
    op = case["op"]
    if op == "delete":
        del node[key]
    elif op == "set":
        node[key] = case["value"]
    elif op == "length":
        seq = node[key]
        n = case["value"]
        node[key] = seq[:n] if n <= len(seq) else seq + seq[:n - len(seq)]
    elif op == "swap":
        i = case["value"]
        node[key][i], node[key][i + 1] = node[key][i + 1], node[key][i]
    elif op == "ramp":
        v = node[key]
        node[key] = np.linspace(v[0], v[-1], len(v)).tolist()
    elif op == "offset":
        node[key] = [x + case["value"] for x in node[key]]
    elif op == "wrap":
        i = case["value"]
        node[key] = node[key][:i] + [x - 1e-9 for x in node[key][i:]]
    elif op == "start_at_launch":
        rec = node[key]
        keep = [i for i, x in enumerate(rec["t"]) if x >= 0]
        node[key] = {k: [rec[k][i] for i in keep] for k in ("t", "v")}
    elif op == "end_at_ui":
        rec = node[key]
        keep = [i for i, x in enumerate(rec["t"]) if x <= case["value"] * UI]
        node[key] = {k: [rec[k][i] for i in keep] for k in ("t", "v")}
    else:
        raise AssertionError(f"unknown op {op!r} in the cases")


GARBLED = json.loads((CASES / "model_garbled.json").read_text())


@pytest.mark.parametrize("case", GARBLED, ids=[f"{c['op']}-{c['key']}" for c in GARBLED])
def test_garbled_figures_fail(tmp_path, case):
    data = figures_dict(step=5 * PS)
    _patch(data, case)
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.FiguresError) as err:
        model.load_figures(path)
    assert f": {case['names']}" in str(err.value)


@pytest.mark.parametrize("name, message", [
    ("model_truncated.json", "not JSON"),
    ("model_not_object.json", "must be an object"),
])
def test_garbled_files_fail(name, message):
    with pytest.raises(model.FiguresError, match=message):
        model.load_figures(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.load_figures(tmp_path / "blocks.json")


def test_figures_with_one_route():
    data = figures_dict()
    del data["routes"]["short"]
    with pytest.raises(model.FiguresError, match="routes.short"):
        model.parse_figures(data)
    f = model.parse_figures(data, routes=["long"])
    assert list(f.routes) == ["long"]
    with pytest.raises(ValueError):
        model.parse_figures(data, routes=["medium"])


# ------------------------------------------------------------------ strobe crosstalk

def strobe_of(**kw):
    return model.parse_strobe(model._Reader("test"), strobe_dict(**kw), "strobe", UI)


def test_strobe_jitter_by_hand():
    # neighbour 3: lone 1 moves ck by -5 then +3 ps, 8 ps of spread; neighbour 5 adds 2 ps
    s = strobe_of(shift={(3, "rise"): -5 * PS, (3, "fall"): 3 * PS, (5, "rise"): 2 * PS})
    j = model.strobe_jitter(s, UI)
    assert j.pp_s == pytest.approx(10 * PS, abs=1e-16)
    assert j.side_s == pytest.approx(5 * PS, abs=1e-16)


@pytest.mark.parametrize("rise, fall", [
    ({0: -4 * PS, 1: -2 * PS}, {0: 1 * PS}),
    ({0: 1 * PS}, {0: -4 * PS, 1: -2 * PS}),
])
def test_strobe_jitter_takes_the_worse_lone_bit(rise, fall):
    # lone 1 = rise(j) + fall(j - 1), lone 0 = fall(j) + rise(j - 1): 5 and 7 ps, either way round
    data = strobe_dict()
    for item in data["timing"]:
        if item["aggressor"] == 3:
            table = rise if item["edge"] == "rise" else fall
            item["dt"] = [table.get(b, 0.0) for b in model.STROBE_BITS]
    s = model.parse_strobe(model._Reader("test"), data, "strobe", UI)
    assert model.strobe_jitter(s, UI).pp_s == pytest.approx(7 * PS, abs=1e-16)


def test_strobe_pad_shift_by_hand():
    # 36 mV on DQS_t at the crossing of a 36 mV/ps differential edge: -1 ps for a rising
    # neighbour, +1 ps for a falling one, nothing a UI later; 2 ps of spread a neighbour
    s = strobe_of(pad_dv=0.036)
    shifts = model.strobe_pad_shifts(s, UI)
    at0 = model.STROBE_BITS.index(0)
    assert shifts[(3, "rise")][at0] == pytest.approx(-1 * PS, rel=1e-3)
    assert shifts[(6, "fall")][at0] == pytest.approx(1 * PS, rel=1e-3)
    assert shifts[(3, "rise")][at0 + 1] == 0.0
    assert model.strobe_jitter(s, UI).pad_pp_s == pytest.approx(8 * PS, rel=1e-3)


def test_budget_takes_the_strobe_term_on_each_side(rc):
    quiet = model.budget(rc, "long", 190, 16, 16)
    shift = {(4, "rise"): -6 * PS, (4, "fall"): 6 * PS}
    noisy = model.budget(figures(strobe=strobe_dict(shift=shift)), "long", 190, 16, 16)
    assert noisy.strobe.side_s == pytest.approx(6 * PS, abs=1e-16)
    for a, b in zip(quiet.samplers, noisy.samplers):
        assert a.setup_margin_s - b.setup_margin_s == pytest.approx(6 * PS, abs=1e-15)
        assert a.hold_margin_s - b.hold_margin_s == pytest.approx(6 * PS, abs=1e-15)
    f = noisy.figures()
    assert f["strobe_jitter_ps"] == pytest.approx(6.0) and f["strobe_jitter_pp_ps"] == pytest.approx(12.0)
    assert "strobe crosstalk 6.0 ps a side" in noisy.assumes


def _edges_at(s, ks, agg, edge):
    return [(s.tx_rise_s + k * 2 * UI, edge) for k in ks]


def test_predicted_wander_by_hand():
    # +a at edges 2 and N-3, -a at 3 and N-4: the fitted line is flat, pp 2a, rms a sqrt(4/N)
    a = 4 * PS
    s = strobe_of(shift={(3, "fall"): a, (3, "rise"): -a, (4, "rise"): -a, (4, "fall"): a})
    n = 20
    t_first = s.tx_rise_s + s.ck_delay_s - 0.1e-9
    t_last = t_first + (n - 1) * 2 * UI + 0.2e-9
    nb = {3: _edges_at(s, [2], 3, "fall") + _edges_at(s, [3], 3, "rise"),
          4: _edges_at(s, [n - 4], 4, "rise") + _edges_at(s, [n - 3], 4, "fall")}
    p = model.predict_strobe_wander(s, UI, nb, t_first, t_last)
    assert p["n_edges"] == n
    assert p["shifts"][2] == pytest.approx(a) and p["shifts"][3] == pytest.approx(-a)
    assert p["pp_s"] == pytest.approx(2 * a, rel=1e-9)
    assert p["rms_s"] == pytest.approx(a * math.sqrt(4 / n), rel=1e-9)


def test_predicted_wander_refuses():
    s = strobe_of(shift={(3, "rise"): -5 * PS})
    t0 = s.tx_rise_s + s.ck_delay_s
    with pytest.raises(ValueError, match="lined up"):
        model.predict_strobe_wander(s, UI, {3: [(s.tx_rise_s + 4e-9 + 0.3 * UI, "rise")]}, t0, t0 + 40e-9)
    with pytest.raises(ValueError, match="no strobe neighbour"):
        model.predict_strobe_wander(s, UI, {1: []}, t0, t0 + 40e-9)
    with pytest.raises(ValueError, match="need at least"):
        model.predict_strobe_wander(s, UI, {}, t0, t0 + 5e-9)
    with pytest.raises(ValueError, match="'up'"):
        model.predict_strobe_wander(s, UI, {3: [(s.tx_rise_s, "up")]}, t0, t0 + 40e-9)


def _strobe_damage(case):
    data = figures_dict(step=5 * PS)
    st = data["routes"]["long"]["strobe"]
    if case == "missing":
        del data["routes"]["long"]["strobe"]
    elif case == "timing_entry":
        st["timing"].pop()
    elif case == "bits":
        st["timing"][0]["bits"] = st["timing"][0]["bits"][1:]
    elif case == "unsettled":
        st["timing"][0]["dt"][-1] = 3 * PS
    elif case == "offset":
        st["offset_s"] = 80 * PS
    elif case == "xtalk_length":
        st["xtalk"][2]["dv_c"] = st["xtalk"][2]["dv_c"][:-1]
    elif case == "aggressor":
        st["xtalk"][0]["aggressor"] = 1
    elif case == "nan":
        st["ck_delay_s"] = float("nan")
    return data


@pytest.mark.parametrize("case, says", [
    ("missing", "routes.long.strobe: missing"),
    ("timing_entry", "routes.long.strobe.timing: missing the entry for aggressor 6, edge fall"),
    ("bits", "routes.long.strobe.timing[0].bits"),
    ("unsettled", "routes.long.strobe.timing[0].dt: never settles"),
    ("offset", "routes.long.strobe.offset_s"),
    ("xtalk_length", "routes.long.strobe.xtalk[2].dv_c"),
    ("aggressor", "routes.long.strobe.xtalk[0].aggressor"),
    ("nan", "routes.long.strobe.ck_delay_s"),
])
def test_garbled_strobe_fails(case, says):
    with pytest.raises(model.FiguresError, match=re.escape(says)):
        model.parse_figures(_strobe_damage(case), "test")


def test_centred_budget_without_strobe_says_so():
    route = model.parse_route(route_dict(), UI, "long", timing=False)
    b = model.centred_budget(route, 0.0, 0.0, noise_v=UNIT_TEST_NOISE_V)
    assert b.strobe is None and "no strobe crosstalk counted" in b.assumes
