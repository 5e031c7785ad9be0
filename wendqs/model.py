"""Peak-distortion model of the lane."""
from __future__ import annotations

import json
import math
import numbers
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import erfcinv

from . import lanedeck, measure, prbs

ROUTES = ("long", "short")
CODES = 256
TAPS = 32
AGGRESSORS = (1, 2)
XTALK_KINDS = [(a, s, e) for a in AGGRESSORS for s in (0, 1) for e in ("rise", "fall")]
STROBE_AGGRESSORS = (3, 4, 5, 6)      # 3 and 4 beside DQS_t, 5 and 6 beside DQS_c
STROBE_KINDS = [(a, e) for a in STROBE_AGGRESSORS for e in ("rise", "fall")]
STROBE_BITS = tuple(range(-2, 11))    # UIs from a neighbour's edge to a strobe rising edge
STROBE_ALIGN = 0.1     # of a UI: the timing responses hold for neighbours this close to the strobe's edges

BER = 1e-12            # the rate every margin is estimated at
RJ_RMS_S = 2e-12       # random jitter of each edge
DCD_MIN_S = 15e-12     # duty error taken when the measured one is smaller
SETTLE = 0.02          # a response must end within this fraction of the swing
POINTS_PER_UI = 1000
TABLE_PS = 500         # data-grid points of one UI in lvl_mv.txt
SPAN_BEFORE_UI = 1.0   # edge records reach at least this far before the launch
SPAN_AFTER_UI = 8.0    # and this far after it


class FiguresError(ValueError):
    """The block figures are missing a key or hold a value the model can't use."""


# --------------------------------------------------------------------------
# Block figures


@dataclass(frozen=True)
class Record:
    """A sampled response: t in s from the launch, v in V."""
    t: np.ndarray
    v: np.ndarray


@dataclass(frozen=True)
class Route:
    """One route's figures: edges, levels, crosstalk and the decision map."""
    name: str
    ui_s: float
    edge_rise: Record
    edge_fall: Record
    v_low: float
    v_high: float
    xtalk: dict            # (aggressor, victim, edge) -> Record of dv
    s0_s: np.ndarray | None
    s1_s: np.ndarray | None
    e2e_codes: tuple | None
    e2e_residual_s: float | None
    strobe: "Strobe | None" = None

    @property
    def mid_v(self) -> float:
        return 0.5 * (self.v_low + self.v_high)

    @property
    def swing_v(self) -> float:
        return self.v_high - self.v_low


@dataclass(frozen=True)
class Figures:
    """A corner's block figures, as blocks.json holds them."""
    source: str
    corner: str
    vdd: float
    temp: float
    ui_s: float
    routes: dict
    dl_rise_s: np.ndarray
    dl_fall_s: np.ndarray
    tdec_s0_s: float
    tdec_s1_s: float
    aperture_s: float
    duty_error_s: float
    step_max_s: float
    step_min_s: float
    vref_v: np.ndarray
    sampler_offset_v: float
    sampler_noise_v: float
    fingerprint_idsat_a: float

    def route(self, name: str) -> Route:
        if name not in self.routes:
            raise FiguresError(f"{self.source}: no route {name!r} (routes: {sorted(self.routes)})")
        return self.routes[name]

    @property
    def ladder_step_v(self) -> float:
        """Largest step between adjacent ladder taps."""
        return float(np.max(np.abs(np.diff(self.vref_v))))


class _Reader:
    """Checked access to the JSON tree; every failure names the key."""

    def __init__(self, source: str):
        self.source = source

    def fail(self, key: str, what: str):
        raise FiguresError(f"{self.source}: {key}: {what}")

    def obj(self, data, key: str) -> dict:
        if not isinstance(data, dict):
            self.fail(key, f"must be an object, got {type(data).__name__}")
        return data

    def get(self, data: dict, name: str, key: str):
        if name not in data:
            self.fail(key, "missing")
        return data[name]

    def number(self, value, key: str) -> float:
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            self.fail(key, f"is not a number ({value!r})")
        x = float(value)
        if not math.isfinite(x):
            self.fail(key, f"is not finite ({value!r})")
        return x

    def positive(self, value, key: str) -> float:
        x = self.number(value, key)
        if x <= 0:
            self.fail(key, f"must be > 0, got {x!r}")
        return x

    def array(self, value, key: str, length: int | None = None, min_len: int = 1) -> np.ndarray:
        if not isinstance(value, list):
            self.fail(key, f"must be a list of numbers, got {type(value).__name__}")
        if length is not None and len(value) != length:
            self.fail(key, f"has {len(value)} values, expected {length}")
        if len(value) < min_len:
            self.fail(key, f"has {len(value)} values, needs at least {min_len}")
        if not all(type(x) is float or type(x) is int for x in value):
            for i, x in enumerate(value):
                self.number(x, f"{key}[{i}]")
        a = np.array(value, float)
        bad = np.nonzero(~np.isfinite(a))[0]
        if bad.size:
            self.fail(f"{key}[{bad[0]}]", f"is not finite ({value[bad[0]]!r})")
        return a

    def record(self, data, key: str, value_name: str) -> Record:
        data = self.obj(data, key)
        t = self.array(self.get(data, "t", f"{key}.t"), f"{key}.t", min_len=2)
        v = self.array(self.get(data, value_name, f"{key}.{value_name}"), f"{key}.{value_name}",
                       min_len=2)
        if v.size != t.size:
            self.fail(f"{key}.{value_name}", f"has {v.size} values, {key}.t has {t.size}")
        bad = np.nonzero(np.diff(t) <= 0)[0]
        if bad.size:
            i = int(bad[0])
            self.fail(f"{key}.t", f"does not increase at index {i + 1} ({t[i]!r} then {t[i + 1]!r})")
        return Record(t, v)


def _check_span(r: _Reader, rec: Record, key: str, ui: float, before_ui: float):
    if rec.t[0] > -before_ui * ui * (1 - 1e-6) + 1e-18:
        r.fail(f"{key}.t", f"starts at {rec.t[0]!r} s, must start {before_ui:g} UI or more before the launch")
    if rec.t[-1] < SPAN_AFTER_UI * ui * (1 - 1e-6):
        r.fail(f"{key}.t", f"ends at {rec.t[-1]!r} s, must reach {SPAN_AFTER_UI:g} UI after the launch")


def _check_settled(r: _Reader, rec: Record, key: str, start: float, end: float,
                   tol: float, ui: float):
    if abs(rec.v[0] - start) > tol:
        r.fail(key, f"starts at {rec.v[0]:.4g} V, not settled at {start:.4g} V")
    tail = rec.v[rec.t >= rec.t[-1] - ui]
    worst = float(np.max(np.abs(tail - end)))
    if worst > tol:
        r.fail(key, f"never settles: {worst:.4g} V from {end:.4g} V in its last UI "
                    f"(allowed {tol:.4g} V)")


def _neighbour_items(r, data: dict, name: str, key: str, aggressors, allowed: str):
    """Each record of the list `name` with its key, aggressor and edge checked."""
    items = r.get(data, name, f"{key}.{name}")
    if not isinstance(items, list):
        r.fail(f"{key}.{name}", f"must be a list, got {type(items).__name__}")
    for i, item in enumerate(items):
        k = f"{key}.{name}[{i}]"
        item = r.obj(item, k)
        agg = r.get(item, "aggressor", f"{k}.aggressor")
        edge = r.get(item, "edge", f"{k}.edge")
        if isinstance(agg, bool) or agg not in aggressors:
            r.fail(f"{k}.aggressor", f"must be {allowed}, got {agg!r}")
        if edge not in ("rise", "fall"):
            r.fail(f"{k}.edge", f"must be 'rise' or 'fall', got {edge!r}")
        yield k, item, int(agg), edge


def parse_route(data, ui_s: float, name: str, source: str = "blocks.json",
                timing: bool = True) -> Route:
    """Check one route object of blocks.json and return it as a Route.

    With timing=False only the edges, levels and crosstalk are read, which is
    all that the peak-distortion eye needs (the blocks bench asks for it
    before the delay map is run).
    """
    r = _Reader(source)
    key = f"routes.{name}"
    data = r.obj(data, key)
    v_low = r.number(r.get(data, "v_low", f"{key}.v_low"), f"{key}.v_low")
    v_high = r.number(r.get(data, "v_high", f"{key}.v_high"), f"{key}.v_high")
    if v_high <= v_low:
        r.fail(f"{key}.v_high", f"{v_high!r} V is not above v_low {v_low!r} V")
    tol = SETTLE * (v_high - v_low)

    # check the edges
    rise = r.record(r.get(data, "edge_rise", f"{key}.edge_rise"), f"{key}.edge_rise", "v")
    fall = r.record(r.get(data, "edge_fall", f"{key}.edge_fall"), f"{key}.edge_fall", "v")
    for edge, rec, start, end in (("edge_rise", rise, v_low, v_high),
                                  ("edge_fall", fall, v_high, v_low)):
        _check_span(r, rec, f"{key}.{edge}", ui_s, SPAN_BEFORE_UI)
        _check_settled(r, rec, f"{key}.{edge}.v", start, end, tol, ui_s)

    # read one crosstalk record for each aggressor, victim level and edge
    xtalk = {}
    for k, item, agg, edge in _neighbour_items(r, data, "xtalk", key, AGGRESSORS, "1 or 2"):
        vic = r.get(item, "victim", f"{k}.victim")
        if isinstance(vic, bool) or vic not in (0, 1):
            r.fail(f"{k}.victim", f"must be 0 or 1, got {vic!r}")
        if (agg, vic, edge) in xtalk:
            r.fail(k, f"repeats aggressor {agg}, victim {vic}, edge {edge}")
        rec = r.record(item, k, "dv")
        _check_span(r, rec, k, ui_s, 0.0)
        _check_settled(r, rec, f"{k}.dv", 0.0, 0.0, tol, ui_s)
        xtalk[(agg, int(vic), edge)] = rec
    for kind in XTALK_KINDS:
        if kind not in xtalk:
            r.fail(f"{key}.xtalk", "missing the entry for aggressor {}, victim {}, edge {}".format(*kind))

    s0 = s1 = codes = residual = strobe = None
    if timing:
        strobe = parse_strobe(r, r.get(data, "strobe", f"{key}.strobe"), f"{key}.strobe", ui_s)
        s0 = r.array(r.get(data, "s0_s", f"{key}.s0_s"), f"{key}.s0_s", CODES)
        s1 = r.array(r.get(data, "s1_s", f"{key}.s1_s"), f"{key}.s1_s", CODES)
        for k, s in (("s0_s", s0), ("s1_s", s1)):
            jump = np.nonzero(np.abs(np.diff(s)) >= ui_s)[0]
            if jump.size:
                j = int(jump[0])
                r.fail(f"{key}.{k}", f"jumps by {s[j + 1] - s[j]:.4g} s from code {j} to {j + 1}: "
                                     "not unwrapped")
            if s[-1] <= s[0]:
                r.fail(f"{key}.{k}", "does not rise with the code")
        raw = r.get(data, "e2e_codes", f"{key}.e2e_codes")
        if not isinstance(raw, list) or not raw:
            r.fail(f"{key}.e2e_codes", "must be a non-empty list of codes")
        for i, c in enumerate(raw):
            if isinstance(c, bool) or not isinstance(c, numbers.Integral) or not 0 <= c < CODES:
                r.fail(f"{key}.e2e_codes[{i}]", f"is not a code 0..255 ({c!r})")
        codes = tuple(int(c) for c in raw)
        residual = r.number(r.get(data, "e2e_residual_s", f"{key}.e2e_residual_s"),
                            f"{key}.e2e_residual_s")
        if residual < 0:
            r.fail(f"{key}.e2e_residual_s", f"is negative ({residual!r})")
    return Route(name, ui_s, rise, fall, v_low, v_high, xtalk, s0, s1, codes, residual, strobe)


def parse_figures(data, source: str = "blocks.json", routes=ROUTES) -> Figures:
    """Check a blocks.json tree (already decoded) and return it as Figures, with
    the named routes (every one must be there; others are ignored)."""
    r = _Reader(source)
    data = r.obj(data, "blocks.json")

    def num(k):
        return r.number(r.get(data, k, k), k)

    def pos(k):
        return r.positive(r.get(data, k, k), k)

    corner = r.get(data, "corner", "corner")
    if not isinstance(corner, str) or not corner:
        r.fail("corner", f"must be a corner name, got {corner!r}")
    ui = pos("ui_s")
    names = tuple(routes)
    if not names or any(n not in ROUTES for n in names):
        raise ValueError(f"routes must be among {ROUTES}, got {names!r}")
    routes = r.obj(r.get(data, "routes", "routes"), "routes")
    parsed = {name: parse_route(r.get(routes, name, f"routes.{name}"), ui, name, source)
              for name in names}
    dl_rise = r.array(r.get(data, "dl_rise_s", "dl_rise_s"), "dl_rise_s", CODES)
    dl_fall = r.array(r.get(data, "dl_fall_s", "dl_fall_s"), "dl_fall_s", CODES)
    vref = r.array(r.get(data, "vref_v", "vref_v"), "vref_v", TAPS)
    steps = np.diff(vref)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        r.fail("vref_v", "is not monotonic over the 32 taps")
    duty = num("duty_error_s")
    if duty < 0:
        r.fail("duty_error_s", f"is negative ({duty!r})")
    step_max, step_min = pos("step_max_s"), num("step_min_s")
    if step_min > step_max:
        r.fail("step_min_s", f"{step_min!r} exceeds step_max_s {step_max!r}")
    return Figures(
        source=source, corner=corner, vdd=pos("vdd"), temp=num("temp"), ui_s=ui,
        routes=parsed, dl_rise_s=dl_rise, dl_fall_s=dl_fall,
        tdec_s0_s=num("tdec_s0_s"), tdec_s1_s=num("tdec_s1_s"),
        aperture_s=pos("aperture_s"), duty_error_s=duty,
        step_max_s=step_max, step_min_s=step_min, vref_v=vref,
        sampler_offset_v=num("sampler_offset_v"), sampler_noise_v=pos("sampler_noise_v"),
        fingerprint_idsat_a=pos("fingerprint_idsat_a"))


def load_figures(path) -> Figures:
    """Read and check a blocks.json file; any fault raises FiguresError naming the key."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no block figures at {path}")
    with open(path, encoding="utf-8") as f:
        text = f.read()
    try:
        data = json.loads(text)
    except json.JSONDecodeError as e:
        raise FiguresError(f"{path}: not JSON: {e}") from None
    return parse_figures(data, path)


# --------------------------------------------------------------------------
# Pulse responses


def _step(rec: Record, t: np.ndarray, start: float, end: float) -> np.ndarray:
    """A transition's change at times t: zero before its record and exactly
    end - start after it, so that a long stream of transitions never drifts."""
    return np.interp(t, rec.t, rec.v - start, left=0.0, right=end - start)


def _bump(rec: Record, t: np.ndarray) -> np.ndarray:
    return np.interp(t, rec.t, rec.v, left=0.0, right=0.0)


@dataclass(frozen=True)
class Pulses:
    """Lone-bit pulse responses on a uniform grid of whole UIs (t from the launch)."""
    t: np.ndarray
    ui_s: float
    p1: np.ndarray         # lone 1 on the low level
    p0: np.ndarray         # lone 0 on the high level
    xtalk: dict            # (aggressor, victim) -> (lone 1, lone 0) of that aggressor


def pulse_responses(route: Route, points_per_ui: int = POINTS_PER_UI) -> Pulses:
    """p1(t) = s_rise(t) + s_fall(t - UI), p0(t) = s_fall(t) + s_rise(t - UI), and the
    same two pulses of each aggressor with the victim held at 0 and at 1."""
    ui = route.ui_s
    recs = [route.edge_rise, route.edge_fall, *route.xtalk.values()]
    first = min(rec.t[0] for rec in recs)
    last = max(rec.t[-1] for rec in recs) + ui
    lo = math.floor(first / ui) * ui
    n_ui = math.ceil((last - lo) / ui)
    t = lo + np.arange(n_ui * points_per_ui) * (ui / points_per_ui)

    # build the victim's pulses from its two transitions
    def s_rise(x):
        return _step(route.edge_rise, x, route.v_low, route.v_high)

    def s_fall(x):
        return _step(route.edge_fall, x, route.v_high, route.v_low)

    p1 = s_rise(t) + s_fall(t - ui)
    p0 = s_fall(t) + s_rise(t - ui)

    # build each aggressor's lone 1 (on its low level) and lone 0 (on its high level)
    xtalk = {}
    for agg in AGGRESSORS:
        for vic in (0, 1):
            xr = route.xtalk[(agg, vic, "rise")]
            xf = route.xtalk[(agg, vic, "fall")]
            xtalk[(agg, vic)] = (_bump(xr, t) + _bump(xf, t - ui), _bump(xf, t) + _bump(xr, t - ui))
    return Pulses(t, ui, p1, p0, xtalk)


# --------------------------------------------------------------------------
# Peak-distortion eye


@dataclass(frozen=True)
class Opening:
    """The eye at one threshold: edges in tau (s after the launch of the bit sampled)."""
    threshold_v: float
    is_open: bool
    left_s: float
    right_s: float
    left_rail: str         # the rail that bounds each edge: "upper" or "lower"
    right_rail: str
    ui_s: float

    @property
    def width_s(self) -> float:
        return self.right_s - self.left_s if self.is_open else 0.0

    @property
    def width_ui(self) -> float:
        return self.width_s / self.ui_s

    @property
    def centre_s(self) -> float:
        return 0.5 * (self.left_s + self.right_s)


def _fold(x: np.ndarray, n: int, op) -> np.ndarray:
    """Sum of op over every cursor: the value at each phase of one UI."""
    return op(x).reshape(-1, n).sum(axis=0)


@dataclass(frozen=True)
class Eye:
    """Worst 1 (upper) and worst 0 (lower) against the sampling instant tau."""
    tau: np.ndarray
    upper: np.ndarray
    lower: np.ndarray
    ui_s: float
    mid_v: float
    xtalk_upper_v: float   # worst aggressor term on each rail (<= 0 and >= 0)
    xtalk_lower_v: float

    @property
    def height_v(self) -> float:
        """Largest opening upper - lower over tau."""
        return float(np.max(self.upper - self.lower))

    @property
    def xtalk_peak_v(self) -> float:
        return max(0.0, -self.xtalk_upper_v, self.xtalk_lower_v)

    def at(self, tau: float) -> tuple[float, float]:
        """Upper and lower rail at tau (s after the launch)."""
        if not self.tau[0] <= tau <= self.tau[-1]:
            raise ValueError(f"tau {tau!r} s lies outside the eye's span "
                             f"[{self.tau[0]!r}, {self.tau[-1]!r}]")
        return float(np.interp(tau, self.tau, self.upper)), float(np.interp(tau, self.tau, self.lower))

    def opening(self, threshold: float) -> Opening:
        """The span of tau where upper > threshold > lower, around its most open point."""
        above = self.upper - threshold
        below = threshold - self.lower
        room = np.minimum(above, below)
        best = int(np.argmax(room))
        if room[best] <= 0:
            t = float(self.tau[best])
            return Opening(threshold, False, t, t, "", "", self.ui_s)
        shut = np.nonzero(room <= 0)[0]
        if not (np.any(shut < best) and np.any(shut > best)):
            raise ValueError("the eye is still open at the end of the pulse responses")
        i = int(shut[shut < best].max()) + 1
        j = int(shut[shut > best].min()) - 1

        # pick the later crossing on the left and the earlier one on the right
        def cross(a, b, y):
            return self.tau[a] + (self.tau[b] - self.tau[a]) * y[a] / (y[a] - y[b])
        left = [(cross(i - 1, i, y), name) for y, name in ((above, "upper"), (below, "lower"))
                if y[i - 1] <= 0]
        right = [(cross(j, j + 1, y), name) for y, name in ((above, "upper"), (below, "lower"))
                 if y[j + 1] <= 0]
        lt, lr = max(left)
        rt, rr = min(right)
        return Opening(threshold, True, float(lt), float(rt), lr, rr, self.ui_s)


def pda_eye(route: Route, points_per_ui: int = POINTS_PER_UI) -> Eye:
    """Peak-distortion eye of a route, worst aggressor alignment included.

    upper(tau) = v_low + p1(tau) + sum_{k != 0} min(0, p1(tau + kUI)) + X_up
    lower(tau) = v_high + p0(tau) + sum_{k != 0} max(0, p0(tau + kUI)) + X_lo
    X_up is the most negative value over one UI of the aggressor phase of
    sum_a sum_k min(0, x_a(phase + kUI)), with both aggressors at the same
    phase, the victim at 1 and each aggressor's worse pulse (lone 1 or lone
    0); X_lo mirrors it with the victim at 0.
    """
    p = pulse_responses(route, points_per_ui)
    n = points_per_ui
    rows = p.t.size // n
    neg = np.tile(_fold(p.p1, n, lambda x: np.minimum(x, 0.0)), rows)
    pos = np.tile(_fold(p.p0, n, lambda x: np.maximum(x, 0.0)), rows)
    isi_up = neg - np.minimum(p.p1, 0.0)
    isi_lo = pos - np.maximum(p.p0, 0.0)

    # add the aggressors at the phase worst for each rail, every cursor counted
    up = np.zeros(n)
    lo = np.zeros(n)
    for agg in AGGRESSORS:
        one, zero = p.xtalk[(agg, 1)]
        up += np.minimum(_fold(one, n, lambda x: np.minimum(x, 0.0)),
                         _fold(zero, n, lambda x: np.minimum(x, 0.0)))
        one, zero = p.xtalk[(agg, 0)]
        lo += np.maximum(_fold(one, n, lambda x: np.maximum(x, 0.0)),
                         _fold(zero, n, lambda x: np.maximum(x, 0.0)))
    x_up = float(np.min(up))
    x_lo = float(np.max(lo))

    upper = route.v_low + p.p1 + isi_up + x_up
    lower = route.v_high + p.p0 + isi_lo + x_lo
    return Eye(p.t, upper, lower, route.ui_s, route.mid_v, x_up, x_lo)


def eye_closed(route: Route) -> bool:
    """True when the peak-distortion eye has no opening at mid-level."""
    return not pda_eye(route).opening(route.mid_v).is_open


# --------------------------------------------------------------------------
# Strobe crosstalk


@dataclass(frozen=True)
class Strobe:
    """The strobe pair's figures on one route (blocks.strobe_edges)."""
    tx_rise_s: float       # one rising crossing of DQS_t's TX pad, bench time
    ck_delay_s: float      # from that crossing to ck's rising crossing
    d_agg_s: float         # a neighbour's source edge to its own TX pad
    offset_s: float        # the neighbours' pads against the strobe's, as measured
    edge_t: np.ndarray     # around a rising edge, t from DQS_t's TX pad crossing
    edge_st: np.ndarray
    edge_sc: np.ndarray
    xtalk: dict            # (aggressor, edge) -> (t from its TX pad, dv on DQS_t, dv on DQS_c)
    shifts: dict           # (aggressor, edge) -> ck's shift at each of STROBE_BITS


def parse_strobe(r: _Reader, data, key: str, ui_s: float) -> Strobe:
    data = r.obj(data, key)

    def num(name):
        return r.number(r.get(data, name, f"{key}.{name}"), f"{key}.{name}")

    ck_delay = num("ck_delay_s")
    if not 0 < ck_delay < 2 * ui_s:
        r.fail(f"{key}.ck_delay_s", f"{ck_delay!r} s is not within one strobe period")
    offset = num("offset_s")
    if abs(offset) > STROBE_ALIGN * ui_s:
        r.fail(f"{key}.offset_s", f"the neighbours crossed {offset * 1e12:.1f} ps from the strobe's "
                                  f"edges, more than {STROBE_ALIGN:g} UI")

    # read the strobe's own edge
    ek = f"{key}.edge"
    edge = r.record(r.get(data, "edge", ek), ek, "st")
    sc = r.array(r.get(data["edge"], "sc", f"{ek}.sc"), f"{ek}.sc", edge.t.size)

    # read the voltage and timing responses of each neighbour edge
    tables = {}
    for name, value_names in (("xtalk", ("dv_t", "dv_c")), ("timing", ("dt",))):
        got = {}
        for k, item, agg, edge_name in _neighbour_items(r, data, name, key, STROBE_AGGRESSORS,
                                                        f"one of {STROBE_AGGRESSORS}"):
            if (agg, edge_name) in got:
                r.fail(k, f"repeats aggressor {agg}, edge {edge_name}")
            if name == "xtalk":
                rec = r.record(item, k, "dv_t")
                dv_c = r.array(r.get(item, "dv_c", f"{k}.dv_c"), f"{k}.dv_c", rec.t.size)
                got[(agg, edge_name)] = (rec.t, rec.v, dv_c)
            else:
                bits = r.get(item, "bits", f"{k}.bits")
                if bits != list(STROBE_BITS):
                    r.fail(f"{k}.bits", f"must be {STROBE_BITS[0]}..{STROBE_BITS[-1]}, got {bits!r}")
                dt = r.array(r.get(item, "dt", f"{k}.dt"), f"{k}.dt", len(STROBE_BITS))
                if abs(dt[-1]) > SETTLE * float(np.max(np.abs(dt))) + 0.05e-12:
                    r.fail(f"{k}.dt", f"never settles: {dt[-1] * 1e12:.3g} ps at its last bit")
                got[(agg, edge_name)] = dt
        for kind in STROBE_KINDS:
            if kind not in got:
                r.fail(f"{key}.{name}", "missing the entry for aggressor {}, edge {}".format(*kind))
        tables[name] = got
    return Strobe(num("tx_rise_s"), ck_delay, num("d_agg_s"), offset, edge.t, edge.v, sc,
                  tables["xtalk"], tables["timing"])


@dataclass(frozen=True)
class StrobeJitter:
    """Worst spread of ck's rising edges with every strobe neighbour at its
    worst bits: from ck's own shifts (pp_s) and from the pads' differential
    crossing alone (pad_pp_s)."""
    pp_s: float
    pad_pp_s: float

    @property
    def side_s(self) -> float:
        """Taken from each side of the eye: the training centres the edges' mean."""
        return self.pp_s / 2


def _spread(shifts: dict) -> float:
    """Sum over the neighbours of the larger of sum |lone 1| and sum |lone 0|,
    a lone bit being one edge and the opposite one a UI later."""
    total = 0.0
    for agg in STROBE_AGGRESSORS:
        rise, fall = shifts[(agg, "rise")], shifts[(agg, "fall")]
        one = np.append(rise, 0.0) + np.insert(fall, 0, 0.0)
        zero = np.append(fall, 0.0) + np.insert(rise, 0, 0.0)
        total += max(float(np.sum(np.abs(one))), float(np.sum(np.abs(zero))))
    return total


def strobe_pad_shifts(strobe: Strobe, ui_s: float) -> dict:
    """The shift of the pads' differential crossing at each of STROBE_BITS:
    a neighbour's dv on DQS_t less DQS_c there, over the edge's slope."""
    diff = strobe.edge_st - strobe.edge_sc
    x = measure.crossings(strobe.edge_t, diff, 0.0, "rise")
    x = x[x > 0]
    if x.size == 0:
        raise FiguresError("the strobe's edge record never crosses at the RX pads")
    h = 5e-12
    slope = float(np.diff(np.interp([x[0] - h, x[0] + h], strobe.edge_t, diff))[0]) / (2 * h)
    if slope <= 0:
        raise FiguresError("the strobe's differential edge does not rise through its crossing")
    out = {}
    for kind, (t, dv_t, dv_c) in strobe.xtalk.items():
        at = x[0] + np.array(STROBE_BITS) * ui_s
        out[kind] = -np.interp(at, t, dv_t - dv_c, left=0.0, right=0.0) / slope
    return out


def strobe_jitter(strobe: Strobe, ui_s: float) -> StrobeJitter:
    return StrobeJitter(_spread(strobe.shifts), _spread(strobe_pad_shifts(strobe, ui_s)))


def predict_strobe_wander(strobe: Strobe, ui_s: float, neighbours: dict, t_first: float,
                          t_last: float, min_edges: int = 16) -> dict:
    """Wander of ck's rising edges within [t_first, t_last] against a fitted
    ideal clock, from ck's shifts and the neighbours' own edges (neighbours:
    aggressor -> [(TX pad crossing, "rise" or "fall")]).  Returns pp_s,
    rms_s, n_edges and the shifts."""
    tck = 2 * ui_s
    k0 = math.ceil((t_first - strobe.ck_delay_s - strobe.tx_rise_s) / tck)
    k1 = math.floor((t_last - strobe.ck_delay_s - strobe.tx_rise_s) / tck)
    if k1 - k0 + 1 < min_edges:
        raise ValueError(f"{max(0, k1 - k0 + 1)} strobe edges in the window, need at least {min_edges}")
    tx = strobe.tx_rise_s + np.arange(k0, k1 + 1) * tck
    shift = np.zeros(tx.size)

    # add every neighbour edge that reaches a strobe edge
    for agg, edges in neighbours.items():
        if agg not in STROBE_AGGRESSORS:
            raise ValueError(f"no strobe neighbour {agg!r} (one of {STROBE_AGGRESSORS})")
        for t_pad, edge in edges:
            if edge not in ("rise", "fall"):
                raise ValueError(f"neighbour {agg}: edge {edge!r} is not 'rise' or 'fall'")
            lag = (tx - t_pad) / ui_s
            j = np.rint(lag).astype(int)
            near = (j >= STROBE_BITS[0]) & (j <= STROBE_BITS[-1])
            if np.any(np.abs(lag - j)[near] > STROBE_ALIGN):
                raise ValueError(f"neighbour {agg}'s edge at {t_pad!r} s lies "
                                 f"{float(np.max(np.abs(lag - j)[near])):.2f} UI from the strobe's "
                                 "edges: the timing responses hold for neighbours lined up with them")
            shift[near] += strobe.shifts[(agg, edge)][j[near] - STROBE_BITS[0]]

    # remove the fitted line, as measure.edge_wander does
    k = np.arange(tx.size, dtype=float)
    slope, offset = np.polyfit(k, shift, 1)
    res = shift - (offset + slope * k)
    return {"pp_s": float(res.max() - res.min()), "rms_s": float(np.sqrt(np.mean(res ** 2))),
            "n_edges": int(tx.size), "shifts": shift}


# --------------------------------------------------------------------------
# Timing and voltage budget


def q_of_ber(ber: float) -> float:
    """Q of a Gaussian tail: P(x > Q sigma) = ber."""
    if not 0 < ber < 0.5:
        raise ValueError(f"ber must lie in (0, 0.5), got {ber!r}")
    return float(math.sqrt(2) * erfcinv(2 * ber))


@dataclass(frozen=True)
class SamplerBudget:
    """One sampler at its instant: timing from the eye edges, voltage from the rails."""
    name: str
    instant_s: float       # tau in the bit it samples
    threshold_v: float
    opening: Opening
    setup_s: float         # instant - left edge
    hold_s: float          # right edge - instant
    setup_margin_s: float
    hold_margin_s: float
    upper_v: float
    lower_v: float
    voltage_margin_v: float

    @property
    def above_v(self) -> float:
        return self.upper_v - self.threshold_v

    @property
    def below_v(self) -> float:
        return self.threshold_v - self.lower_v


@dataclass(frozen=True)
class Budget:
    """Timing and voltage budget of a route at one set of sampling instants."""
    route: str
    corner: str
    ui_s: float
    ber: float
    q: float
    rj_rms_s: float
    dcd_s: float
    dcd_measured_s: float | None
    aperture_s: float
    step_s: float
    noise_rms_v: float
    ladder_step_v: float
    eye_height_v: float
    xtalk_peak_v: float
    map_residual_s: float | None
    samplers: tuple
    strobe: StrobeJitter | None = None

    @property
    def rj_edge_s(self) -> float:
        """Q sigma: random jitter taken from each side of the eye."""
        return self.q * self.rj_rms_s

    @property
    def strobe_side_s(self) -> float:
        return 0.0 if self.strobe is None else self.strobe.side_s

    @property
    def deduction_s(self) -> float:
        """Taken from setup and from hold alike: Q sigma + DCD/2 + aperture/2 +
        step + the strobe's crosstalk jitter on each side."""
        return (self.rj_edge_s + self.dcd_s / 2 + self.aperture_s / 2 + self.step_s
                + self.strobe_side_s)

    @property
    def margin_s(self) -> float:
        return min(min(s.setup_margin_s, s.hold_margin_s) for s in self.samplers)

    @property
    def margin_ui(self) -> float:
        return self.margin_s / self.ui_s

    @property
    def limit(self) -> str:
        """Which sampler and side sets the margin, e.g. 'S1 hold'."""
        sides = [(s.setup_margin_s, f"{s.name} setup") for s in self.samplers]
        sides += [(s.hold_margin_s, f"{s.name} hold") for s in self.samplers]
        return min(sides)[1]

    @property
    def voltage_margin_v(self) -> float:
        return min(s.voltage_margin_v for s in self.samplers)

    @property
    def assumes(self) -> str:
        measured = ("" if self.dcd_measured_s is None
                    else f", measured {self.dcd_measured_s * 1e12:.1f} ps")
        return (f"estimate at BER {self.ber:.0e} (Q {self.q:.2f}): random jitter "
                f"{self.rj_rms_s * 1e12:.1f} ps rms on each edge, duty error "
                f"{self.dcd_s * 1e12:.1f} ps{measured}, aperture {self.aperture_s * 1e12:.1f} ps, "
                f"delay step {self.step_s * 1e12:.1f} ps, input noise {self.noise_rms_v * 1e3:.2f} mV rms, "
                f"crosstalk at its worst phase (peak {self.xtalk_peak_v * 1e3:.1f} mV), "
                + ("no strobe crosstalk counted, " if self.strobe is None else
                   f"strobe crosstalk {self.strobe.side_s * 1e12:.1f} ps a side (ck's shifts, "
                   "every strobe neighbour at its worst bits), ")
                + "no supply noise" + ("" if self.map_residual_s is None else
                                     f", decision map within {self.map_residual_s * 1e12:.1f} ps "
                                     "of the end-to-end runs"))

    def figures(self) -> dict:
        """Every term as name -> number, in ps, mV and UI."""
        f = {
            "margin_ui": self.margin_ui,
            "margin_ps": self.margin_s * 1e12,
            "q": self.q,
            "rj_ps": 2 * self.rj_edge_s * 1e12,
            "dcd_ps": self.dcd_s * 1e12,
            "aperture_ps": self.aperture_s * 1e12,
            "step_ps": self.step_s * 1e12,
            "eye_height_mv": self.eye_height_v * 1e3,
            "xtalk_peak_mv": self.xtalk_peak_v * 1e3,
            "noise_mv": self.noise_rms_v * 1e3,
            "ladder_step_mv": self.ladder_step_v * 1e3,
            "voltage_margin_mv": self.voltage_margin_v * 1e3,
        }
        if self.strobe is not None:
            f["strobe_jitter_ps"] = self.strobe.side_s * 1e12
            f["strobe_jitter_pp_ps"] = self.strobe.pp_s * 1e12
            f["strobe_pad_jitter_pp_ps"] = self.strobe.pad_pp_s * 1e12
        for s in self.samplers:
            k = s.name.lower()
            f.update({
                f"{k}_instant_ps": s.instant_s * 1e12,
                f"{k}_threshold_mv": s.threshold_v * 1e3,
                f"{k}_eye_left_ps": s.opening.left_s * 1e12,
                f"{k}_eye_right_ps": s.opening.right_s * 1e12,
                f"{k}_eye_width_ps": s.opening.width_s * 1e12,
                f"{k}_setup_ps": s.setup_s * 1e12,
                f"{k}_hold_ps": s.hold_s * 1e12,
                f"{k}_setup_margin_ps": s.setup_margin_s * 1e12,
                f"{k}_hold_margin_ps": s.hold_margin_s * 1e12,
                f"{k}_above_mv": s.above_v * 1e3,
                f"{k}_below_mv": s.below_v * 1e3,
                f"{k}_voltage_margin_mv": s.voltage_margin_v * 1e3,
            })
        return f


def _place(instant: float, centre: float, ui: float) -> float:
    """An instant on the TX grid, moved by whole UIs into the bit whose eye it samples."""
    return centre + lanedeck.wrap(instant - centre, ui)


def _sampler(name: str, eye: Eye, instant: float, threshold: float, deduction: float,
             ladder_step: float, noise_edge: float) -> SamplerBudget:
    op = eye.opening(threshold)
    if op.is_open:
        tau = _place(instant, op.centre_s, eye.ui_s)
        setup, hold = tau - op.left_s, op.right_s - tau
    else:
        # With the eye closed at this threshold there are no edges: the instant
        # is put where the rails come closest and both sides count as zero.
        tau, setup, hold = op.left_s, 0.0, 0.0
    upper, lower = eye.at(tau)
    vm = min(upper - threshold, threshold - lower) - ladder_step / 2 - noise_edge
    return SamplerBudget(name, tau, threshold, op, setup, hold,
                         setup - deduction, hold - deduction, upper, lower, vm)


def _budget(route: Route, corner: str, eye: Eye, instants, thresholds, aperture_s: float,
            duty_error_s: float | None, step_s: float, ladder_step_v: float,
            rj_rms_s: float, ber: float, noise_v: float,
            map_residual_s: float | None = None, strobe: StrobeJitter | None = None) -> Budget:
    q = q_of_ber(ber)
    dcd = DCD_MIN_S if duty_error_s is None else max(DCD_MIN_S, duty_error_s)
    base = Budget(route.name, corner, route.ui_s, ber, q, rj_rms_s, dcd, duty_error_s,
                  aperture_s, step_s, noise_v, ladder_step_v, eye.height_v, eye.xtalk_peak_v,
                  map_residual_s, (), strobe)
    samplers = tuple(_sampler(name, eye, x, thr, base.deduction_s, ladder_step_v, q * noise_v)
                     for name, x, thr in zip(("S0", "S1"), instants, thresholds))
    return Budget(**{**base.__dict__, "samplers": samplers})


def _thresholds(figures: Figures, vref_code0: int, vref_code1: int, offsets_v):
    for c in (vref_code0, vref_code1):
        if isinstance(c, bool) or not isinstance(c, numbers.Integral) or not 0 <= c < TAPS:
            raise ValueError(f"vref code {c!r} is not a tap 0..31")
    off = (figures.sampler_offset_v,) * 2 if offsets_v is None else tuple(offsets_v)
    if len(off) != 2:
        raise ValueError(f"offsets_v needs one offset for S0 and one for S1, got {off!r}")
    return (float(figures.vref_v[vref_code0] + off[0]), float(figures.vref_v[vref_code1] + off[1]))


def budget(figures: Figures, route_name: str, dl_code: int, vref_code0: int, vref_code1: int,
           offsets_v=None, rj_rms_s: float = RJ_RMS_S, ber: float = BER,
           noise_v: float | None = None, eye: Eye | None = None) -> Budget:
    """Budget of a route at trained codes: each sampler's instant s*_s[dl_code] in
    the eye at its threshold vref_v[code] + offset (offsets_v: S0 and S1, default
    sampler_offset_v for both), with the figures' sampler noise unless noise_v."""
    route = figures.route(route_name)
    if isinstance(dl_code, bool) or not isinstance(dl_code, numbers.Integral) or not 0 <= dl_code < CODES:
        raise ValueError(f"delay code {dl_code!r} is not 0..255")
    if route.s0_s is None:
        raise FiguresError(f"{figures.source}: routes.{route_name}: read without its decision map")
    if route.strobe is None:
        raise FiguresError(f"{figures.source}: routes.{route_name}: read without its strobe figures")
    eye = pda_eye(route) if eye is None else eye
    thr = _thresholds(figures, vref_code0, vref_code1, offsets_v)
    instants = (float(route.s0_s[dl_code]), float(route.s1_s[dl_code]))
    return _budget(route, figures.corner, eye, instants, thr, figures.aperture_s,
                   figures.duty_error_s, figures.step_max_s, figures.ladder_step_v,
                   rj_rms_s, ber, figures.sampler_noise_v if noise_v is None else noise_v,
                   route.e2e_residual_s, strobe_jitter(route.strobe, route.ui_s))


def centred_budget(route: Route, aperture_s: float, step_s: float,
                   duty_error_s: float | None = None, threshold_v: float | None = None,
                   ladder_step_v: float = 0.0, corner: str = "", rj_rms_s: float = RJ_RMS_S,
                   ber: float = BER, *, noise_v: float) -> Budget:
    """Budget with both instants at the eye's centre at threshold_v (mid-level by
    default): margin = (width - 2 Q sigma - DCD - aperture)/2 - step, less the
    strobe's crosstalk on each side where the route holds it.  A closed eye
    gives width 0 and a negative margin, with no decision map needed."""
    eye = pda_eye(route)
    thr = route.mid_v if threshold_v is None else float(threshold_v)
    op = eye.opening(thr)
    centre = op.centre_s
    strobe = None if route.strobe is None else strobe_jitter(route.strobe, route.ui_s)
    return _budget(route, corner, eye, (centre, centre), (thr, thr), aperture_s, duty_error_s,
                   step_s, ladder_step_v, rj_rms_s, ber, noise_v, strobe=strobe)


def margin_scan(figures: Figures, route_name: str, vref_code0: int, vref_code1: int,
                offsets_v=None) -> dict:
    """Setup and hold margin (s) of each sampler at every delay code."""
    route = figures.route(route_name)
    eye = pda_eye(route)
    out = {"code": np.arange(CODES)}
    rows = [budget(figures, route_name, c, vref_code0, vref_code1, offsets_v, eye=eye)
            for c in range(CODES)]
    for i, name in enumerate(("s0", "s1")):
        out[f"{name}_setup_s"] = np.array([b.samplers[i].setup_margin_s for b in rows])
        out[f"{name}_hold_s"] = np.array([b.samplers[i].hold_margin_s for b in rows])
    out["margin_s"] = np.array([b.margin_s for b in rows])
    return out


# --------------------------------------------------------------------------
# Tables of the bit-level lane


def crossing_delay(route: Route) -> float:
    """t_x: mean of the rising and falling edge's first crossing of mid-level."""
    mid = route.mid_v
    xr = measure.crossings(route.edge_rise.t, route.edge_rise.v, mid, "rise")
    xf = measure.crossings(route.edge_fall.t, route.edge_fall.v, mid, "fall")
    if xr.size == 0 or xf.size == 0:
        raise FiguresError(f"routes.{route.name}: an edge never crosses mid-level {mid:.4g} V")
    return 0.5 * float(xr[0] + xf[0])


def context_levels(route: Route, t_x: float | None = None) -> np.ndarray:
    """Level (V) at m UI + p ps on the data grid, p = 0..499, for the 16 contexts
    c = 8 b[m-2] + 4 b[m-1] + 2 b[m] + b[m+1]; bits before b[m-2] equal b[m-2]."""
    ui = route.ui_s
    if abs(ui - TABLE_PS * 1e-12) > 1e-15:
        raise FiguresError(f"the tables hold {TABLE_PS} points of 1 ps a UI; ui_s is {ui!r}")
    t_x = crossing_delay(route) if t_x is None else t_x
    p = np.arange(TABLE_PS) * 1e-12
    levels = np.empty((16, TABLE_PS))
    for c in range(16):
        bits = [(c >> 3) & 1, (c >> 2) & 1, (c >> 1) & 1, c & 1]   # b[m-2] .. b[m+1]
        v = np.full(TABLE_PS, route.v_high if bits[0] else route.v_low)
        for n, (prev, now) in enumerate(zip(bits[:-1], bits[1:]), start=-1):
            if now == prev:
                continue
            # add bit m+n's transition, launched at (m+n) UI on the TX grid
            age = p + t_x - n * ui
            v += (_step(route.edge_rise, age, route.v_low, route.v_high) if now
                  else _step(route.edge_fall, age, route.v_high, route.v_low))
        levels[c] = v
    return levels


def write_tables(figures: Figures, route_name: str, folder, offsets_v=None,
                 noise_v: float | None = None, rj_rms_s: float = RJ_RMS_S, seed: int = 1) -> Path:
    """Write the bit-level lane's tables of a route into folder (doc/model.md),
    with the figures' sampler noise unless noise_v."""
    route = figures.route(route_name)
    if route.s0_s is None:
        raise FiguresError(f"{figures.source}: routes.{route_name}: read without its decision map")
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral):
        raise TypeError(f"seed must be an int, got {seed!r}")
    off = (figures.sampler_offset_v,) * 2 if offsets_v is None else tuple(offsets_v)
    if len(off) != 2:
        raise ValueError(f"offsets_v needs one offset for S0 and one for S1, got {off!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    t_x = crossing_delay(route)
    eye = pda_eye(route)

    def put(name, values, fmt):
        (folder / name).write_text("".join(fmt.format(x) + "\n" for x in values))

    put("s0_ps.txt", (route.s0_s - t_x) * 1e12, "{:.3f}")
    put("s1_ps.txt", (route.s1_s - t_x) * 1e12, "{:.3f}")
    put("lvl_mv.txt", context_levels(route, t_x).ravel() * 1e3, "{:.3f}")
    put("vref_mv.txt", figures.vref_v * 1e3, "{:.3f}")
    noise_v = figures.sampler_noise_v if noise_v is None else noise_v
    params = [f"{off[0] * 1e3:.3f}", f"{off[1] * 1e3:.3f}", f"{noise_v * 1e3:.3f}",
              f"{rj_rms_s * 1e12:.3f}", f"{eye.xtalk_peak_v * 1e3:.3f}", f"{int(seed)}"]
    (folder / "params.txt").write_text("\n".join(params) + "\n")
    return folder


TABLE_FILES = {"s0_ps.txt": CODES, "s1_ps.txt": CODES, "lvl_mv.txt": 16 * TABLE_PS,
               "vref_mv.txt": TAPS, "params.txt": 6}


def read_tables(folder) -> dict:
    """Read a tables folder back: arrays in the files' own units, lvl_mv as (16, 500)."""
    folder = Path(folder)
    out = {}
    for name, lines in TABLE_FILES.items():
        path = folder / name
        if not path.is_file():
            raise FileNotFoundError(f"no {name} in {folder}")
        rows = path.read_text().splitlines()
        if len(rows) != lines:
            raise ValueError(f"{path}: {len(rows)} lines, expected {lines}")
        try:
            values = np.array([float(x) for x in rows])
        except ValueError:
            raise ValueError(f"{path}: a line is not a number") from None
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: a value is not finite")
        out[name.removesuffix(".txt")] = values
    out["lvl_mv"] = out["lvl_mv"].reshape(16, TABLE_PS)
    params = out.pop("params")
    if params[5] != int(params[5]):
        raise ValueError(f"{folder / 'params.txt'}: the seed {params[5]!r} is not an integer")
    out.update(offset0_mv=params[0], offset1_mv=params[1], noise_mv=params[2],
               rj_ps=params[3], xtalk_mv=params[4], seed=int(params[5]))
    return out


# --------------------------------------------------------------------------
# Eye for agreement with the transistor lane


def _peak_time(rec: Record) -> float:
    return float(rec.t[int(np.argmax(np.abs(rec.v)))])


def lane_waveform(route: Route, bits, t_launch0: float, agg_t_phase: float,
                  t_start: float, t_stop: float, dt: float = 1e-12, *,
                  xtalk_lead: float) -> tuple[np.ndarray, np.ndarray]:
    """The sampler input of the lane, by superposition of the measured responses.

    bits[n] is launched at t_launch0 + n UI (lane time), bits before bits[0]
    equal it.  The DQ route's aggressors carry lanedeck.AGG_SEEDS[0] and [1]'s
    PRBS7 with bit i from agg_t_phase + i UI at their sources, as
    lanedeck.aggressor_stim makes them.  The crosstalk records count each
    neighbour edge as launched xtalk_lead before its source edge (the
    victim's TX delay, blocks.analyse_edges).  Each aggressor transition
    takes the crosstalk record of the victim level found at its peak.  No
    jitter and no noise are added.
    """
    ui = route.ui_s
    b = np.asarray(bits)
    if b.ndim != 1 or b.size < 2 or b.dtype.kind not in "iu" or np.any((b != 0) & (b != 1)):
        raise ValueError("bits must be a list of at least two 0/1 integers")
    if t_stop <= t_start:
        raise ValueError(f"t_stop {t_stop!r} must come after t_start {t_start!r}")
    if t_launch0 + b.size * ui < t_stop:
        raise ValueError(f"the {b.size} bits end at {t_launch0 + b.size * ui!r} s, "
                         f"before t_stop {t_stop!r} s")
    t = np.linspace(t_start, t_stop, math.ceil((t_stop - t_start) / dt) + 1)

    # sum the victim's transitions
    v = np.full(t.size, route.v_high if b[0] else route.v_low)
    for n in np.nonzero(np.diff(b))[0] + 1:
        at = t_launch0 + n * ui
        if at + route.edge_rise.t[0] > t_stop and at + route.edge_fall.t[0] > t_stop:
            break
        v += (_step(route.edge_rise, t - at, route.v_low, route.v_high) if b[n]
              else _step(route.edge_fall, t - at, route.v_high, route.v_low))
    victim = v.copy()

    # add the DQ route's two aggressors
    n_agg = int((t_stop - agg_t_phase + xtalk_lead) / ui) + 2
    for agg, seed in zip(AGGRESSORS, lanedeck.AGG_SEEDS[:2]):
        a = prbs.prbs7(n_agg, seed=seed)
        for i in range(1, n_agg):
            if a[i] == a[i - 1]:
                continue
            at = agg_t_phase - xtalk_lead + i * ui
            edge = "rise" if a[i] else "fall"
            peak = at + _peak_time(route.xtalk[(agg, 1, edge)])
            high = np.interp(peak, t, victim) > route.mid_v
            v += _bump(route.xtalk[(agg, int(high), edge)], t - at)
    return t, v


def agreement_eye(route: Route, bits, t_launch0: float, agg_t_phase: float, t0: float,
                  t_stop: float, threshold: float, *, xtalk_lead: float) -> dict:
    """The model's eye of the lane's own run, measured by measure.eye exactly as the
    lane measures its own (t0, t_stop and threshold as analyse_lane passes them).
    agg_t_phase and xtalk_lead are lane_waveform's.  Returns measure.eye's dict
    (width_ui, height_v, ...) and what it assumes."""
    ui = route.ui_s
    t, v = lane_waveform(route, bits, t_launch0, agg_t_phase, t0 - ui, t_stop,
                         xtalk_lead=xtalk_lead)
    e = measure.eye(t, v, ui, t0, threshold, t_stop=t_stop)
    e["assumes"] = "superposition of the block runs' responses, no added jitter or noise"
    return e


def first_launch(route: Route, bits, rise_times, fall_times, threshold: float,
                 t_grid0: float | None = None) -> float:
    """Launch time of bits[0] on the TX grid (t_grid0 + n UI), found from the lane's
    own crossings of threshold at the sampler input: the whole-UI alignment that
    matches the most transitions of bits.  t_grid0 defaults to lanedeck.T_EDGE0."""
    ui = route.ui_s
    t_grid0 = lanedeck.T_EDGE0 if t_grid0 is None else t_grid0
    b = np.asarray(bits)
    dr = measure.crossings(route.edge_rise.t, route.edge_rise.v, threshold, "rise")
    df = measure.crossings(route.edge_fall.t, route.edge_fall.v, threshold, "fall")
    if dr.size == 0 or df.size == 0:
        raise ValueError(f"an edge response never crosses {threshold!r} V")
    nr = np.rint((np.asarray(rise_times, float) - dr[0] - t_grid0) / ui).astype(int)
    nf = np.rint((np.asarray(fall_times, float) - df[0] - t_grid0) / ui).astype(int)
    if nr.size == 0 or nf.size == 0:
        raise ValueError("need at least one rising and one falling crossing")
    rises = np.zeros(b.size, bool)
    falls = np.zeros(b.size, bool)
    rises[1:] = (b[1:] == 1) & (b[:-1] == 0)
    falls[1:] = (b[1:] == 0) & (b[:-1] == 1)
    if not rises.any():
        raise ValueError("the bits hold no rising transition")

    # try every alignment that puts some measured rise on a rise of the bits
    def hits(n0):
        count = 0
        for grid, wanted in ((nr, rises), (nf, falls)):
            j = grid - n0
            ok = (j >= 0) & (j < b.size)
            count += int(np.count_nonzero(wanted[j[ok]]))
        return count

    candidates = sorted({int(n - j) for n in nr for j in np.nonzero(rises)[0]})
    scores = {n0: hits(n0) for n0 in candidates}
    best = max(scores.values())
    winners = [n0 for n0, s in scores.items() if s == best]
    if len(winners) != 1:
        raise ValueError(f"{len(winners)} alignments of the bits match the crossings equally well")
    if best < 0.9 * (nr.size + nf.size):
        raise ValueError(f"the best alignment of the bits matches {best} of the lane's "
                         f"{nr.size + nf.size} crossings, fewer than nine tenths")
    return t_grid0 + winners[0] * ui


def agreement_errors(model: dict, lane_width_ui: float, lane_height_v: float) -> dict:
    """|model - lane| / lane * 100 for the eye's width and height."""
    out = {}
    for name, m, ref in (("width", model["width_ui"], lane_width_ui),
                         ("height", model["height_v"], lane_height_v)):
        if isinstance(ref, bool) or not isinstance(ref, numbers.Real) or not ref > 0:
            raise ValueError(f"the lane's eye {name} must be > 0, got {ref!r}")
        out[f"model_{name}_err_pct"] = abs(m - ref) / ref * 100
    return out


# --------------------------------------------------------------------------
# Margin scan plot


def plot_margin_scan(figures: Figures, route_name: str, out, run_name: str,
                     vref_code0: int, vref_code1: int, trained_code: int | None = None,
                     kind: str = "code", offsets_v=None) -> Path:
    """Draw setup and hold margin against the delay code (kind "code"), or the
    peak-distortion rails against tau (kind "rails"), as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    route = figures.route(route_name)
    ui_ps = route.ui_s * 1e12
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    if kind == "code":
        scan = margin_scan(figures, route_name, vref_code0, vref_code1, offsets_v)
        for name, colour in (("s0", "tab:blue"), ("s1", "tab:orange")):
            for side, ls in (("setup", "-"), ("hold", "--")):
                y = scan[f"{name}_{side}_s"] / route.ui_s
                # break the line where the instant moves into the next bit
                y = np.where(np.abs(np.diff(y, prepend=y[0])) > 0.5, np.nan, y)
                ax.plot(scan["code"], y, color=colour, lw=0.9, ls=ls,
                        label=f"{name.upper()} {side}")
        if trained_code is not None:
            ax.axvline(trained_code, color="grey", lw=0.8, ls=":", label=f"code {trained_code}")
        ax.axhline(0, color="black", lw=0.6)
        ax.set_xlim(0, CODES - 1)
        ax.set_ylim(min(-0.2, float(np.min(scan["margin_s"])) / route.ui_s - 0.05), 0.85)
        ax.set_xlabel("delay code")
        ax.set_ylabel("margin (UI)")
        what = "setup and hold margin against the delay code"
    elif kind == "rails":
        eye = pda_eye(route)
        thr = _thresholds(figures, vref_code0, vref_code1, offsets_v)
        op = eye.opening(route.mid_v)
        centre = op.centre_s if op.is_open else float(eye.tau[np.argmax(eye.upper - eye.lower)])
        sel = np.abs(eye.tau - centre) <= route.ui_s
        ax.plot(eye.tau[sel] * 1e12, eye.upper[sel], color="tab:blue", lw=0.9, label="worst 1")
        ax.plot(eye.tau[sel] * 1e12, eye.lower[sel], color="tab:orange", lw=0.9, label="worst 0")
        for name, x, ls in (("S0", thr[0], "--"), ("S1", thr[1], ":")):
            ax.axhline(x, color="tab:red", lw=0.7, ls=ls, label=f"{name} threshold {x * 1e3:.0f} mV")
        ax.set_ylim(route.v_low - 0.1 * route.swing_v, route.v_high + 0.45 * route.swing_v)
        ax.set_xlabel("sampling instant after the launch (ps)")
        ax.set_ylabel("sampler input (V)")
        what = f"peak-distortion rails, UI {ui_ps:.0f} ps"
    else:
        plt.close(fig)
        raise ValueError(f"kind must be 'code' or 'rails', got {kind!r}")
    ax.set_title(f"{route_name} route, {figures.corner}: {what}\nmodel, {run_name}", fontsize=8)
    ax.legend(fontsize=6, loc="upper center", ncol=3 if kind == "code" else 2)
    fig.tight_layout()
    out = Path(out)
    fig.savefig(out)
    plt.close(fig)
    return out


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="wendqs model: margin scan of a blocks bench run")
    ap.add_argument("run", help="a blocks bench run folder (blocks.json and training.json)")
    ap.add_argument("out", help="the PNG to write")
    ap.add_argument("--route", default="long", choices=ROUTES)
    ap.add_argument("--run-name", required=True, help="the run named in the title")
    args = ap.parse_args(argv)
    run = Path(args.run)
    figs = load_figures(run / "blocks.json")
    trained = json.loads((run / "training.json").read_text())[args.route]
    path = plot_margin_scan(figs, args.route, args.out, args.run_name, trained["vref0"],
                            trained["vref1"], trained["dl_code"])
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
