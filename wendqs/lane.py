"""The lane bench: PRBS7 through the whole transistor lane at one corner.

Run by `signoff` as the command bench `lane` (signoff/wendqs.toml) at each
corner, with $SIGNOFF_HEADER (the corner's kit models), $SIGNOFF_NETLIST (the
leaf blocks' netlists made from their xschem schematics) and $SIGNOFF_DIR (its
run folder).  It prints its figures as "name = number".

Steps, all at the bench's corner and all on transistors:

1. Decision instant.  The whole RX with its lane loads (benches/lane_tdec.sp):
   a data step is moved against the delay line's output edge by bisection
   until each sampler changes its decision.  This gives the sampling instant
   as an offset from the clock crossing at the sampler (t_dec).
2. Strobe-to-decision map.  The whole lane deck (benches/lane.sp) with the
   serialiser sending 1010 runs at a set of delay codes.  Each run gives the
   data crossing phase at the sampler input and the phases of the two
   samplers' clock edges; with t_dec they become sampling instants.
3. Codes.  The delay code that puts both sampling instants nearest mid-eye is
   chosen; both vref codes stay at mid-ladder (16).  This is a stand-in for
   training, said so in the output: the training logic replaces it later.
4. The lane.  PRBS7 bits in the word-side order (byte k = bits 8k..8k+7, d0
   first) enter as bench sources; the neighbours carry PRBS7 from other seeds.
   The deserialiser's words are sampled at ck250's rising edges and compared
   with the bits sent, at one fixed latency.  Eye width and height at the
   sampler input, centring and energy come from the same run's waveforms.

Use `--stand-in BLOCK[,BLOCK]` (or `all`) while bringing the lane up to swap
leaves for their behavioural stand-ins in spice/behavioural/; such a run
says so and is never a sign-off figure.
"""
from __future__ import annotations

import argparse
import concurrent.futures
import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, prbs, spice

ROOT = spice.ROOT
UI = 500e-12          # 2 Gb/s
TCK = 1e-9            # forwarded clock period
TCK0 = 0.2e-9         # start of the bench clock's first rising ramp
T_EDGE0 = TCK0 + 25e-12   # its first rising 50 % crossing (50 ps ramp)
CELLS = ["tx_clkgen", "tx_ser", "tx_drv", "pad_esd", "rx_strobe", "delay_line",
         "sampler", "vref", "deser"]
VREF_MID = 16         # mid-ladder code (taps 0..31)
MAP_CODES = [0, 32, 64, 96, 128, 160, 192, 224, 255]
AGG_SEEDS = [0x15, 0x2A, 0x33, 0x4C, 0x5E, 0x61]   # neighbours' PRBS7 seeds
SUPPLY_WEIGHTS = {    # one DQ with one eighth of what the slice's 8 DQ share
    "vser": 1.0, "vdq": 1.0, "vrx": 1.0,
    "vclk": 1 / 8, "vdqs": 1 / 8, "vstb": 1 / 8,
}


class LaneError(RuntimeError):
    """A simulation or a measurement of the lane failed."""


# --------------------------------------------------------------------------
# Set-up


@dataclass
class Setup:
    corner: str
    vdd: float
    rundir: Path
    header: Path
    netlist: Path
    stand_ins: list[str] = field(default_factory=list)
    workers: int = 3


def make_setup(args) -> Setup:
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner
    if corner not in spice.CORNERS:
        raise LaneError(f"unknown corner {corner!r}")
    c = spice.CORNERS[corner]
    vdd = float(os.environ.get("SIGNOFF_VDD", c.vdd))
    rundir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"lane.{corner}")
    rundir.mkdir(parents=True, exist_ok=True)
    stand = [] if not args.stand_in else (CELLS if args.stand_in == "all"
                                          else args.stand_in.split(","))
    for s in stand:
        if s not in CELLS:
            raise LaneError(f"no such block {s!r}")
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        header = Path(header)
    else:
        header = rundir / "header.spice"
        header.write_text(spice.header(c))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist and not stand:
        netlist = Path(netlist)
    else:
        if os.environ.get("SIGNOFF_DIR") and stand:
            raise LaneError("stand-ins are never run under signoff")
        netlist = rundir / "cells.spice"
        parts = []
        if stand:
            parts.append((ROOT / "spice" / "behavioural" / "common.sp").read_text())
        for cell in CELLS:
            f = (ROOT / "spice" / "behavioural" / f"{cell}.sp" if cell in stand
                 else ROOT / "build" / "xschem" / f"{cell}.spice")
            if not f.is_file():
                raise LaneError(f"missing netlist {f.relative_to(ROOT)} (run make netlists)")
            parts.append(f.read_text())
        netlist.write_text("\n".join(parts))
    route = ROOT / "build" / "channel" / "route_long.sp"
    if not route.is_file():
        raise LaneError("missing build/channel/route_long.sp (run make channel)")
    return Setup(corner, vdd, rundir, header, netlist, stand, args.workers)


def run(setup: Setup, deck: str, sub: str, stim: str) -> Path:
    """Run a deck of benches/ in its own folder with the given stim.sp."""
    rd = setup.rundir / sub
    rd.mkdir(parents=True, exist_ok=True)
    (rd / "stim.sp").write_text(stim)
    try:
        spice.run_deck(ROOT / "benches" / deck, setup.corner, rd,
                       header_file=setup.header, netlist_file=setup.netlist)
    except (RuntimeError, OSError) as e:
        raise LaneError(str(e)) from e
    return rd


# --------------------------------------------------------------------------
# Bench sources (stim.sp)


def _src_dc(name: str, node: str, v: float) -> str:
    """A static control input: a DC source behind 1 kohm."""
    return f"V{name} {node}_s 0 {v:.4g}\nR{name} {node}_s {node} 1k\n"


def _src_pwl(name: str, node: str, times, levels, vdd: float, tr: float = 60e-12,
             rs: float = 200.0) -> str:
    """A digital bench source: PWL with ramps of tr centred on each change
    time, behind rs ohm.  levels[i] (0/1) holds from times[i] on."""
    pts = [(0.0, levels[0] * vdd)]
    for t, a, b in zip(times[1:], levels[:-1], levels[1:]):
        if a != b:
            pts.append((t - tr / 2, a * vdd))
            pts.append((t + tr / 2, b * vdd))
    body = " ".join(f"{t:.5e} {v:.4g}" for t, v in pts)
    return f"V{name} {node}_s 0 PWL({body})\nR{name} {node}_s {node} {rs:g}\n"


def codes_stim(vdd: float, dl_code: int, c0: int, c1: int) -> str:
    s = "* codes: delay line and both vref taps\n"
    for i in range(8):
        s += _src_dc(f"dl{i}", f"dl{i}", vdd * ((dl_code >> i) & 1))
    for i in range(5):
        s += _src_dc(f"s0c{i}", f"s0c{i}", vdd * ((c0 >> i) & 1))
        s += _src_dc(f"s1c{i}", f"s1c{i}", vdd * ((c1 >> i) & 1))
    return s


def rst_stim(name: str, node: str, t_release: float, vdd: float) -> str:
    return _src_pwl(name, node, [0.0, t_release], [1, 0], vdd, tr=50e-12, rs=200.0)


def aggressor_stim(vdd: float, t_phase: float, t_stop: float) -> str:
    """Six neighbours (two per route): PRBS7 from other seeds at 2 Gb/s, bit
    edges at t_phase + k UI, each from a 35 ohm source with 50 ps edges and a
    200 fF pad at both ends (bench elements)."""
    n = int((t_stop - t_phase) / UI) + 2
    s = "* neighbours: PRBS7 from other seeds, 35 ohm sources, 200 fF pads\n"
    for k, seed in enumerate(AGG_SEEDS, start=1):
        bits = prbs.prbs7(n, seed=seed)
        times = [0.0] + [t_phase + i * UI for i in range(1, n)]
        s += _src_pwl(f"ag{k}", f"ag{k}_tx", times, bits, vdd, tr=50e-12, rs=35.0)
        s += f"Cag{k}t ag{k}_tx 0 200f\nCag{k}r ag{k}_rx 0 200f\n"
    return s


def idle_aggressors() -> str:
    s = "* neighbours idle: held low behind 35 ohm, 200 fF pads\n"
    for k in range(1, 7):
        s += f"Rag{k} ag{k}_tx 0 35\nCag{k}t ag{k}_tx 0 200f\nCag{k}r ag{k}_rx 0 200f\n"
    return s


def data_stim(vdd: float, byts: list[list[int]], t_change: list[float]) -> str:
    """d0..d7: byte k holds from t_change[k] (byte 0 from time 0)."""
    s = "* word-side bits d0..d7 (byte k = PRBS7 bits 8k..8k+7, d0 sent first)\n"
    times = [0.0] + list(t_change[1:len(byts)])
    for i in range(8):
        lv = [b[i] for b in byts[:len(times)]]
        s += _src_pwl(f"d{i}", f"d{i}", times, lv, vdd, tr=60e-12, rs=500.0)
    return s


T_RST = T_EDGE0 + 5 * TCK + 0.35e-9   # TX reset release: between clock edges


# --------------------------------------------------------------------------
# Step 1: decision instant of each sampler (bisection, bounded by count)


def _tdec_stim(vdd: float, code: int, t_step: float, rising: bool) -> str:
    s = f".param tck0={TCK0:.5e} t_step={t_step:.6e}\n"
    s += f".param dlev0={0 if rising else vdd:.4g} dlev1={vdd if rising else 0:.4g}\n"
    s += codes_stim(vdd, code, VREF_MID, VREF_MID)
    s += _src_dc("enrx", "en_rx", vdd)
    s += rst_stim("rstrx", "rst_rx", T_EDGE0 + 2 * TCK + 0.25e-9, vdd)
    s += f".tran 5p {t_step + 1.2e-9:.4e} 0 10p\n"
    return s


def decision_offset(setup: Setup, sampler: int, rising: bool, code: int = 0,
                    iterations: int = 9) -> float:
    """Sampling instant of sampler 0 (strobe rising, cks) or 1 (strobe falling,
    cksb) minus its clock's 50 % crossing, in seconds, for a rising or falling
    data step.  The step crosses vref at t_x; the decision is new if t_x lies
    before the sampling instant."""
    vdd = setup.vdd
    ckname = "v(xrx.cks)" if sampler == 0 else "v(xrx.cksb)"
    qname = "v(xrx.q_s0)" if sampler == 0 else "v(xrx.q_s1)"
    refname = "v(xrx.vref0)" if sampler == 0 else "v(xrx.vref1)"
    # a nominal clock crossing near 6 ns from a first run with the step far away
    rd = run(setup, "lane_tdec.sp", f"tdec{sampler}{'r' if rising else 'f'}_probe",
             _tdec_stim(vdd, code, 30e-9, rising))
    w = measure.read_wrdata(rd / "tdec.dat")
    ck = measure.crossings(w["time"], w[ckname], vdd / 2, "rise")
    ck = ck[ck > 5e-9]
    if ck.size == 0:
        raise LaneError("tdec: no clock edge at the sampler after 5 ns")
    t_ck = float(ck[0])
    lo, hi = t_ck - 250e-12, t_ck + 250e-12     # decision new at lo, old at hi
    want = 1 if rising else 0

    def decides_new(t_step: float, tag: str) -> tuple[bool, float, float]:
        rd = run(setup, "lane_tdec.sp", f"tdec{sampler}{'r' if rising else 'f'}_{tag}",
                 _tdec_stim(vdd, code, t_step, rising))
        w = measure.read_wrdata(rd / "tdec.dat")
        t, q = w["time"], w[qname]
        cks = measure.crossings(t, w[ckname], vdd / 2, "rise")
        cks = cks[(cks > t_ck - 0.3e-9) & (cks < t_ck + 0.3e-9)]
        if cks.size != 1:
            raise LaneError("tdec: clock edge not found near its nominal time")
        t_read = float(cks[0]) + 0.45e-9
        qv = float(np.interp(t_read, t, q))
        if min(qv, vdd - qv) < 0.2 * vdd:
            new = (qv > vdd / 2) == bool(want)
        else:
            raise LaneError(f"tdec: sampler output undecided ({qv:.3f} V) 450 ps after its clock")
        ref = float(np.interp(t_step, t, w[refname]))
        xs = measure.crossings(t, w["v(xrx.dq_in)"] - w[refname] + ref, ref,
                               "rise" if rising else "fall")
        xs = xs[(xs > t_step - 0.3e-9) & (xs < t_step + 0.5e-9)]
        if xs.size == 0:
            raise LaneError("tdec: data step did not cross the reference")
        return new, float(xs[0]), float(cks[0])

    n_lo, x_lo, c_lo = decides_new(lo, "lo")
    n_hi, x_hi, c_hi = decides_new(hi, "hi")
    if not n_lo or n_hi:
        raise LaneError("tdec: the decision does not change across +-250 ps of the clock edge")
    for k in range(iterations):
        mid = 0.5 * (lo + hi)
        n, x, c = decides_new(mid, f"b{k}")
        if n:
            lo, x_lo, c_lo = mid, x, c
        else:
            hi, x_hi, c_hi = mid, x, c
    return 0.5 * (x_lo + x_hi) - 0.5 * (c_lo + c_hi)


# --------------------------------------------------------------------------
# Step 2: the strobe-to-decision map on the lane deck


def _phase(t: np.ndarray, ref: float, period: float) -> np.ndarray:
    return np.mod(t - ref, period)


def circular_mean(ph: np.ndarray, period: float) -> float:
    """Mean of phases on a circle of the given period, in [0, period)."""
    if ph.size == 0:
        raise LaneError("no phases to average")
    a = 2 * np.pi * ph / period
    m = math.atan2(float(np.mean(np.sin(a))), float(np.mean(np.cos(a))))
    return (m / (2 * np.pi) * period) % period


def wrap(x: float, period: float) -> float:
    """x folded into [-period/2, period/2)."""
    return (x + period / 2) % period - period / 2


MAP_STOP = 16e-9
MAP_WINDOW = (9e-9, 16e-9)


def map_stim(vdd: float, code: int) -> str:
    s = f".param tck0={TCK0:.5e}\n"
    s += "* serialiser sends 1010: d0..d7 static\n"
    for i in range(8):
        s += _src_dc(f"d{i}", f"d{i}", vdd * (1 - i % 2))
    s += rst_stim("rst", "rst", T_RST, vdd)
    s += rst_stim("rstrx", "rst_rx", T_RST + 3e-9, vdd)
    s += _src_dc("enb", "en_b", vdd) + _src_dc("enrx", "en_rx", vdd)
    s += codes_stim(vdd, code, VREF_MID, VREF_MID)
    s += idle_aggressors()
    s += f".tran 5p {MAP_STOP:.4e} 0 10p\n"
    return s


@dataclass
class MapPoint:
    code: int
    s0: float       # phase of cks rising crossings (mod 1 ns, from the bench clock edge)
    s1: float       # phase of cksb rising crossings
    x: float        # data crossing phase at dq_in (mod UI)
    xtx: float      # data crossing phase at the TX pad (mod UI)
    c4: float       # phase of c4 rising crossings (mod 4 ns)


def map_point(setup: Setup, code: int) -> MapPoint:
    vdd = setup.vdd
    rd = run(setup, "lane.sp", f"map{code:03d}", map_stim(vdd, code))
    w = measure.read_wrdata(rd / "lane.dat")
    t = w["time"]
    a, b = MAP_WINDOW

    def win(x):
        return x[(x > a) & (x < b)]

    def need(x, what, n=3):
        if x.size < n:
            raise LaneError(f"map code {code}: only {x.size} {what} in the window")
        return x

    cks = need(win(measure.crossings(t, w["v(xrx.cks)"], vdd / 2, "rise")), "cks edges")
    cksb = need(win(measure.crossings(t, w["v(xrx.cksb)"], vdd / 2, "rise")), "cksb edges")
    thr = float(np.mean(w["v(xrx.vref0)"][(t > a) & (t < b)]))
    xin = need(win(measure.crossings(t, w["v(xrx.dq_in)"], thr, "both")), "data crossings", 6)
    xtx = need(win(measure.crossings(t, w["v(dq_tx)"], vdd / 2, "both")), "TX crossings", 6)
    c4 = need(measure.crossings(t, w["v(c4)"], vdd / 2, "rise"), "c4 edges", 1)
    return MapPoint(code,
                    circular_mean(_phase(cks, T_EDGE0, TCK), TCK),
                    circular_mean(_phase(cksb, T_EDGE0, TCK), TCK),
                    circular_mean(_phase(xin, T_EDGE0, UI), UI),
                    circular_mean(_phase(xtx, T_EDGE0, UI), UI),
                    circular_mean(_phase(c4, T_EDGE0, 4 * TCK), 4 * TCK))


def _pool(setup: Setup, fn, items):
    with concurrent.futures.ThreadPoolExecutor(max_workers=setup.workers) as ex:
        return list(ex.map(fn, items))


@dataclass
class Choice:
    code: int
    err0: float      # predicted S0 sampling instant minus eye centre
    err1: float
    points: list


def choose_code(points: list[MapPoint], tdec0: float, tdec1: float,
                centre: float) -> tuple[int, float, float]:
    """Interpolate the sampling phases over every code and pick the code whose
    worst predicted distance from the eye centre (phase `centre` mod UI after
    the bench clock's edge), of S0 and S1, is least."""
    pts = sorted(points, key=lambda p: p.code)
    codes = np.array([p.code for p in pts], float)
    best = None
    for attr, tdec in (("s0", tdec0), ("s1", tdec1)):
        ph = np.unwrap(np.array([getattr(p, attr) for p in pts]) * 2 * np.pi / TCK) * TCK / (2 * np.pi)
        if np.any(np.diff(ph) < -20e-12):
            raise LaneError(f"map: {attr} phase falls with code; the delay is not monotonic")
        full = np.interp(np.arange(256), codes, ph) + tdec
        err = np.array([wrap(f - centre, UI) for f in full])
        best = err[None, :] if best is None else np.vstack([best, err])
    worst = np.max(np.abs(best), axis=0)
    lo, hi = int(codes[0]), int(codes[-1])
    cand = int(np.argmin(worst[lo:hi + 1])) + lo
    return cand, float(best[0, cand]), float(best[1, cand])


def predicted(p: MapPoint, tdec0: float, tdec1: float, centre: float) -> tuple[float, float]:
    """Predicted distance of each sampling instant from the eye centre at a measured point."""
    return (wrap(p.s0 + tdec0 - centre, UI), wrap(p.s1 + tdec1 - centre, UI))


# --------------------------------------------------------------------------
# Step 4: the lane


PREAMBLE_BYTES = 6    # 1010 bytes sent before the PRBS7 bits (24 ns)
RX_START = 20e-9      # words are compared from this long after the first capture
LANE_SPAN = 110e-9    # simulated from the first capture on


def sent_stream(n_bytes: int) -> list[int]:
    """The bits the TX sends from its first capture on: PREAMBLE_BYTES bytes of
    1010 (d0 = 1), then PRBS7 from its seed (byte k = bits 8k..8k+7, d0 first)."""
    return [1, 0] * (4 * PREAMBLE_BYTES) + prbs.prbs7(8 * (n_bytes - PREAMBLE_BYTES))


def first_capture(c4_phase: float) -> float:
    """The first rising edge of c4 after the TX's reset is released."""
    t_c4 = T_EDGE0 + c4_phase
    while t_c4 < T_RST + 1e-9:
        t_c4 += 4 * TCK
    return t_c4


def lane_stim(vdd: float, code: int, c4_phase: float, xtx_phase: float,
              t_rx_release: float, t_stop: float) -> tuple[str, list[int]]:
    t_c4 = first_capture(c4_phase)
    n_bytes = int((t_stop - t_c4) / (4 * TCK)) + 2 + 8   # 8 more than simulated
    bits = sent_stream(n_bytes)
    byts = prbs.bytes_from_bits(bits)
    # byte k is captured at t_c4 + 4k ns: it changes half a c4 period before
    t_change = [t_c4 + (k - 0.5) * 4 * TCK for k in range(n_bytes)]
    s = f".param tck0={TCK0:.5e}\n"
    s += data_stim(vdd, byts, t_change)
    s += rst_stim("rst", "rst", T_RST, vdd)
    s += rst_stim("rstrx", "rst_rx", t_rx_release, vdd)
    s += _src_dc("enb", "en_b", vdd) + _src_dc("enrx", "en_rx", vdd)
    s += codes_stim(vdd, code, VREF_MID, VREF_MID)
    s += aggressor_stim(vdd, T_EDGE0 + xtx_phase, t_stop)
    s += f".tran 5p {t_stop:.4e} 0 10p\n"
    return s, bits


@dataclass
class LaneResult:
    figures: dict
    notes: list


def analyse_lane(w: dict, vdd: float, bits_sent: list[int], t_rx_release: float,
                 tdec0: float, tdec1: float, t_first_bit: float, t_c4: float) -> LaneResult:
    t = w["time"]
    notes = []
    # words at ck250's rising edges, once the deserialiser has filled and the
    # preamble has reached it (RX_START after the TX's first capture)
    ck250 = measure.crossings(t, w["v(ck250)"], vdd / 2, "rise")
    ck250 = ck250[(ck250 > t_rx_release + 2 * 4 * TCK) & (ck250 > t_c4 + RX_START)]
    if ck250.size < 18:
        raise LaneError(f"only {ck250.size} ck250 edges after the deserialiser filled")
    rx_bits = []
    for i in range(8):
        rx_bits.append(measure.sample_bits(t, w[f"v(q{i})"], ck250, vdd / 2))
    rx_words = [[rx_bits[i][k] for i in range(8)] for k in range(ck250.size)]
    rx_stream = [b for wd in rx_words for b in wd]
    # received bit k carries sent bit k + L; the sent stream (1010 preamble,
    # then PRBS7) is not periodic, so L is unique over the search.
    max_lat = len(bits_sent) - len(rx_stream)
    if max_lat < 8:
        raise LaneError("the bench sent too few bits to align the received stream")
    latency, errors, compared = measure.align(rx_stream, bits_sent, max_latency=max_lat,
                                              min_compared=len(rx_stream))
    prbs_bits = sum(1 for k in range(compared) if k + latency >= 8 * PREAMBLE_BYTES)
    # words at that one fixed latency: word m carries sent bits 8m+L .. 8m+L+7
    word_errors = measure.words_compare(
        [bits_sent[8 * m + latency: 8 * m + latency + 8] for m in range(len(rx_words))],
        rx_words, 0, min_compared=16)
    # eye at the sampler input, over the PRBS bits only
    t_a = t_first_bit + 2 * UI
    t_b = float(ck250[-1])
    sel = (t > t_a) & (t < t_b)
    thr = float(np.mean(0.5 * (w["v(xrx.vref0)"][sel] + w["v(xrx.vref1)"][sel])))
    t0 = T_EDGE0 + math.floor((t_a - T_EDGE0) / UI + 1) * UI
    e = measure.eye(t[t >= t0 - UI], w["v(xrx.dq_in)"][t >= t0 - UI], UI, t0, thr, t_stop=t_b)
    # centring: sampling instants against the eye's centre
    cks = measure.crossings(t, w["v(xrx.cks)"], vdd / 2, "rise")
    cksb = measure.crossings(t, w["v(xrx.cksb)"], vdd / 2, "rise")
    s0 = cks[(cks > t_a) & (cks < t_b)] + tdec0
    s1 = cksb[(cksb > t_a) & (cksb < t_b)] + tdec1
    centre = e["centre_phase_s"]
    c0 = wrap(circular_mean(_phase(s0, t0, UI), UI) - centre, UI)
    c1 = wrap(circular_mean(_phase(s1, t0, UI), UI) - centre, UI)
    worst = c0 if abs(c0) >= abs(c1) else c1
    # energy over whole UIs of PRBS traffic
    n_ui = int((t_b - t_a) / UI)
    t_e = t_a + n_ui * UI
    currents = {k: -w[f"i({k})"] for k in SUPPLY_WEIGHTS}
    energy = measure.energy_pj_per_bit(t, currents, vdd, SUPPLY_WEIGHTS, n_ui, t_a, t_e)
    fig = {
        "bits": prbs_bits,
        "bits_with_preamble": compared,
        "bit_errors": errors,
        "words": len(rx_words),
        "word_errors": word_errors,
        "latency_bits": latency,
        "eye_width_ui": e["width_ui"],
        "eye_height_mv": e["height_v"] * 1e3,
        "centring_error_ps": abs(worst) * 1e12,
        "centring_s0_ps": c0 * 1e12,
        "centring_s1_ps": c1 * 1e12,
        "energy_pj_per_bit": energy,
    }
    return LaneResult(fig, notes)


# --------------------------------------------------------------------------


def data_centre(setup: Setup, p0: MapPoint, t_stop: float = 44e-9) -> tuple[float, float, int]:
    """Eye centre at the sampler input from a PRBS7 run with active neighbours
    (the lane deck at delay code 0): the middle of the widest gap between the
    data crossing phases at vref, after the bench clock's edge.  Returns
    (centre phase, eye width, crossings)."""
    vdd = setup.vdd
    stim, _ = lane_stim(vdd, 0, p0.c4, p0.xtx, T_RST + 3e-9, t_stop)
    rd = run(setup, "lane.sp", "data_probe", stim)
    w = measure.read_wrdata(rd / "lane.dat")
    t = w["time"]
    a = T_RST + 3e-9
    sel = t > a
    thr = float(np.mean(w["v(xrx.vref0)"][sel]))
    x = measure.crossings(t, w["v(xrx.dq_in)"], thr, "both")
    x = x[x > a]
    if x.size < 20:
        raise LaneError(f"data probe: only {x.size} crossings at the sampler input")
    width, centre = measure.open_gap(_phase(x, T_EDGE0, UI), UI)
    return centre, width, int(x.size)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="wendqs lane bench (PRBS7, long route)")
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--stand-in", default="", help="blocks to replace by behavioural stand-ins (never signed off)")
    ap.add_argument("--workers", type=int, default=3)
    ap.add_argument("--code", type=int, default=None, help="skip the map and use this delay code")
    args = ap.parse_args(argv)
    t_start = time.time()
    cpu0 = os.times()
    try:
        setup = make_setup(args)
        say = print
        say(f"wendqs lane at corner {setup.corner} (vdd {setup.vdd} V), long route, PRBS7")
        if setup.stand_ins:
            say("STAND-INS in use (not a sign-off figure): " + ", ".join(setup.stand_ins))
        # 1. decision instants of both samplers
        tdec0, tdec1 = _pool(setup, lambda k: decision_offset(setup, k, True), [0, 1])
        say(f"decision instant after the clock crossing: S0 {tdec0*1e12:.1f} ps, S1 {tdec1*1e12:.1f} ps")
        # 2. the map: code 0 first (it gives the TX's c4 and pad phases), then
        #    the other codes beside a PRBS run that finds the eye centre
        first = map_point(setup, 0 if args.code is None else args.code)
        jobs = [("probe", None)] + ([("map", c) for c in MAP_CODES[1:]] if args.code is None else [])
        out = _pool(setup, lambda j: data_centre(setup, first) if j[0] == "probe"
                    else map_point(setup, j[1]), jobs)
        centre, probe_width, n_x = out[0]
        pts = [first] + out[1:]
        say(f"eye centre at the sampler input (PRBS7 probe, {n_x} crossings): "
            f"{centre*1e12:.1f} ps after the clock edge, width {probe_width*1e12:.0f} ps")
        for p in sorted(pts, key=lambda p: p.code):
            say(f"map code {p.code:3d}: S0 clock phase {p.s0*1e12:7.1f} ps, S1 {p.s1*1e12:7.1f} ps, "
                f"1010 crossing {p.x*1e12:6.1f} ps")
        # 3. choose, then refine with measured points around the candidate
        if args.code is None:
            cand, _, _ = choose_code(pts, tdec0, tdec1, centre)
            near = sorted({max(0, min(255, cand + d)) for d in (-3, 0, 3)} - {p.code for p in pts})
            pts += _pool(setup, lambda c: map_point(setup, c), near)
            code, e0, e1 = choose_code(pts, tdec0, tdec1, centre)
        else:
            code = args.code
            e0, e1 = predicted(first, tdec0, tdec1, centre)
        say(f"codes chosen by block runs at this corner (a stand-in for training): delay code {code}, "
            f"vref codes {VREF_MID}/{VREF_MID} (mid-ladder)")
        say(f"predicted centring: S0 {e0*1e12:+.1f} ps, S1 {e1*1e12:+.1f} ps")
        p0 = min(pts, key=lambda p: abs(p.code - code))
        # 4. the lane; the deserialiser's reset is released between strobe edges
        base = T_EDGE0 + p0.s0 + 0.5 * TCK
        t_rx_release = base + math.ceil((T_RST + 3e-9 - base) / TCK) * TCK
        t_c4 = first_capture(first.c4)
        t_stop = t_c4 + LANE_SPAN
        stim, bits = lane_stim(setup.vdd, code, first.c4, first.xtx, t_rx_release, t_stop)
        cpu_pre = os.times()
        rd = run(setup, "lane.sp", "lane", stim)
        cpu1 = os.times()
        w = measure.read_wrdata(rd / "lane.dat")
        t_first_bit = T_RST + 4e-9
        res = analyse_lane(w, setup.vdd, bits, t_rx_release, tdec0, tdec1, t_first_bit, t_c4)

        def child(a, b):
            return (b.children_user + b.children_system) - (a.children_user + a.children_system)
        sim_bits = t_stop / UI
        say("figures (schematic netlists of every block" +
            (", with stand-ins" if setup.stand_ins else "") + "):")
        figs = dict(res.figures)
        figs.update({
            "dl_code": code, "vref_code0": VREF_MID, "vref_code1": VREF_MID,
            "tdec_s0_ps": tdec0 * 1e12, "tdec_s1_ps": tdec1 * 1e12,
            "predicted_centring_s0_ps": e0 * 1e12, "predicted_centring_s1_ps": e1 * 1e12,
            "sim_bits": round(sim_bits),
            "cpu_s_per_bit": child(cpu_pre, cpu1) / sim_bits,
            "bench_cpu_s": child(cpu0, cpu1),
        })
        for k, v in figs.items():
            say(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
        say(f"wall time {time.time() - t_start:.0f} s")
        return 0
    except (LaneError, ValueError, KeyError, OSError) as e:
        print(f"lane FAILED: {type(e).__name__}: {e}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
