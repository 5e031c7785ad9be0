"""Blocks bench: short block runs at one corner for the model."""
from __future__ import annotations

import argparse
import concurrent.futures
import json
import math
import multiprocessing
import os
import resource
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import lanedeck, logic, measure, model, prbs, retrain, spice
from . import sampler_noise as sampler_noise_bench

ROOT = spice.ROOT
UI = lanedeck.UI
TCK = lanedeck.TCK
T_EDGE0 = lanedeck.T_EDGE0
ROUTES = lanedeck.ROUTES
NCODES = 256

SOLVER = "klu reltol=2e-3 trtol=10"     # the lane's (doc/notes/blocks_dl_solver.md)
DL_SLICES = 8               # a whole map in eight runs side by side
DL_WARM = 20e-9
DL_SETTLE = 1e-9           # a new code runs this long before its edge is launched
DL_CARRY = 12e-9           # or this long where bit 4 or above changes
DL_CODE_MAX = 10.5e-9      # bound on the simulated time a code takes past its settling
DL_RAMPS = (40e-12, 40e-12)   # 10-90 % input edges where the lane's are not measured
DL_OVERLAP_TOL = 10e-12    # a code measured by two slices (blocks_dl_settling.md)
# The sparse map's runs (first, last, stride): the bottom and top groups whole,
# every 16th code between them, each run sharing its first code with the one before
SPARSE_GROUP = 16
SPARSE_RUNS = ((0, 16, 1), (16, 128, 16), (128, 240, 16), (240, 255, 1))
# Whole-lane runs at the line's two ends: the map carries the codes between
# them, and the residual at both ends checks it against the lane
E2E_CODES = (0, 255)
E2E_HOLD = 2               # lane map slots a code's run lasts
E2E_SETTLE = 9e-9          # edges entering the line this long after a change count
E2E_DMAX = 5.5e-9          # more than the line's longest delay
E2E_MIN_EDGES = 4
E2E_LIMIT = 5e-12
SENS_SOLVER = "klu reltol=1e-4"
SENS_VDD = 1.01
SENS_DTEMP = 10.0

EDGE_FIRST = 12            # stream bit of the first event; the TX has settled on 0 by then
EDGE_SLOT = 12             # UIs from one event to the next
EDGE_PRE = 1               # UIs kept before each launch
EDGE_POST = 10             # and after it
EDGE_STEP = 5e-12
TX_PIPE = 1.0e-9           # stream bit 0 leaves on the grid point this long after the first capture
D_TX_GUESS = 0.45e-9       # neighbour edges are placed this long after their grid point

VREF_TAPS = 32
READ_AFTER = 0.9e-9        # a sampler's decision is read this long after its clock edge


class BlocksError(RuntimeError):
    """A block run or one of its measurements failed."""


# --------------------------------------------------------------------------
# Set-up and runs


def make_setup(corner: str = "tt", rundir: Path | None = None, workers: int = 4) -> lanedeck.Setup:
    """The corner's header and netlists, under signoff or alone (as the lane bench)."""
    args = argparse.Namespace(corner=corner, stand_in="", workers=workers)
    try:
        setup = lanedeck.make_setup(args, "blocks", rundir)
    except lanedeck.LaneError as e:
        raise BlocksError(str(e)) from e
    for r in ROUTES:
        lanedeck.route_file(r)
    return setup


def corner_temp(setup: lanedeck.Setup) -> float:
    t = os.environ.get("SIGNOFF_TEMP")
    if t:
        return float(t)
    return setup.temp if setup.temp is not None else spice.CORNERS[setup.corner].temp


def run(setup: lanedeck.Setup, deck: str, sub: str, stim: str | None = None) -> Path:
    try:
        if stim is None:
            rd = setup.rundir / sub
            rd.mkdir(parents=True, exist_ok=True)
            spice.run_deck(ROOT / "benches" / deck, setup.corner, rd,
                           header_file=setup.header, netlist_file=setup.netlist)
            return rd
        return lanedeck.run(setup, deck, sub, stim)
    except (lanedeck.LaneError, RuntimeError, OSError) as e:
        raise BlocksError(str(e)) from e


def _threads(n: int, fn, items):
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, n)) as ex:
        return list(ex.map(fn, items))


# --------------------------------------------------------------------------
# Waveform helpers


def grid_before(t: float, t0: float = T_EDGE0, ui: float = UI) -> float:
    """The last TX grid point at or before t."""
    return t0 + math.floor((t - t0) / ui + 1e-9) * ui


def window(t, v, t0: float, pre: float = EDGE_PRE * UI, post: float = EDGE_POST * UI,
           step: float = EDGE_STEP) -> tuple[np.ndarray, np.ndarray]:
    """v resampled on t0 + k step, from t0 - pre to t0 + post; returns the
    grid relative to t0 and the values."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise BlocksError("window: t and v must be one-dimensional and of equal length")
    k0, k1 = -int(round(pre / step)), int(round(post / step))
    rel = np.arange(k0, k1 + 1) * step
    if t0 + rel[0] < t[0] or t0 + rel[-1] > t[-1]:
        raise BlocksError(f"window [{t0 + rel[0]:.4e}, {t0 + rel[-1]:.4e}] s reaches outside "
                          f"the run [{t[0]:.4e}, {t[-1]:.4e}] s")
    return rel, np.interp(t0 + rel, t, v)


def level_before(t, v, t0: float, span: float = UI) -> float:
    """Mean of v over [t0 - span, t0] (trapezoid on the run's own points)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t0 - span < t[0] or t0 > t[-1]:
        raise BlocksError(f"level before {t0:.4e} s: the run starts at {t[0]:.4e} s")
    inside = (t > t0 - span) & (t < t0)
    g = np.concatenate(([t0 - span], t[inside], [t0]))
    return float(np.trapezoid(np.interp(g, t, v), g) / span)


def first_crossing(t, v, level: float, edge: str, t_from: float, t_to: float) -> float:
    x = measure.crossings(t, v, level, edge)
    x = x[(x >= t_from) & (x <= t_to)]
    if x.size == 0:
        raise BlocksError(f"no {edge} crossing of {level:.4g} V in [{t_from:.4e}, {t_to:.4e}] s")
    return float(x[0])


# --------------------------------------------------------------------------
# Edge and crosstalk responses of a route (benches/edges.sp)


@dataclass(frozen=True)
class Event:
    bit: int                  # stream bit whose grid point launches it
    kind: str                 # "victim" or "xtalk"
    edge: str                 # "rise" or "fall"
    aggressor: int = 0        # 1 or 2 (xtalk)
    victim: int = 0           # the victim's level during it (xtalk)


def edge_events() -> list[Event]:
    """Each neighbour rises and falls on its own while the victim holds 0,
    then the victim rises, the same four while it holds 1, then it falls."""
    ev = []
    bit = EDGE_FIRST
    for vic in (0, 1):
        for agg in (1, 2):
            for edge in ("rise", "fall"):
                ev.append(Event(bit, "xtalk", edge, agg, vic))
                bit += EDGE_SLOT
        ev.append(Event(bit, "victim", "rise" if vic == 0 else "fall"))
        bit += EDGE_SLOT
    return ev


def launch_time(bit: int) -> float:
    """Grid point that launches stream bit `bit`: capture on c4's first rising
    edge (lanedeck.predicted_capture), then 8:4, 4:2 and 2:1 put stream bit 0 on
    the grid point TX_PIPE later, and one bit a UI after it."""
    return lanedeck.predicted_capture() + TX_PIPE + bit * UI


def victim_bits(events: list[Event]) -> list[int]:
    rise = next(e.bit for e in events if e.kind == "victim" and e.edge == "rise")
    fall = next(e.bit for e in events if e.kind == "victim" and e.edge == "fall")
    n = 8 * (math.ceil((fall + EDGE_POST + 4) / 8) + 2)
    return [1 if rise <= j < fall else 0 for j in range(n)]


def edges_stim(vdd: float, route: str, events: list[Event]) -> tuple[str, float]:
    t_c4 = lanedeck.predicted_capture()
    bits = victim_bits(events)
    byts = [bits[8 * k:8 * k + 8] for k in range(len(bits) // 8)]
    s = f".param tck0={lanedeck.TCK0:.5e}\n" + lanedeck.route_stim(route)
    s += lanedeck.data_stim(vdd, byts, [t_c4 + (k - 0.5) * 4 * TCK for k in range(len(byts))])
    s += lanedeck.rst_stim("rst", "rst", lanedeck.T_RST, vdd)
    s += lanedeck.segment_stim(vdd, route)
    s += "* neighbours: one edge at a time, 35 ohm sources, 50 ps edges, 200 fF pads\n"
    for agg in (1, 2):
        times, levels = [0.0], [0]
        for e in events:
            if e.kind == "xtalk" and e.aggressor == agg:
                times.append(launch_time(e.bit) + D_TX_GUESS)
                levels.append(1 if e.edge == "rise" else 0)
        s += lanedeck._src_pwl(f"ag{agg}", f"ag{agg}_tx", times, levels, vdd, tr=50e-12, rs=35.0)
        s += f"Cag{agg}t ag{agg}_tx 0 200f\nCag{agg}r ag{agg}_rx 0 200f\n"
    t_stop = launch_time(events[-1].bit) + (EDGE_POST + 1) * UI
    s += f".tran 5p {t_stop:.4e} 0 10p\n"
    return s, t_stop


@dataclass
class RouteEdges:
    route: str
    edge_rise: dict
    edge_fall: dict
    v_low: float
    v_high: float
    xtalk: list
    d_tx: float               # launch to the TX pad's crossing (mean of both edges)
    q_latency: float          # launch to the serialiser output's crossing
    d_agg: float              # a neighbour's source edge to its TX pad's crossing

    def to_json(self) -> dict:
        return {"edge_rise": self.edge_rise, "edge_fall": self.edge_fall,
                "v_low": self.v_low, "v_high": self.v_high, "xtalk": self.xtalk}


def _wave(rel, v, key: str = "v", digits: int = 7) -> dict:
    return {"t": [round(float(x), 16) for x in rel], key: [round(float(x), digits) for x in v]}


def analyse_edges(w: dict, vdd: float, route: str, events: list[Event]) -> RouteEdges:
    """Edge and crosstalk responses at dq_in from one edges run."""
    t = w["time"]
    dq, tx = w["v(dq_in)"], w["v(dq_tx)"]

    # find each victim launch on the serialiser output and check it against the schedule
    qx = measure.crossings(t, w["v(xtx.q)"], vdd / 2, "both")
    qx = qx[qx > launch_time(events[0].bit) - EDGE_PRE * UI]
    vic = [e for e in events if e.kind == "victim"]
    if qx.size != len(vic):
        raise BlocksError(f"{route}: the serialiser output crossed {qx.size} times during the "
                          f"events, expected {len(vic)}")
    lat = []
    for e, x in zip(vic, qx):
        g = grid_before(x)
        if abs(g - launch_time(e.bit)) > 1e-13:
            raise BlocksError(f"{route}: victim {e.edge} left q at {x:.4e} s, after the grid point "
                              f"{g:.4e} s, not {launch_time(e.bit):.4e} s as scheduled")
        lat.append(x - g)

    # victim edges
    out = {}
    d_tx = []
    for e in vic:
        t0 = launch_time(e.bit)
        out[e.edge] = window(t, dq, t0)
        start = level_before(t, tx, t0)
        end = level_before(t, tx, t0 + EDGE_POST * UI)
        lo, hi = min(start, end), max(start, end)
        lvl = vdd / 2 if lo < vdd / 2 < hi else 0.5 * (lo + hi)
        d_tx.append(first_crossing(t, tx, lvl, e.edge, t0, t0 + 2 * UI) - t0)
    t_rise = launch_time(vic[0].bit)
    t_fall = launch_time(vic[1].bit)
    v_low = level_before(t, dq, t_rise)
    v_high = level_before(t, dq, t_fall)
    d_tx = float(np.mean(d_tx))

    # crosstalk: each neighbour edge counts as launched d_tx before its source's crossing
    xt = []
    d_agg = []
    for e in events:
        if e.kind != "xtalk":
            continue
        t_src = launch_time(e.bit) + D_TX_GUESS
        d_agg.append(first_crossing(t, w[f"v(ag{e.aggressor}_tx)"], vdd / 2, e.edge,
                                    t_src - UI / 2, t_src + UI) - t_src)
        t0 = t_src - d_tx
        quiet = level_before(t, dq, t0)
        rel, v = window(t, dq, t0)
        entry = {"aggressor": e.aggressor, "victim": e.victim, "edge": e.edge}
        entry.update(_wave(rel, v - quiet, "dv", 8))
        xt.append(entry)

    return RouteEdges(route, _wave(*out["rise"]), _wave(*out["fall"]), v_low, v_high, xt,
                      d_tx, float(np.mean(lat)), float(np.mean(d_agg)))


def route_edges(setup: lanedeck.Setup, route: str) -> RouteEdges:
    """Edge and crosstalk responses of one route at the sampler input (one run)."""
    events = edge_events()
    stim, _ = edges_stim(setup.vdd, route, events)
    rd = run(setup, "edges.sp", f"edges_{route}", stim)
    w = measure.read_wrdata(rd / "edges.dat")
    return analyse_edges(w, setup.vdd, route, events)


def edge_summary(r: RouteEdges) -> dict:
    """Printed figures of a route's responses: crossings of mid-swing after
    the launch, share of the swing reached 1 UI after that crossing, and the
    largest crosstalk."""
    mid = 0.5 * (r.v_low + r.v_high)
    swing = r.v_high - r.v_low
    fig = {"v_low_mv": r.v_low * 1e3, "v_high_mv": r.v_high * 1e3,
           "tx_pad_delay_ps": r.d_tx * 1e12, "q_latency_ps": r.q_latency * 1e12,
           "neighbour_pad_delay_ps": r.d_agg * 1e12}
    for name, wv, sign in (("rise", r.edge_rise, 1), ("fall", r.edge_fall, -1)):
        tt, vv = np.array(wv["t"]), np.array(wv["v"])
        x = measure.crossings(tt, vv, mid, name)
        x = x[x > 0]
        if x.size == 0:
            fig[f"{name}_cross_ps"] = float("nan")
            fig[f"{name}_settled_1ui_pct"] = float("nan")
            continue
        fig[f"{name}_cross_ps"] = float(x[0]) * 1e12
        v1 = float(np.interp(x[0] + UI, tt, vv))
        start = r.v_low if sign > 0 else r.v_high
        fig[f"{name}_settled_1ui_pct"] = 100 * sign * (v1 - start) / swing if swing else float("nan")
    fig["xtalk_peak_mv"] = max(float(np.max(np.abs(x["dv"]))) for x in r.xtalk) * 1e3
    return fig


# --------------------------------------------------------------------------
# Crosstalk on the strobe pair (benches/strobe_edges.sp)

STROBE_AGGRESSORS = model.STROBE_AGGRESSORS
STROBE_BITS = model.STROBE_BITS
STROBE_SLOT = 12            # UIs from one neighbour edge to the next
STROBE_FIRST = 16           # UIs after the first capture to the first neighbour edge
D_AGG_GUESS = 19e-12        # a neighbour's source edge to its pad, to place the edges


@dataclass(frozen=True)
class StrobeEvent:
    aggressor: int
    edge: str                 # "rise" or "fall"
    parity: int               # 0: lined up with a rising edge of DQS_t, 1: with a falling one


def strobe_events() -> list[StrobeEvent]:
    """Each neighbour rises and falls alone, first lined up with DQS_t's
    rising edges, then with its falling ones."""
    return [StrobeEvent(a, e, p) for p in (0, 1) for a in STROBE_AGGRESSORS
            for e in ("rise", "fall")]


def strobe_phase(t, v, level: float) -> float:
    """Phase (mod TCK, after T_EDGE0) of the rising crossings of a strobe pad."""
    x = measure.crossings(t, v, level, "rise")
    x = x[x > lanedeck.predicted_capture()]
    if x.size < 4:
        raise BlocksError(f"the strobe's TX pad rose {x.size} times after the first capture")
    return lanedeck.circular_mean(np.mod(x - T_EDGE0, TCK), TCK)


def strobe_event_times(events: list[StrobeEvent], tx_phase: float) -> list[float]:
    """TX pad crossing of each neighbour edge: on the strobe's own pad
    crossings, STROBE_SLOT UIs apart, rising edges of DQS_t for parity 0."""
    t_first = lanedeck.predicted_capture() + STROBE_FIRST * UI
    k0 = math.ceil((t_first - T_EDGE0 - tx_phase) / TCK)
    base = T_EDGE0 + tx_phase + k0 * TCK
    if STROBE_SLOT % 2:
        raise BlocksError("STROBE_SLOT must be even to keep each event's parity")
    return [base + (i * STROBE_SLOT + e.parity) * UI for i, e in enumerate(events)]


def strobe_stim(vdd: float, route: str, pad_times: dict[int, list[tuple[float, str]]],
                t_stop: float) -> str:
    """The strobe run's sources: the TX's bits at 0, the receiver on, and each
    neighbour's edges (pad_times: aggressor -> [(pad crossing, edge)])."""
    t_c4 = lanedeck.predicted_capture()
    n_bytes = int((t_stop - t_c4) / (4 * TCK)) + 2
    s = f".param tck0={lanedeck.TCK0:.5e}\n" + lanedeck.route_stim(route)
    s += lanedeck.data_stim(vdd, [[0] * 8] * n_bytes, [t_c4 + (k - 0.5) * 4 * TCK for k in range(n_bytes)])
    s += lanedeck.rst_stim("rst", "rst", lanedeck.T_RST, vdd)
    s += lanedeck.segment_stim(vdd, route) + lanedeck._src_dc("enrx", "en_rx", vdd)
    s += "* neighbours: 35 ohm sources, 50 ps edges, 200 fF pads\n"
    for agg in STROBE_AGGRESSORS:
        times, levels = [0.0], [0]
        for t_pad, edge in pad_times.get(agg, []):
            times.append(t_pad - D_AGG_GUESS)
            levels.append(1 if edge == "rise" else 0)
        s += lanedeck._src_pwl(f"ag{agg}", f"ag{agg}_tx", times, levels, vdd, tr=50e-12, rs=35.0)
        s += f"Cag{agg}t ag{agg}_tx 0 200f\nCag{agg}r ag{agg}_rx 0 200f\n"
    s += f".tran 5p {t_stop:.4e} 0 10p\n"
    return s


def strobe_stop(n_events: int) -> float:
    return lanedeck.predicted_capture() + (STROBE_FIRST + (n_events + 1) * STROBE_SLOT + 2) * UI + TCK


def ck_shifts(t_ck_event, t_ck_quiet, tx_rises, t_pad: float, ck_delay: float,
              bits=STROBE_BITS) -> list[float]:
    """Shift of ck's rising edge (s) against the quiet run, for the strobe
    rising edge at the TX pad that follows a neighbour's pad crossing t_pad
    by each number of UIs in bits."""
    t_ck_event = np.asarray(t_ck_event, float)
    t_ck_quiet = np.asarray(t_ck_quiet, float)
    rise = np.asarray(tx_rises, float)
    out = []
    for j in bits:
        t_s = t_pad + j * UI
        k = int(np.argmin(np.abs(rise - t_s)))
        if abs(rise[k] - t_s) > 0.25 * UI:
            raise BlocksError(f"no strobe rising edge at the TX pad within {0.25 * UI * 1e12:.0f} ps "
                              f"of {t_s:.4e} s (neighbour edge {j} UI before it)")
        want = rise[k] + ck_delay
        shifts = []
        for x in (t_ck_event, t_ck_quiet):
            i = int(np.argmin(np.abs(x - want)))
            if abs(x[i] - want) > 0.25 * UI:
                raise BlocksError(f"ck has no rising edge within {0.25 * UI * 1e12:.0f} ps of "
                                  f"{want:.4e} s")
            shifts.append(x[i])
        out.append(shifts[0] - shifts[1])
    return out


@dataclass
class StrobeEdges:
    route: str
    tx_rise: float            # one rising crossing of DQS_t's TX pad (bench time)
    ck_delay: float           # DQS_t's TX pad crossing to ck's rising crossing
    d_agg: float              # a neighbour's source edge to its TX pad's crossing
    offset: float             # mean neighbour pad crossing less the strobe's it was placed on
    edge: dict                # st, sc and ck around a rising edge, t from DQS_t's TX pad crossing
    xtalk: list               # per neighbour edge: dv on both legs, t from its TX pad crossing
    timing: list              # per neighbour edge: ck's shift at each strobe rising edge

    def to_json(self) -> dict:
        return {"tx_rise_s": self.tx_rise, "ck_delay_s": self.ck_delay, "d_agg_s": self.d_agg,
                "offset_s": self.offset, "edge": self.edge, "xtalk": self.xtalk,
                "timing": self.timing}


def analyse_strobe(w: dict, quiet: dict, vdd: float, route: str, events: list[StrobeEvent],
                   pad_times: list[float]) -> StrobeEdges:
    """Crosstalk and timing responses of the strobe pair from an events run
    and a quiet run (no neighbour edge) of the same length."""
    t, tq = w["time"], quiet["time"]
    if tq[-1] < t[-1] - 1e-12:
        raise BlocksError(f"{route}: the quiet strobe run ends at {tq[-1]:.4e} s, before the "
                          f"events run ({t[-1]:.4e} s)")
    mid = vdd / 2
    rises = measure.crossings(tq, quiet["v(dqs_t_tx)"], mid, "rise")
    ck_q = measure.crossings(tq, quiet["v(ck)"], mid, "rise")
    ck_e = measure.crossings(t, w["v(ck)"], mid, "rise")

    # ck's delay behind the strobe's TX pad, over the quiet run's last edges
    late = rises[(rises > pad_times[0]) & (rises < tq[-1] - 2 * TCK)]
    if late.size < 4:
        raise BlocksError(f"{route}: {late.size} strobe rising edges in the quiet run's span")
    lag = []
    for r in late:
        after = ck_q[ck_q > r]
        if after.size == 0:
            raise BlocksError(f"{route}: ck never rises after the strobe edge at {r:.4e} s")
        lag.append(after[0] - r)
    ck_delay = float(np.mean(lag))
    if not 0 < ck_delay < TCK or np.ptp(lag) > 5e-12:
        raise BlocksError(f"{route}: ck follows the strobe's TX pad by {np.min(lag) * 1e12:.1f} to "
                          f"{np.max(lag) * 1e12:.1f} ps in the quiet run")

    # one strobe edge of the quiet run
    t_s = float(late[-1])
    edge = {}
    for key, node in (("st", "v(st_in)"), ("sc", "v(sc_in)"), ("ck", "v(ck)")):
        rel, v = window(tq, quiet[node], t_s, UI, 4 * UI)
        edge["t"] = [round(float(x), 16) for x in rel]
        edge[key] = [round(float(x), 6) for x in v]

    # measure each neighbour edge against the quiet run
    xt, tm, d_agg, offs = [], [], [], []
    for e, t_pad in zip(events, pad_times):
        node = f"v(ag{e.aggressor}_tx)"
        x = first_crossing(t, w[node], mid, e.edge, t_pad - UI / 2, t_pad + UI / 2)
        d_agg.append(x - (t_pad - D_AGG_GUESS))
        k = int(np.argmin(np.abs(rises - (x - e.parity * UI))))
        offs.append(x - e.parity * UI - rises[k])
        if e.parity == 0:
            entry = {"aggressor": e.aggressor, "edge": e.edge}
            rel, st_e = window(t, w["v(st_in)"], x)
            _, sc_e = window(t, w["v(sc_in)"], x)
            _, st_q = window(tq, quiet["v(st_in)"], x)
            _, sc_q = window(tq, quiet["v(sc_in)"], x)
            entry["t"] = [round(float(y), 16) for y in rel]
            entry["dv_t"] = [round(float(y), 7) for y in st_e - st_q]
            entry["dv_c"] = [round(float(y), 7) for y in sc_e - sc_q]
            xt.append(entry)
        bits = [j for j in STROBE_BITS if (j - e.parity) % 2 == 0]
        shifts = ck_shifts(ck_e, ck_q, rises, x, ck_delay, bits)
        match = next((m for m in tm if m["aggressor"] == e.aggressor and m["edge"] == e.edge), None)
        if match is None:
            match = {"aggressor": e.aggressor, "edge": e.edge, "bits": [], "dt": []}
            tm.append(match)
        match["bits"] += bits
        match["dt"] += [round(float(s), 16) for s in shifts]

    # put both parities' bits of each neighbour edge in order
    for m in tm:
        order = np.argsort(m["bits"])
        m["bits"] = [int(m["bits"][i]) for i in order]
        m["dt"] = [m["dt"][i] for i in order]
    return StrobeEdges(route, t_s, ck_delay, float(np.mean(d_agg)), float(np.mean(offs)),
                       edge, xt, tm)


def strobe_edges(setup: lanedeck.Setup, route: str) -> StrobeEdges:
    """Crosstalk and timing responses of the strobe pair on one route: a
    quiet run for the strobe's own phase and the reference, then one run
    with each neighbour edge alone, lined up on the strobe's TX pad."""
    events = strobe_events()
    t_stop = strobe_stop(len(events))
    rd = run(setup, "strobe_edges.sp", f"strobe_{route}_quiet", strobe_stim(setup.vdd, route, {}, t_stop))
    quiet = measure.read_wrdata(rd / "strobe_edges.dat")
    tx_phase = strobe_phase(quiet["time"], quiet["v(dqs_t_tx)"], setup.vdd / 2)

    pads = strobe_event_times(events, tx_phase)
    by_agg: dict[int, list] = {}
    for e, t_pad in zip(events, pads):
        by_agg.setdefault(e.aggressor, []).append((t_pad, e.edge))
    rd = run(setup, "strobe_edges.sp", f"strobe_{route}", strobe_stim(setup.vdd, route, by_agg, t_stop))
    w = measure.read_wrdata(rd / "strobe_edges.dat")
    return analyse_strobe(w, quiet, setup.vdd, route, events, pads)


def strobe_summary(s: StrobeEdges, route: str) -> dict:
    """Printed figures of a route's strobe runs: ck's delay, the neighbours'
    alignment and the largest shift of ck by one neighbour edge."""
    return {f"{route}_strobe_ck_delay_ps": s.ck_delay * 1e12,
            f"{route}_strobe_neighbour_offset_ps": s.offset * 1e12,
            f"{route}_strobe_ck_shift_max_ps": max(max(abs(x) for x in m["dt"]) for m in s.timing) * 1e12}


# --------------------------------------------------------------------------
# Delay map (benches/dl_map.sp)


def slice_codes(first: int, last: int, stride: int = 1) -> list[int]:
    """Every stride-th code from first to last, both ends included."""
    if not (0 <= first <= last < NCODES):
        raise BlocksError(f"codes {first}..{last} outside 0..{NCODES - 1}")
    if stride < 1 or (last - first) % stride:
        raise BlocksError(f"a stride of {stride} does not lead from code {first} to {last}")
    return list(range(first, last + 1, stride))


def dl_stim(first: int, last: int, solver: str = SOLVER, vscale: float = 1.0,
            temp: float | None = None, warm: float = DL_WARM, settle: float = DL_SETTLE,
            carry: float = DL_CARRY, duty: float = 0.0,
            ramps: tuple[float, float] = DL_RAMPS, stride: int = 1) -> str:
    codes = slice_codes(first, last, stride)
    # the deck finds each code's output edge near the delay of the code before
    if stride > SPARSE_GROUP:
        raise BlocksError(f"a stride of {stride} codes moves the delay too far for the map's edge search")
    if not abs(duty) < 50e-12:
        raise BlocksError(f"input duty error {duty!r} s is no strobe's")
    if not all(5e-12 <= r <= 300e-12 for r in ramps):
        raise BlocksError(f"input ramps {ramps!r} s are no strobe's")
    carries = sum(1 for a, b in zip(codes, codes[1:]) if a // 16 != b // 16)
    t_stop = warm + (len(codes) + 2) * (DL_CODE_MAX + settle) + carries * carry
    # a linear ramp's 10-90 % time is 0.8 of the whole ramp
    s = (f".options {solver}\n.param vscale={vscale:.6g}\n.param duty={duty:.4e}\n"
         f".param trise={ramps[0] / 0.8:.4e}\n.param tfall={ramps[1] / 0.8:.4e}\n"
         f".csparam cfirst={first}\n.csparam clast={last}\n.csparam cstride={stride}\n"
         f".csparam twarm={warm:.4e}\n.csparam tsettle={settle:.4e}\n.csparam tcarry={carry:.4e}\n"
         f".csparam tstop={t_stop:.4e}\n")
    if temp is not None:
        s += f".temp {temp:.6g}\n"
    return s


def read_table(path: Path, columns: list[str]) -> dict[str, np.ndarray]:
    """A wrdata table written with its first vector as the scale: the header
    repeats that name once, then one row a line."""
    path = Path(path)
    if not path.is_file():
        raise BlocksError(f"no table at {path}")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    want = [columns[0]] + columns
    if not lines or lines[0].split() != want:
        raise BlocksError(f"{path}: header {lines[0].split() if lines else None}, expected {want}")
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        f = ln.split()
        if len(f) != len(want):
            raise BlocksError(f"{path}:{n}: {len(f)} fields, expected {len(want)}")
        try:
            r = [float(x) for x in f]
        except ValueError:
            raise BlocksError(f"{path}:{n}: not a number in {ln.strip()!r}") from None
        if not all(math.isfinite(x) for x in r):
            raise BlocksError(f"{path}:{n}: not finite: {ln.strip()!r}")
        rows.append(r[1:])
    if not rows:
        raise BlocksError(f"{path}: no rows")
    a = np.array(rows)
    return {c: a[:, k] for k, c in enumerate(columns)}


def parse_dl_map(path: Path, first: int, last: int,
                 columns: tuple[str, ...] = ("rise", "fall"),
                 stride: int = 1) -> dict[int, tuple[float, ...]]:
    """{code: (rise delay, fall delay)} of one slice (or the columns named);
    every code of the slice once, in order, each delay between 0.2 and 10 ns."""
    tab = read_table(path, ["code", *columns])
    codes = tab["code"]
    want = np.array(slice_codes(first, last, stride))
    if codes.size != want.size or np.any(codes != want):
        raise BlocksError(f"{path}: codes {codes[:3]}.. do not run {first}..{last} in steps of {stride}")
    for name in columns:
        bad = (tab[name] < 0.2e-9) | (tab[name] > 10e-9)
        if np.any(bad):
            c = int(codes[np.argmax(bad)])
            raise BlocksError(f"{path}: code {c}: delay {tab[name][np.argmax(bad)]:.4e} s is no delay "
                              "of this line (an edge missed)")
    return {int(c): tuple(float(tab[n][k]) for n in columns) for k, c in enumerate(codes)}


def slice_bounds(n_slices: int, ncodes: int = NCODES) -> list[tuple[int, int]]:
    """Code ranges of n slices that share their end codes: 0..64, 64..128, ..."""
    if not 1 <= n_slices <= ncodes // 2:
        raise BlocksError(f"{n_slices} slices of {ncodes} codes")
    cuts = [round(k * (ncodes - 1) / n_slices) for k in range(n_slices + 1)]
    return [(cuts[k], cuts[k + 1]) for k in range(n_slices)]


def merge_readings(slices: list[dict], width: int, codes,
                   tol: float = DL_OVERLAP_TOL) -> tuple[dict[int, np.ndarray], float]:
    """Each of `codes`' delays (width of them) from slices {code: (d, ...)}.
    Where two slices share a code the later one's reading is kept: that
    slice has run 20 ns at it, the earlier one stepped into it.  The two must
    agree within tol (a slipped edge is hundreds of ps); every code must be
    measured and no other.  Returns ({code: delays}, largest disagreement)."""
    codes = sorted(int(c) for c in codes)
    got: dict[int, list] = {}
    for sl in slices:
        for c, d in sl.items():
            if len(d) != width:
                raise BlocksError(f"delay map: code {c} has {len(d)} delays, expected {width}")
            got.setdefault(int(c), []).append(d)
    missing = [c for c in codes if c not in got]
    if missing:
        raise BlocksError(f"delay map: codes {missing[:5]}{'...' if len(missing) > 5 else ''} missing")
    extra = sorted(set(got) - set(codes))
    if extra:
        raise BlocksError(f"delay map: codes {extra[:5]} were not asked for")
    out = {}
    worst = 0.0
    for c in codes:
        d = np.array(got[c], float)
        spread = float(np.max(np.ptp(d, axis=0)))
        if spread > tol:
            raise BlocksError(f"delay map: code {c} measured by two slices {spread * 1e12:.2f} ps apart")
        worst = max(worst, spread)
        out[c] = d[-1]
    return out, worst


def sparse_codes() -> list[int]:
    """The codes of the sparse map: every 16th, and the bottom and top groups whole."""
    g = SPARSE_GROUP
    return sorted(set(range(0, NCODES, g)) | set(range(1, g)) | set(range(NCODES - g + 1, NCODES)))


def sparse_fill(readings: dict, width: int) -> np.ndarray:
    """Every code's delays from the sparse codes' readings {code: (d, ...)}: a
    code c = 16 m + j not measured is its coarse code plus the bottom group's
    pattern scaled by the local coarse step,
    d(c) = d(16 m) + [d(j) - d(0)] [d(16 m + 16) - d(16 m)] / [d(16) - d(0)],
    in each column.  Readings of other codes are not used."""
    g = SPARSE_GROUP
    need = sparse_codes()
    missing = [c for c in need if c not in readings]
    if missing:
        raise BlocksError(f"sparse map: codes {missing[:5]}{'...' if len(missing) > 5 else ''} missing")
    d = {}
    for c in need:
        x = np.asarray(readings[c], float)
        if x.shape != (width,) or not np.all(np.isfinite(x)):
            raise BlocksError(f"sparse map: code {c} needs {width} finite delays")
        d[c] = x
    base = d[g] - d[0]
    if np.any(base <= 0):
        raise BlocksError("sparse map: the first coarse step is not positive, so it scales nothing")
    out = np.zeros((NCODES, width))
    for c in range(NCODES):
        if c in d:
            out[c] = d[c]
            continue
        m, j = divmod(c, g)
        lo, hi = d[g * m], d[g * m + g]
        out[c] = lo + (d[j] - d[0]) * (hi - lo) / base
    return out


def step_stats(rise) -> tuple[float, float]:
    """Largest and smallest step of the rise delay from one code to the next."""
    r = np.asarray(rise, float)
    if r.ndim != 1 or r.size < 2 or not np.all(np.isfinite(r)):
        raise BlocksError("step statistics need at least two finite delays")
    st = np.diff(r)
    return float(st.max()), float(st.min())


def dl_slice(setup: lanedeck.Setup, first: int, last: int, tag: str, solver: str = SOLVER,
             vscale: float = 1.0, dtemp: float = 0.0, settle: float = DL_SETTLE,
             duty: float = 0.0, ramps: tuple[float, float] = DL_RAMPS,
             out_fall: bool = False, stride: int = 1) -> dict[int, tuple[float, ...]]:
    """Rise and fall delays of every stride-th code from first to last in one
    run of the delay line alone, its input high for 500 ps + duty, with the
    given 10-90 % edges; with out_fall, each code's in-fall to out-fall delay
    as a third."""
    temp = corner_temp(setup) + dtemp if dtemp else None
    rd = run(setup, "dl_map.sp", tag, dl_stim(first, last, solver, vscale, temp, settle=settle,
                                               duty=duty, ramps=ramps, stride=stride))
    got = parse_dl_map(rd / "dlmap.txt", first, last, stride=stride)
    if not out_fall:
        return got
    of = parse_dl_map(rd / "dlout.txt", first, last, ("out_fall",), stride=stride)
    return {c: got[c] + of[c] for c in got}


@dataclass
class DelayMap:
    rise: np.ndarray
    fall: np.ndarray
    overlap: float            # largest disagreement of two slices at a shared code
    out_fall: np.ndarray | None = None   # in fall to out fall, where measured
    measured: tuple = tuple(range(NCODES))   # the codes simulated; the rest are the sparse model's

    @property
    def steps(self) -> tuple[float, float]:
        return step_stats(self.rise)

    @property
    def sparse(self) -> bool:
        return len(self.measured) < NCODES


def map_runs(sparse: bool) -> list[tuple[int, int, int]]:
    """(first, last, stride) of each run of a map: the sparse map's four, or
    DL_SLICES slices of every code."""
    if sparse:
        return list(SPARSE_RUNS)
    return [(a, b, 1) for a, b in slice_bounds(DL_SLICES)]


def join_map(parts: list[dict], sparse: bool, width: int = 2) -> DelayMap:
    """The map from its runs' readings {code: (rise, fall[, out_fall])}."""
    codes = sparse_codes() if sparse else range(NCODES)
    got, worst = merge_readings(parts, width, codes)
    cols = sparse_fill(got, width) if sparse else np.array([got[c] for c in range(NCODES)])
    return DelayMap(cols[:, 0], cols[:, 1], worst, cols[:, 2] if width > 2 else None,
                    tuple(sorted(got)))


def delay_map(setup: lanedeck.Setup, duty: float = 0.0, ramps: tuple[float, float] = DL_RAMPS,
              out_fall: bool = False, sparse: bool = False) -> DelayMap:
    """dl_rise_s and dl_fall_s at every code, the runs side by side: every
    code simulated, or the sparse map's codes and the rest from its model.
    duty is the strobe's duty error at the line's input in the lane
    (EndToEnd.ck_duty): at ss the line turns 4 ps of it into 45 ps of output
    duty error at code 255 (blocks_dl_duty.md)."""
    runs = map_runs(sparse)
    parts = _threads(setup.workers, lambda k: dl_slice(setup, runs[k][0], runs[k][1], f"dl_map_{k}",
                                                       duty=duty, ramps=ramps, out_fall=out_fall,
                                                       stride=runs[k][2]), range(len(runs)))
    return join_map(parts, sparse, 3 if out_fall else 2)


# --------------------------------------------------------------------------
# Delay line sensitivity at one code (W3)


@dataclass
class Sensitivity:
    code: int
    nominal: float
    vdd_up: float
    hot: float
    ps_per_pct_vdd: float
    ps_per_10c: float


def sensitivity(nominal: float, vdd_up: float, hot: float, pct: float = 100 * (SENS_VDD - 1),
                dtemp: float = SENS_DTEMP) -> tuple[float, float]:
    """ps per 1 % of supply and ps per 10 C from delays (s) at nominal, at
    supply + pct % and at temperature + dtemp C; signed."""
    for x in (nominal, vdd_up, hot):
        if not (isinstance(x, (int, float)) and math.isfinite(x) and x > 0):
            raise BlocksError(f"sensitivity: delay {x!r} is not a positive number")
    if pct <= 0 or dtemp <= 0:
        raise BlocksError("sensitivity: the supply and temperature steps must be positive")
    return (vdd_up - nominal) * 1e12 / pct, (hot - nominal) * 1e12 * 10.0 / dtemp


SENS_POINTS = {"nominal": (1.0, 0.0), "vdd_up": (SENS_VDD, 0.0), "hot": (1.0, SENS_DTEMP)}


def dl_point(setup: lanedeck.Setup, code: int, which: str) -> float:
    vscale, dtemp = SENS_POINTS[which]
    d = dl_slice(setup, code, code, f"dl_sens_{which}", SENS_SOLVER, vscale, dtemp)
    return d[code][0]


def dl_sensitivity(setup: lanedeck.Setup, code: int) -> Sensitivity:
    """The delay line's delay at `code` at nominal, at vdd x 1.01 and at
    temp + 10 C (three short runs of the line alone, side by side)."""
    if not 0 <= code < NCODES:
        raise BlocksError(f"code {code} outside 0..{NCODES - 1}")
    d = _threads(setup.workers, lambda k: dl_point(setup, code, k), list(SENS_POINTS))
    return Sensitivity(code, *d, *sensitivity(*d))


# --------------------------------------------------------------------------
# Decision instants and the sampler at the corner


@dataclass
class Tdec:
    s0: float
    s1: float
    uncertainty: float


def decision_instants(setup: lanedeck.Setup) -> Tdec:
    """Each sampler's decision instant after its clock's crossing: the lane's
    sweep on the RX alone (benches/lane_tdec.sp), a probe and one sweep in turn."""
    try:
        return Tdec(*lanedeck.decision_offsets(replace(setup, workers=1)))
    except (lanedeck.LaneError, ValueError) as e:
        raise BlocksError(f"decision instants: {e}") from e


def trip_offset(t, q, vin, ck_edges, vref_dc: float, vdd: float) -> float:
    """Input offset from a slow ramp: at each clock edge, the decision (q just
    before the next edge) against dq_in - vref_dc at the edge.  The decisions
    must turn from 0 to 1 exactly once; the offset is the middle of that turn."""
    x = np.interp(ck_edges, t, vin) - vref_dc
    qv = np.interp(np.asarray(ck_edges) + READ_AFTER, t, q)
    if np.any((qv > 0.2 * vdd) & (qv < 0.8 * vdd)):
        raise BlocksError("trip: a decision still unresolved when it is read")
    if np.any(np.diff(x) <= 0):
        raise BlocksError("trip: the input does not rise from one clock edge to the next")
    d = (qv > vdd / 2).astype(int)
    turns = np.nonzero(np.diff(d))[0]
    if turns.size != 1 or d[0] != 0:
        raise BlocksError(f"trip: the decisions turn {turns.size} times (starting at {d[0]}); "
                          "expected once, from 0 to 1")
    k = turns[0]
    return float(0.5 * (x[k] + x[k + 1]))


def aperture(ts, vs) -> tuple[float, float]:
    """Aperture from a step sweep: ts the step's time after the clock crossing
    in each cycle (rising), vs the sampler's split at a fixed time after its
    edge.  F = (vs[0] - vs) / (vs[0] - vs[-1]) is the share of the sensitivity
    before ts; the aperture is the 10-90 % width of F and its 50 % point the
    small-signal sampling instant.  Returns (aperture, f50)."""
    ts, vs = np.asarray(ts, float), np.asarray(vs, float)
    if ts.ndim != 1 or ts.shape != vs.shape or ts.size < 4 or np.any(np.diff(ts) <= 0):
        raise BlocksError("aperture: the step times must rise, one split value each")
    span = vs[0] - vs[-1]
    if abs(span) < 1e-6:
        raise BlocksError("aperture: the split does not change over the sweep")
    f = (vs[0] - vs) / span
    out = []
    for lvl in (0.1, 0.5, 0.9):
        k = np.nonzero((f[:-1] < lvl) & (f[1:] >= lvl))[0]
        if k.size == 0:
            raise BlocksError(f"aperture: F never reaches {lvl}")
        k = k[0]
        out.append(ts[k] + (lvl - f[k]) / (f[k + 1] - f[k]) * (ts[k + 1] - ts[k]))
    return out[2] - out[0], out[1]


def parse_prints(text: str, names: list[str]) -> dict[str, float]:
    """Values of ngspice `print` lines "name = number"; each name exactly once."""
    got: dict[str, list] = {n: [] for n in names}
    for ln in text.splitlines():
        parts = ln.split("=")
        if len(parts) == 2 and parts[0].strip() in got:
            try:
                got[parts[0].strip()].append(float(parts[1]))
            except ValueError:
                raise BlocksError(f"not a number in {ln.strip()!r}") from None
    for n, v in got.items():
        if len(v) != 1:
            raise BlocksError(f"{n} printed {len(v)} times, expected once")
    return {n: v[0] for n, v in got.items()}


@dataclass
class SamplerFigures:
    aperture: float
    f50: float
    offset_s0: float
    offset_s1: float
    noise: float          # input-referred, V rms, the larger of S0 and S1

    @property
    def offset(self) -> float:
        return 0.5 * (self.offset_s0 + self.offset_s1)


RAMP_FROM, RAMP_TO = 21e-9, 99e-9      # the offset ramp, less a cycle at each end


def analyse_offsets(w: dict, vt0: float, vt1: float, vdd: float) -> tuple[float, float]:
    """S0's and S1's offsets from a sampler_offset run against their taps' DC levels."""
    t = w["time"]
    res = []
    for ck, q, ref in (("v(cks)", "v(q_s0)", vt0), ("v(cksb)", "v(q_s1)", vt1)):
        e = measure.crossings(t, w[ck], vdd / 2, "rise")
        e = e[(e > RAMP_FROM) & (e < RAMP_TO)]
        res.append(trip_offset(t, w[q], w["v(dq_in)"], e, ref, vdd))
    return res[0], res[1]


def sampler_offsets(setup: lanedeck.Setup) -> tuple[float, float]:
    rd = run(setup, "sampler_offset.sp", "sampler_offset")
    vt = parse_prints((rd / "run.log").read_text(), ["vt0", "vt1"])
    w = measure.read_wrdata(rd / "sampler_offset.dat")
    return analyse_offsets(w, vt["vt0"], vt["vt1"], setup.vdd)


APERTURE_CYCLES = 61


def analyse_aperture(w: dict, vdd: float) -> tuple[float, float]:
    """Aperture and its 50 % point from a sampler_aperture run.  The split is
    read where it first reaches 30 mV after the early and the late clock edges
    (regenerating but still linear), the sooner of the two; cycle 3 is the
    early reference, as in benches/blocks/sampler_tb.sp."""
    t = w["time"]
    ck = measure.crossings(t, w["v(cka)"], vdd / 2, "rise")
    step = measure.crossings(t, w["v(ina_s)"] - w["v(ina0)"], 0.0, "rise")
    n = APERTURE_CYCLES
    if ck.size < n or step.size < n:
        raise BlocksError(f"aperture: {ck.size} clock edges and {step.size} steps, need {n}")
    ck, step = ck[:n], step[:n]
    vdx = w["v(xsa.xb)"] - w["v(xsa.xa)"]
    tobs = []
    for k in (2, n - 1):
        x = measure.crossings(t, np.abs(vdx), 30e-3, "rise")
        x = x[x > ck[k]]
        if x.size == 0:
            raise BlocksError(f"aperture: the split never reaches 30 mV after edge {k + 1}")
        tobs.append(x[0] - ck[k])
    vs = np.interp(ck[2:] + min(tobs), t, vdx)
    return aperture(step[2:] - ck[2:], vs)


def sampler_aperture(setup: lanedeck.Setup) -> tuple[float, float]:
    rd = run(setup, "sampler_aperture.sp", "sampler_aperture")
    return analyse_aperture(measure.read_wrdata(rd / "sampler_aperture.dat"), setup.vdd)


def sampler_noise(setup: lanedeck.Setup) -> float:
    """The samplers' input-referred noise at the corner, V rms."""
    try:
        v, _ = sampler_noise_bench.input_noise(setup.corner, setup.rundir / "sampler_noise",
                                               header=setup.header, netlist=setup.netlist,
                                               vdd=setup.vdd, say=lambda *a: None)
    except sampler_noise_bench.NoiseError as e:
        raise BlocksError(f"sampler noise: {e}") from e
    return v


def sampler_figures(setup: lanedeck.Setup) -> SamplerFigures:
    """Aperture, systematic offset and input noise of the samplers at the corner."""
    (ap, f50), (o0, o1), noise = _threads(setup.workers, lambda f: f(setup),
                                          [sampler_aperture, sampler_offsets, sampler_noise])
    return SamplerFigures(ap, f50, o0, o1, noise)


# --------------------------------------------------------------------------
# Reference taps and the corner fingerprint


def vref_taps(setup: lanedeck.Setup) -> np.ndarray:
    """Each tap's voltage at DC through the ladder and both tap trees."""
    rd = run(setup, "vref_taps.sp", "vref_taps")
    tab = read_table(rd / "vref_taps.txt", ["code", "v0", "v1"])
    if tab["code"].size != VREF_TAPS or np.any(tab["code"] != np.arange(VREF_TAPS)):
        raise BlocksError("vref taps: the table does not hold codes 0..31")
    if np.max(np.abs(tab["v0"] - tab["v1"])) > 1e-4:
        raise BlocksError("vref taps: the two tap trees differ by more than 0.1 mV at DC")
    v = 0.5 * (tab["v0"] + tab["v1"])
    if np.any(np.diff(v) <= 0):
        raise BlocksError("vref taps: not monotonic")
    return v


def fingerprint(setup: lanedeck.Setup) -> float:
    """Saturation current of an nfet_01v8 1 um / 0.15 um at VGS = VDS = vdd."""
    rd = run(setup, "fingerprint.sp", "fingerprint")
    i = parse_prints((rd / "run.log").read_text(), ["idsat"])["idsat"]
    if not 1e-5 < i < 1e-2:
        raise BlocksError(f"fingerprint: {i:.4e} A is no saturation current of this device")
    return i


# --------------------------------------------------------------------------
# End to end: strobe to decision on the whole lane at a few codes (R3)


def e2e_stim(vdd: float, route: str, schedule: list[int]) -> tuple[str, float]:
    """The lane's sources for an end-to-end run: the delay code stepped one
    MAP_SLOT a schedule entry from T_MAP0 on, as lane.stepped_stim does, the
    DQ sending the lane's preamble and PRBS7, and the six neighbours held
    at 0 behind their 35 ohm and pads.  Quiet neighbours keep their crosstalk
    off the strobe routes: with PRBS7 on them the strobe's edges move by about
    +-7 ps and the delay line's memory adds as much again at code 255, more
    than a few edges average out."""
    slots = [(0.0 if j == 0 else lanedeck.T_MAP0 + j * lanedeck.MAP_SLOT, c)
             for j, c in enumerate(schedule)]
    t_stop = lanedeck.T_MAP0 + len(schedule) * lanedeck.MAP_SLOT
    t_c4 = lanedeck.predicted_capture()
    n_bytes = int((t_stop - t_c4) / (4 * TCK)) + 2
    bits = lanedeck.sent_stream(n_bytes)
    s = f".param tck0={lanedeck.TCK0:.5e}\n" + lanedeck.route_stim(route)
    s += lanedeck.data_stim(vdd, prbs.bytes_from_bits(bits),
                            [t_c4 + (k - 0.5) * 4 * TCK for k in range(n_bytes)])
    s += lanedeck.rst_stim("rst", "rst", lanedeck.T_RST, vdd)
    s += lanedeck.rst_stim("rstrx", "rst_rx", lanedeck.T_RST + 1.25e-9, vdd)
    s += lanedeck.segment_stim(vdd, route) + lanedeck._src_dc("enrx", "en_rx", vdd)
    s += lanedeck.code_stim(vdd, slots)
    s += "* neighbours held at 0: 35 ohm sources, 200 fF pads\n"
    for k in range(1, 7):
        s += f"Vag{k} ag{k}_tx_s 0 0\nRag{k} ag{k}_tx_s ag{k}_tx 35\n"
        s += f"Cag{k}t ag{k}_tx 0 200f\nCag{k}r ag{k}_rx 0 200f\n"
    s += f".tran 5p {t_stop:.4e} 0 10p\n"
    return s, t_stop


def e2e_point(setup: lanedeck.Setup, route: str, code: int
              ) -> tuple[lanedeck.MapPoint, float, tuple[float, float]]:
    """Clock phases of cks and cksb (mod 1 ns after the bench clock's first
    rising crossing) at one code, and the duty error and 10-90 % edges of the
    delay line's input, from a run of the whole lane deck with the code held from the
    start.  A code change moves the delay line's bias and leaves its delay
    drifting for many ns (blocks_dl_settling.md), while the line settles
    within 15 ns of the strobe's start, so each code gets a run of its own."""
    if not 0 <= code < NCODES:
        raise BlocksError(f"code {code} outside 0..{NCODES - 1}")
    sched = [int(code)] * E2E_HOLD
    stim, t_stop = e2e_stim(setup.vdd, route, sched)
    rd = run(setup, "lane.sp", f"e2e_{route}_{code}", stim)
    w = measure.read_wrdata(rd / "lane.dat")
    t_from = t_stop - E2E_MIN_EDGES * TCK
    return (e2e_phases(w, setup.vdd, sched)[0],
            strobe_duty(w["time"], w["v(xrx.ck)"], setup.vdd, t_from),
            strobe_ramps(w["time"], w["v(xrx.ck)"], setup.vdd, t_from))


def strobe_duty(t, v, vdd: float, t_from: float) -> float:
    """Mean high time of v after t_from, less half a strobe period."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    sel = t >= t_from
    hi, _ = measure.pulse_widths(t[sel], v[sel], vdd / 2)
    if hi.size < 2:
        raise BlocksError(f"strobe duty: {hi.size} high pulses after {t_from:.3e} s, need 2")
    if np.any(np.abs(hi - TCK / 2) > 100e-12):
        raise BlocksError("strobe duty: a high pulse 100 ps off half a period")
    return float(np.mean(hi) - TCK / 2)


def strobe_ramps(t, v, vdd: float, t_from: float) -> tuple[float, float]:
    """Mean 10-90 % rise and 90-10 % fall times of v after t_from."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    sel = t >= t_from
    t, v = t[sel], v[sel]
    out = []
    for lo, hi, kind in ((0.1, 0.9, "rise"), (0.9, 0.1, "fall")):
        a = measure.crossings(t, v, lo * vdd, kind)
        b = measure.crossings(t, v, hi * vdd, kind)
        ramps = [x - y for y in a for x in b[(b > y) & (b < y + TCK / 2)][:1]]
        if len(ramps) < 2:
            raise BlocksError(f"strobe ramps: {len(ramps)} {kind} edges after {t_from:.3e} s, need 2")
        out.append(float(np.mean(ramps)))
    return out[0], out[1]


def e2e_points(setup: lanedeck.Setup, route: str, codes=E2E_CODES) -> tuple[list[lanedeck.MapPoint], float]:
    """e2e_point at each code, the runs side by side; the duty error is their mean."""
    codes = [int(c) for c in codes]
    if len(codes) < 2 or len(set(codes)) != len(codes):
        raise BlocksError(f"end to end: codes {codes} must be at least two different codes")
    got = _threads(setup.workers, lambda c: e2e_point(setup, route, c), codes)
    return [g[0] for g in got], float(np.mean([g[1] for g in got]))


def e2e_phases(w: dict, vdd: float, schedule: list[int]) -> list[lanedeck.MapPoint]:
    """Each code's cks and cksb phases (mod 1 ns after T_EDGE0) from a lane
    run stepped through `schedule` (lane.stepped_stim's slots), each the circular
    mean over the rising edges that entered the delay line at least
    E2E_SETTLE after the code changed (an edge counts as entered E2E_DMAX
    before it leaves, more than the line's longest delay)."""
    t = w["time"]
    runs = []
    for j, c in enumerate(schedule):
        t0 = 0.0 if j == 0 else lanedeck.T_MAP0 + j * lanedeck.MAP_SLOT
        t1 = lanedeck.T_MAP0 + (j + 1) * lanedeck.MAP_SLOT
        if runs and runs[-1][0] == c:
            runs[-1][2] = t1
        else:
            runs.append([c, t0, t1])
    if len({r[0] for r in runs}) != len(runs):
        raise BlocksError(f"end to end: a code comes back in {schedule}")
    edges = {k: measure.crossings(t, w[f"v(xrx.{k})"], vdd / 2, "rise") for k in ("cks", "cksb")}
    pts = []
    for c, t0, t1 in runs:
        lo = t0 + E2E_SETTLE + E2E_DMAX if t0 > 0 else t1 - TCK * E2E_MIN_EDGES
        ph = {}
        for k, e in edges.items():
            sel = e[(e >= lo) & (e <= t1)]
            if sel.size < E2E_MIN_EDGES:
                raise BlocksError(f"end to end: code {c}: {sel.size} settled {k} edges, need {E2E_MIN_EDGES}")
            ph[k] = lanedeck.circular_mean(np.mod(sel - T_EDGE0, TCK), TCK)
        pts.append(lanedeck.MapPoint(c, ph["cks"], ph["cksb"]))
    return pts


def fit_offset(codes, phases, dl, period: float = TCK) -> tuple[float, np.ndarray]:
    """One constant for a sampler: phases are its decision instants (mod period)
    at codes, dl its delay-line map.  Returns (offset in [0, period), residual
    at each code) with phases = dl[code] + offset mod period."""
    codes = np.asarray(codes, int)
    ph = np.asarray(phases, float)
    dl = np.asarray(dl, float)
    if codes.size < 2 or codes.shape != ph.shape:
        raise BlocksError("fit: need a phase at each of at least two codes")
    if len(set(codes.tolist())) != codes.size:
        raise BlocksError("fit: a code appears twice")
    if np.any(codes < 0) or np.any(codes >= dl.size):
        raise BlocksError("fit: a code outside the map")
    r = np.mod(ph - dl[codes], period)
    off = lanedeck.circular_mean(r, period)
    res = np.array([lanedeck.wrap(x - off, period) for x in r])
    return off, res


@dataclass
class EndToEnd:
    route: str
    codes: list
    s0: np.ndarray
    s1: np.ndarray
    offset0: float
    offset1: float
    residual: float
    ck_duty: float = 0.0      # duty error of the delay line's input in the lane
    points: list = field(default_factory=list)   # the end-to-end runs' MapPoints

    @property
    def duty_error(self) -> float:
        return duty_error(self.s0, self.s1)

    def to_json(self) -> dict:
        return {"s0_s": [float(x) for x in self.s0], "s1_s": [float(x) for x in self.s1],
                "e2e_codes": [int(c) for c in self.codes], "e2e_residual_s": self.residual}


def unwrap_pair(dl_rise, dl_fall, off0: float, off1: float,
                period: float = TCK) -> tuple[np.ndarray, np.ndarray]:
    """s0 = dl_rise + off0 and s1 = dl_fall + off1, less whole periods so that
    s0 at code 0 lies in [0, period) and S1's instant follows S0's within a period."""
    s0 = np.asarray(dl_rise, float) + off0
    s0 = s0 - period * math.floor(s0[0] / period)
    s1 = np.asarray(dl_fall, float) + off1
    s1 = s1 - period * math.floor((s1[0] - s0[0]) / period)
    return s0, s1


def e2e_fit(route: str, points: list[lanedeck.MapPoint], tdec: Tdec, dmap: DelayMap,
            ck_duty: float = 0.0) -> EndToEnd:
    codes = [p.code for p in points]
    ph0 = np.mod([p.s0 + tdec.s0 for p in points], TCK)
    ph1 = np.mod([p.s1 + tdec.s1 for p in points], TCK)
    off0, r0 = fit_offset(codes, ph0, dmap.rise)
    off1, r1 = fit_offset(codes, ph1, dmap.fall)
    s0, s1 = unwrap_pair(dmap.rise, dmap.fall, off0, off1)
    res = float(max(np.max(np.abs(r0)), np.max(np.abs(r1))))
    return EndToEnd(route, codes, s0, s1, off0, off1, res, ck_duty, list(points))


def duty_error(s0, s1, period: float = TCK) -> float:
    """Largest |s1 - s0 - period / 2| over the codes."""
    s0, s1 = np.asarray(s0, float), np.asarray(s1, float)
    if s0.shape != s1.shape or s0.size == 0 or not (np.all(np.isfinite(s0)) and np.all(np.isfinite(s1))):
        raise BlocksError("duty error: s0 and s1 must be finite and of equal length")
    return float(np.max(np.abs(s1 - s0 - period / 2)))


def e2e_offsets(setup: lanedeck.Setup, route: str, dmap: DelayMap, tdec: Tdec,
                codes=E2E_CODES) -> EndToEnd:
    """Each sampler's decision instant against the code on one route: the
    whole lane at a few codes, fitted to the delay map with one constant per
    sampler.  The map should have been run with this route's ck_duty."""
    pts, duty = e2e_points(setup, route, codes)
    return e2e_fit(route, pts, tdec, dmap, duty)


# --------------------------------------------------------------------------
# Everything at the corner


def _task(name: str, fn: str, args: tuple):
    """One part in a worker process, so that its ngspice children's CPU is its own."""
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.time()
    out = globals()[fn](*args)
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime + r1.ru_stime) - (r0.ru_utime + r0.ru_stime)
    return name, out, cpu, time.time() - t0


PART_OF = {"edges": "edges", "strobe": "strobe crosstalk", "dl_map": "delay map",
           "tdec": "decision instants", "sampler_noise": "sampler noise", "sampler": "sampler",
           "e2e": "end to end", "dl_sens": "sensitivity",
           "vref": "vref and fingerprint", "fingerprint": "vref and fingerprint"}


@dataclass
class BlockRuns:
    """Every part of a bench run: the figures object and what it was made from."""
    figures: dict
    dmap: DelayMap
    tdec: Tdec
    sampler: SamplerFigures
    sens: Sensitivity
    edges: dict
    e2e: dict
    cost: dict = field(default_factory=dict)    # part: (CPU s, wall s)
    wall: float = 0.0
    sparse_dmap: DelayMap | None = None         # the sparse map beside a full one (--compare-maps)
    strobe: dict = field(default_factory=dict)  # route: StrobeEdges

    def with_map(self, setup: lanedeck.Setup, dmap: DelayMap) -> "BlockRuns":
        """The same runs with another delay map: the end-to-end fits and the
        figures made again on it."""
        e2e = {r: e2e_fit(r, e.points, self.tdec, dmap, e.ck_duty) for r, e in self.e2e.items()}
        figs = figures(setup, dmap, self.tdec, self.sampler, self.sens, self.figures["vref_v"],
                       self.figures["fingerprint_idsat_a"], self.edges, e2e)
        attach_strobe(figs, self.strobe)
        return replace(self, figures=figs, dmap=dmap, e2e=e2e, sparse_dmap=None)


def figures(setup: lanedeck.Setup, dmap: DelayMap, tdec: Tdec, smp: SamplerFigures,
            sens: Sensitivity | None, vref, idsat: float, edges: dict, e2e: dict) -> dict:
    """The blocks.json object (doc/model.md) from the parts' results."""
    step_max, step_min = dmap.steps
    figs = {
        "corner": setup.corner, "vdd": setup.vdd, "temp": corner_temp(setup), "ui_s": UI,
        "routes": {r: {**edges[r].to_json(), **e2e[r].to_json()} for r in edges},
        "dl_rise_s": [float(x) for x in dmap.rise], "dl_fall_s": [float(x) for x in dmap.fall],
        "dl_map_codes": [int(c) for c in dmap.measured],
        "tdec_s0_s": tdec.s0, "tdec_s1_s": tdec.s1, "aperture_s": smp.aperture,
        "duty_error_s": max(e.duty_error for e in e2e.values()),
        "step_max_s": step_max, "step_min_s": step_min,
        "vref_v": [float(x) for x in vref],
        "sampler_offset_v": smp.offset,
        "sampler_noise_v": smp.noise,
        "fingerprint_idsat_a": idsat,
    }
    if sens is not None:
        figs.update(sensitivity_figures(sens))
    return figs


def attach_strobe(figs: dict, strobe: dict) -> dict:
    """Put each route's strobe figures (route: StrobeEdges) into the figures object."""
    for r, s in strobe.items():
        figs["routes"][r]["strobe"] = s.to_json()
    return figs


def sensitivity_figures(sens: Sensitivity) -> dict:
    return {"dl_sens_code": sens.code, "dl_ps_per_pct_vdd": sens.ps_per_pct_vdd,
            "dl_ps_per_10c": sens.ps_per_10c}


def run_parts(setup: lanedeck.Setup, routes=ROUTES, sens_code: int | None = 128, say=print,
              edges: dict | None = None, full_map: bool = False, compare: bool = False) -> BlockRuns:
    """Every block run at the corner, at most setup.workers ngspice runs at
    once, each part in a worker process of its own so that its CPU time is
    known.  Edges already measured (route: RouteEdges) are not run again, and
    sens_code None leaves out the delay line's sensitivity.  The delay map is
    the sparse one unless full_map; compare runs the sparse map's runs beside
    the full map's."""
    routes = list(routes)
    for r in routes:
        lanedeck.route_file(r)
    if sens_code is not None and not 0 <= sens_code < NCODES:
        raise BlocksError(f"code {sens_code} outside 0..{NCODES - 1}")
    edges = dict(edges or {})
    map_parts = map_runs(not full_map)
    compare = compare and full_map
    sparse_parts = map_runs(True) if compare else []
    # code 0 of the long route first: its run gives the strobe duty and edges
    # that the delay map's input copies (the same in the blocks and lane benches)
    map_route = "long" if "long" in routes else routes[0]
    first = [(f"e2e_{map_route}_{E2E_CODES[0]}", "e2e_point", (setup, map_route, E2E_CODES[0]))]
    tasks = [("tdec", "decision_instants", (setup,))]
    tasks += [(f"e2e_{r}_{c}", "e2e_point", (setup, r, c)) for r in routes for c in E2E_CODES
              if (r, c) != (map_route, E2E_CODES[0])]
    tasks += [(f"edges_{r}", "route_edges", (setup, r)) for r in routes if r not in edges]
    tasks += [(f"strobe_{r}", "strobe_edges", (setup, r)) for r in routes]
    tasks += [("sampler_offset", "sampler_offsets", (setup,))]
    tasks += [("sampler_noise", "sampler_noise", (setup,))]
    if sens_code is not None:
        tasks += [(f"dl_sens_{k}", "dl_point", (setup, sens_code, k)) for k in SENS_POINTS]
    tasks += [("sampler_aperture", "sampler_aperture", (setup,)),
              ("vref", "vref_taps", (setup,)), ("fingerprint", "fingerprint", (setup,))]

    got, cpu, wall = {}, {}, {}
    t_start = time.time()
    ctx = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=setup.workers, mp_context=ctx) as ex:
        pending = {ex.submit(_task, *t) for t in first + tasks}
        duty = None
        while pending:
            done, pending = concurrent.futures.wait(pending, return_when=concurrent.futures.FIRST_COMPLETED)
            for f in done:
                name, out, c, w = f.result()
                got[name], cpu[name], wall[name] = out, c, w
                say(f"  {name}: {c:.0f} CPU s, {w:.0f} s")
            if duty is None and all(t[0] in got for t in first):
                duty = float(np.mean([got[t[0]][1] for t in first]))
                ramps = tuple(float(np.mean([got[t[0]][2][i] for t in first])) for i in (0, 1))
                say(f"  strobe duty error at the delay line's input: {duty * 1e12:.2f} ps, "
                    f"10-90 % edges {ramps[0] * 1e12:.0f} / {ramps[1] * 1e12:.0f} ps")
                pending |= {ex.submit(_task, f"dl_map_{k}", "dl_slice",
                                      (setup, a_, b_, f"dl_map_{k}", SOLVER, 1.0, 0.0, DL_SETTLE, duty,
                                       ramps, False, s_))
                            for k, (a_, b_, s_) in enumerate(map_parts)}
                pending |= {ex.submit(_task, f"dl_map_sparse_{k}", "dl_slice",
                                      (setup, a_, b_, f"dl_map_sparse_{k}", SOLVER, 1.0, 0.0, DL_SETTLE,
                                       duty, ramps, False, s_))
                            for k, (a_, b_, s_) in enumerate(sparse_parts)}
    wall_all = time.time() - t_start

    # join the parts
    dmap = join_map([got[f"dl_map_{k}"] for k in range(len(map_parts))], not full_map)
    tdec = got["tdec"]
    sens = None
    if sens_code is not None:
        d = [got[f"dl_sens_{k}"] for k in SENS_POINTS]
        sens = Sensitivity(sens_code, *d, *sensitivity(*d))
    smp = SamplerFigures(*got["sampler_aperture"], *got["sampler_offset"], got["sampler_noise"])
    edges = {r: edges[r] if r in edges else got[f"edges_{r}"] for r in routes}
    e2e = {}
    for r in routes:
        pts = [got[f"e2e_{r}_{c}"] for c in E2E_CODES]
        e2e[r] = e2e_fit(r, [p[0] for p in pts], tdec, dmap, float(np.mean([p[1] for p in pts])))
    figs = figures(setup, dmap, tdec, smp, sens, got["vref"], got["fingerprint"], edges, e2e)
    strobe = {r: got[f"strobe_{r}"] for r in routes}
    attach_strobe(figs, strobe)

    cost: dict[str, list] = {}
    for name in cpu:
        key = next(v for k, v in PART_OF.items() if name.startswith(k))
        c = cost.setdefault(key, [0.0, 0.0])
        c[0] += cpu[name]
        c[1] = max(c[1], wall[name])
    say("cost by part (CPU s of its runs, wall s of its longest):")
    for k, (c, w) in cost.items():
        say(f"  {k:22s} {c:7.0f} CPU s {w:6.0f} s")
    say(f"  {'all':22s} {sum(c for c, _ in cost.values()):7.0f} CPU s {wall_all:6.0f} s "
        f"({setup.workers} runs at once)")
    sparse = join_map([got[f"dl_map_sparse_{k}"] for k in range(len(sparse_parts))], True) if compare else None
    return BlockRuns(figs, dmap, tdec, smp, sens, edges, e2e,
                     {k: tuple(v) for k, v in cost.items()}, wall_all, sparse, strobe)


def run_all(setup: lanedeck.Setup, routes=ROUTES, sens_code: int = 128, say=print) -> dict:
    """Every block run at the corner; returns the blocks.json object."""
    return run_parts(setup, routes, sens_code, say).figures


# --------------------------------------------------------------------------
# The figures object


ROUTE_KEYS = ("edge_rise", "edge_fall", "v_low", "v_high", "xtalk", "s0_s", "s1_s",
              "e2e_codes", "e2e_residual_s", "strobe")
TOP_KEYS = ("corner", "vdd", "temp", "ui_s", "routes", "dl_rise_s", "dl_fall_s", "tdec_s0_s",
            "tdec_s1_s", "aperture_s", "duty_error_s", "step_max_s", "step_min_s", "vref_v",
            "sampler_offset_v", "sampler_noise_v", "fingerprint_idsat_a")
XTALK_CASES = {(a, v, e) for a in (1, 2) for v in (0, 1) for e in ("rise", "fall")}


def _finite(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _check_wave(w, key: str, where: str, problems: list):
    if not isinstance(w, dict) or set(w) != {"t", key}:
        problems.append(f"{where}: expected keys t and {key}")
        return
    t, v = w["t"], w[key]
    if not (isinstance(t, list) and isinstance(v, list)) or len(t) != len(v) or len(t) < 2:
        problems.append(f"{where}: t and {key} must be lists of equal length")
        return
    if not all(_finite(x) for x in t + v):
        problems.append(f"{where}: a value is not a finite number")
        return
    if any(b <= a for a, b in zip(t[:-1], t[1:])):
        problems.append(f"{where}: t does not increase")
    elif t[0] > -UI * 0.999 or t[-1] < 8 * UI * 0.999:
        problems.append(f"{where}: t spans {t[0]:.3e}..{t[-1]:.3e} s, less than -1..8 UI")


def check_figures(figs: dict, routes=ROUTES) -> list[str]:
    """What is missing or malformed in a blocks.json object (empty when it is
    complete), and the end-to-end residual against its limit."""
    problems = []
    if not isinstance(figs, dict):
        return ["the figures are not an object"]
    for k in TOP_KEYS:
        if k not in figs:
            problems.append(f"missing {k}")
    for k in ("vdd", "temp", "ui_s", "tdec_s0_s", "tdec_s1_s", "aperture_s", "duty_error_s",
              "step_max_s", "step_min_s", "sampler_offset_v", "sampler_noise_v", "fingerprint_idsat_a"):
        if k in figs and not _finite(figs[k]):
            problems.append(f"{k} is not a finite number")
    for k, n in (("dl_rise_s", NCODES), ("dl_fall_s", NCODES), ("vref_v", VREF_TAPS)):
        a = figs.get(k)
        if k in figs and (not isinstance(a, list) or len(a) != n or not all(_finite(x) for x in a)):
            problems.append(f"{k} must hold {n} finite numbers")
    rt = figs.get("routes")
    if not isinstance(rt, dict):
        return problems + (["routes is not an object"] if "routes" in figs else [])
    for r in routes:
        o = rt.get(r)
        if not isinstance(o, dict):
            problems.append(f"routes.{r} missing")
            continue
        for k in ROUTE_KEYS:
            if k not in o:
                problems.append(f"routes.{r}.{k} missing")
        for k in ("edge_rise", "edge_fall"):
            if k in o:
                _check_wave(o[k], "v", f"routes.{r}.{k}", problems)
        for k in ("v_low", "v_high", "e2e_residual_s"):
            if k in o and not _finite(o[k]):
                problems.append(f"routes.{r}.{k} is not a finite number")
        for k in ("s0_s", "s1_s"):
            a = o.get(k)
            if k in o and (not isinstance(a, list) or len(a) != NCODES or not all(_finite(x) for x in a)):
                problems.append(f"routes.{r}.{k} must hold {NCODES} finite numbers")
            elif k in o and any(b < a_ - 20e-12 for a_, b in zip(a[:-1], a[1:])):
                problems.append(f"routes.{r}.{k} falls with the code")
        xt = o.get("xtalk")
        if "xtalk" in o:
            if not isinstance(xt, list):
                problems.append(f"routes.{r}.xtalk is not a list")
            else:
                seen = set()
                for i, x in enumerate(xt):
                    if not isinstance(x, dict):
                        problems.append(f"routes.{r}.xtalk[{i}] is not an object")
                        continue
                    case = (x.get("aggressor"), x.get("victim"), x.get("edge"))
                    if case not in XTALK_CASES:
                        problems.append(f"routes.{r}.xtalk[{i}]: no such case {case}")
                    seen.add(case)
                    _check_wave({k: x[k] for k in ("t", "dv") if k in x}, "dv",
                                f"routes.{r}.xtalk[{i}]", problems)
                if seen != XTALK_CASES:
                    problems.append(f"routes.{r}.xtalk lacks {sorted(XTALK_CASES - seen, key=str)}")
        res = o.get("e2e_residual_s")
        if _finite(res) and res > E2E_LIMIT:
            problems.append(f"routes.{r}: end-to-end residual {res * 1e12:.1f} ps exceeds "
                            f"{E2E_LIMIT * 1e12:.0f} ps")
    return problems


def printed_figures(runs: BlockRuns) -> dict:
    """The scalar figures printed as name = number (ps, mV, uA)."""
    figs = runs.figures
    p = {"vdd": figs["vdd"], "temp": figs["temp"],
         "fingerprint_idsat_ua": figs["fingerprint_idsat_a"] * 1e6}
    rise, fall = runs.dmap.rise, runs.dmap.fall
    for c in (0, 64, 128, 192, 255):
        p[f"dl_rise_code{c}_ps"] = rise[c] * 1e12
        p[f"dl_fall_code{c}_ps"] = fall[c] * 1e12
    p["dl_range_ps"] = (rise[-1] - rise[0]) * 1e12
    p["step_max_ps"] = figs["step_max_s"] * 1e12
    p["step_min_ps"] = figs["step_min_s"] * 1e12
    p["negative_steps"] = int(np.count_nonzero(np.diff(rise) < 0))
    p["dl_slice_overlap_ps"] = runs.dmap.overlap * 1e12
    p["dl_map_codes"] = len(runs.dmap.measured)
    p["tdec_s0_ps"] = runs.tdec.s0 * 1e12
    p["tdec_s1_ps"] = runs.tdec.s1 * 1e12
    p["tdec_uncertainty_ps"] = runs.tdec.uncertainty * 1e12
    p["aperture_ps"] = runs.sampler.aperture * 1e12
    p["aperture_f50_ps"] = runs.sampler.f50 * 1e12
    p["sampler_offset_mv"] = runs.sampler.offset * 1e3
    p["sampler_offset_s0_mv"] = runs.sampler.offset_s0 * 1e3
    p["sampler_offset_s1_mv"] = runs.sampler.offset_s1 * 1e3
    p["noise_mv_rms"] = runs.sampler.noise * 1e3
    p["duty_error_ps"] = figs["duty_error_s"] * 1e12
    for r, e in runs.e2e.items():
        for k, v in edge_summary(runs.edges[r]).items():
            p[f"{r}_{k}"] = v
        p[f"{r}_offset_s0_ps"] = e.offset0 * 1e12
        p[f"{r}_offset_s1_ps"] = e.offset1 * 1e12
        p[f"{r}_s0_code0_ps"] = e.s0[0] * 1e12
        p[f"{r}_s1_code0_ps"] = e.s1[0] * 1e12
        p[f"{r}_duty_error_ps"] = e.duty_error * 1e12
        p[f"{r}_ck_duty_ps"] = e.ck_duty * 1e12
        p[f"{r}_e2e_residual_ps"] = e.residual * 1e12
        if r in runs.strobe:
            p.update(strobe_summary(runs.strobe[r], r))
    v = np.array(figs["vref_v"])
    for k, x in enumerate(v):
        p[f"vref_tap{k:02d}_mv"] = x * 1e3
    p["vref_step_min_mv"] = float(np.min(np.diff(v))) * 1e3
    p["vref_step_max_mv"] = float(np.max(np.diff(v))) * 1e3
    if runs.sens is not None:
        p["dl_sens_code"] = runs.sens.code
        p["dl_ps_per_pct_vdd"] = runs.sens.ps_per_pct_vdd
        p["dl_ps_per_10c"] = runs.sens.ps_per_10c
    p["bench_cpu_s"] = sum(c for c, _ in runs.cost.values())
    p["bench_wall_s"] = runs.wall
    return p


def write_json(figs: dict, path: Path) -> Path:
    Path(path).write_text(json.dumps(figs, separators=(",", ":")) + "\n")
    return Path(path)


# --------------------------------------------------------------------------
# The model and the training on it


def edges_first(setup: lanedeck.Setup, routes, say=print) -> dict:
    """The edge and crosstalk runs of every route, side by side."""
    t0 = time.time()
    ctx = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(setup.workers, len(routes)),
                                                mp_context=ctx) as ex:
        done = list(ex.map(_task, [f"edges_{r}" for r in routes], ["route_edges"] * len(routes),
                           [(setup, r) for r in routes]))
    out = {}
    for (name, e, cpu, wall), r in zip(done, routes):
        say(f"  {name}: {cpu:.0f} CPU s, {wall:.0f} s")
        out[r] = e
    out["_cost"] = (sum(d[2] for d in done), time.time() - t0)
    return out


SWING_MIN = 0.05          # of vdd: below it a route has no eye to model


@dataclass
class ClosedEye:
    margin_ui: float
    assumes: str


def closed_eyes(edges: dict, vdd: float, noise) -> dict:
    """Routes whose peak-distortion eye is closed at mid-level, each with the
    margin of an instant at its centre, no aperture or delay step counted;
    noise() gives the samplers' input noise, called once and only for such a route.
    A route whose settled levels lie within SWING_MIN of the supply of each
    other has no swing to build pulses from: its eye is closed, with the
    margin of a zero-width eye."""
    out = {}
    noise_v = None
    for r, e in edges.items():
        if r.startswith("_"):
            continue
        if e.v_high - e.v_low < SWING_MIN * vdd:
            q = model.q_of_ber(model.BER)
            m = -(2 * q * model.RJ_RMS_S + model.DCD_MIN_S) / 2
            out[r] = ClosedEye(m / UI, f"no swing at the sampler input (levels {e.v_low:.3f} and "
                                       f"{e.v_high:.3f} V): a zero-width eye less random jitter "
                                       f"at Q {q:.2f} and 15 ps of duty error")
            continue
        route = model.parse_route(e.to_json(), UI, r, timing=False)
        if model.eye_closed(route):
            if noise_v is None:
                noise_v = noise()
            b = model.centred_budget(route, 0.0, 0.0, noise_v=noise_v)
            out[r] = ClosedEye(b.margin_ui, b.assumes)
    return out


def train_routes(setup: lanedeck.Setup, figs: model.Figures, routes, say=print) -> dict:
    """Write each route's tables and train the RTL on them in Icarus, side by side."""
    def one(r):
        work = setup.rundir / f"train_{r}"
        tables = model.write_tables(figs, r, work / "model_tables")
        return logic.train(tables, work, r)
    t0 = time.time()
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = dict(zip(routes, _threads(len(routes), one, list(routes))))
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime + r1.ru_stime) - (r0.ru_utime + r0.ru_stime)
    say(f"  training on the model: {cpu:.0f} CPU s, {time.time() - t0:.0f} s")
    for r, t in results.items():
        say(f"  {r} route: {t['status']}, delay code {t['dl_code']}, vref codes "
            f"{t['vref0']}/{t['vref1']}, {t['train_time_us']:.1f} us; crossings S0 "
            f"{t['crossings_s0']}, S1 {t['crossings_s1']}, eye {t['eye']}, trace {t['trace']}")
    return results


def trained_figures(figs: model.Figures, trained: dict) -> dict:
    """Margins at the trained codes and the codes themselves, as printed."""
    p = {}
    for r, t in trained.items():
        b = model.budget(figs, r, t["dl_code"], t["vref0"], t["vref1"])
        p[f"margin_{r}_ui"] = b.margin_ui
        p[f"{r}_dl_code"] = t["dl_code"]
        p[f"{r}_vref_code0"] = t["vref0"]
        p[f"{r}_vref_code1"] = t["vref1"]
        p[f"{r}_train_time_us"] = t["train_time_us"]
        for k, v in b.figures().items():
            if k != "margin_ui":
                p[f"{r}_{k}"] = v
    return p


def sparse_comparison(setup: lanedeck.Setup, runs: BlockRuns, routes, say=print) -> dict:
    """The sparse map beside the full one at this corner: the model and the
    training on each, and the sparse map's largest error against the full map."""
    alt = runs.with_map(setup, runs.sparse_dmap)
    figs = model.parse_figures(alt.figures)
    say("training on the sparse map's model (RTL in Icarus)")
    trained = train_routes(replace(setup, rundir=setup.rundir / "sparse_map"), figs, routes, say)
    out = {}
    for r, t in trained.items():
        if t["status"] != "TRAINED":
            raise BlocksError(f"training on the sparse map ended in {t['status']} on the {r} route")
        out[f"sparse_margin_{r}_ui"] = model.budget(figs, r, t["dl_code"], t["vref0"], t["vref1"]).margin_ui
        out[f"sparse_{r}_dl_code"] = t["dl_code"]
        out[f"sparse_{r}_vref_code0"] = t["vref0"]
        out[f"sparse_{r}_vref_code1"] = t["vref1"]
    full, sparse = runs.dmap, runs.sparse_dmap
    err = np.concatenate([sparse.rise - full.rise, sparse.fall - full.fall])
    out["sparse_map_err_ps"] = float(np.max(np.abs(err))) * 1e12
    return out


def run_bench(setup: lanedeck.Setup, routes, say=print, full_map: bool = False,
              compare: bool = False) -> int:
    """The blocks bench: edges first (a closed eye ends it with a negative
    margin), then every block run, the model, the training on it for each
    route, the margins at the trained codes and the delay line's drift.
    compare (with the full map) also trains on the sparse map and prints its
    codes and margins beside the full map's."""
    cpu0 = os.times()
    say("edge and crosstalk runs")
    edges = edges_first(setup, routes, say)
    cost_edges = edges.pop("_cost")
    closed = closed_eyes(edges, setup.vdd, lambda: sampler_noise(setup))
    if closed:
        for r, b in closed.items():
            say(f"the peak-distortion eye of the {r} route is closed at mid-level: margin at "
                "its centre with no aperture or delay step counted, and no delay map run")
            say(b.assumes)
            print(f"margin_{r}_ui = {b.margin_ui:.6g}")
        return 0

    say("block runs")
    runs = run_parts(setup, routes, None, say, edges=edges, full_map=full_map, compare=compare)
    runs.cost["edges"] = cost_edges
    figs = model.parse_figures(runs.figures)
    problems = check_figures(runs.figures, routes)
    if problems:
        for p in problems:
            say(f"error: {p}")
        raise BlocksError("the block figures are incomplete")

    say("training on the model's bit-level lane (RTL in Icarus)")
    trained = train_routes(setup, figs, routes, say)
    bad = [r for r, t in trained.items() if t["status"] != "TRAINED"]
    if bad:
        raise BlocksError(f"training ended in {', '.join(trained[r]['status'] for r in bad)} "
                          f"on the {', '.join(bad)} route")

    # drift of the delay line at the code that the logic found on the long route
    code = trained[routes[0]]["dl_code"]
    say(f"delay line's sensitivity at code {code}")
    runs.sens = dl_sensitivity(setup, code)
    runs.figures.update(sensitivity_figures(runs.sens))
    write_json(runs.figures, setup.rundir / "blocks.json")
    (setup.rundir / "training.json").write_text(json.dumps(trained, indent=1) + "\n")

    out = printed_figures(runs)
    out.update(trained_figures(figs, trained))
    margin_s = out[f"margin_{routes[0]}_ui"] * UI
    out["drift_vdd_pct"] = margin_s * 1e12 / abs(runs.sens.ps_per_pct_vdd)
    out["drift_temp_c"] = 10.0 * margin_s * 1e12 / abs(runs.sens.ps_per_10c)
    if "long" in trained:
        out["train_time_us"] = trained["long"]["train_time_us"]
    if compare and runs.sparse_dmap is not None:
        out.update(sparse_comparison(setup, runs, routes, say))
    out["retrain_interval_s"] = retrain.interval_s(out["drift_vdd_pct"], out["drift_temp_c"])
    cpu1 = os.times()
    # the pools' workers have been joined, so their ngspice children are counted here
    out["bench_cpu_s"] = (cpu1.children_user + cpu1.children_system
                          - cpu0.children_user - cpu0.children_system)
    say(f"figures at {setup.corner} (schematic netlists of the blocks, the delay line extracted; margins from the model):")
    say(model.budget(figs, routes[0], trained[routes[0]]["dl_code"], trained[routes[0]]["vref0"],
                     trained[routes[0]]["vref1"]).assumes)
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="wendqs blocks bench: block runs at one corner")
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--routes", default=",".join(ROUTES))
    ap.add_argument("--workers", type=int, default=4)
    ap.add_argument("--sens-code", type=int, default=128,
                    help="with --runs-only: the code of the sensitivity runs")
    ap.add_argument("--full-map", action="store_true",
                    help="simulate the delay map at every code instead of the sparse map's 46")
    ap.add_argument("--compare-maps", action="store_true",
                    help="the full map, and the sparse map's runs beside it, each trained on")
    ap.add_argument("--runs-only", action="store_true",
                    help="the block runs alone, without the model and the training")
    args = ap.parse_args(argv)
    try:
        routes = [r for r in args.routes.split(",") if r]
        if not routes or any(r not in ROUTES for r in routes):
            raise BlocksError(f"routes must be among {', '.join(ROUTES)}, got {args.routes!r}")
        setup = make_setup(args.corner, workers=args.workers)
        print(f"wendqs blocks at corner {setup.corner} (vdd {setup.vdd} V, {corner_temp(setup)} C), "
              f"routes {', '.join(routes)}, {setup.workers} runs at once")
        if args.runs_only:
            runs = run_parts(setup, routes, args.sens_code, full_map=args.full_map)
            path = write_json(runs.figures, setup.rundir / "blocks.json")
            print(f"figures (schematic netlists of the blocks, the delay line extracted), written to {path}:")
            for k, v in printed_figures(runs).items():
                print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
            problems = check_figures(runs.figures, routes)
            if problems:
                for p in problems:
                    print(f"error: {p}")
                print("blocks FAILED")
                return 1
            return 0
        return run_bench(setup, routes, full_map=args.full_map or args.compare_maps,
                         compare=args.compare_maps)
    except (BlocksError, lanedeck.LaneError, logic.SimulationError, model.FiguresError,
            ValueError, KeyError, OSError) as e:
        print(f"blocks FAILED: {type(e).__name__}: {e}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
