"""Liberty view of the lane macro."""
from __future__ import annotations

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cores, measure, prbs, spice

ROOT = spice.ROOT
DECKS = ROOT / "benches" / "liberty"
MACRO_NETLIST = ROOT / "spice" / "wendqs_lane.sp"
CELL = "wendqs_lane"
GENERATOR = "wendqs/liberty.py"
COMMAND = ".venv/bin/python -m wendqs.liberty --out build/liberty"
PINS = 8
MAX_RUNS = 3                # a corner each; every ngspice run takes a core of the pool

# thresholds, as shares of the supply
SLEW_LOW = 0.3
SLEW_HIGH = 0.7
DELAY_LEVEL = 0.5

# output loads of every delay and transition table (fF)
LOADS_FF = (2.0, 5.0, 15.0, 40.0)

# capture bench (benches/liberty/capture.sp)
C4_PERIOD = 4e-9
RESET_RELEASE = 2.25e-9
DATA_RAMP = 100e-12            # 0-100 % ramp of the data sources
STEPS = 8                      # bisection steps over a 0.5 ns range, about 2 ps
TESTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
RANGES = {"setup_rise": (-0.2e-9, 0.3e-9), "setup_fall": (-0.2e-9, 0.3e-9),
          "hold_rise": (-0.3e-9, 0.2e-9), "hold_fall": (-0.3e-9, 0.2e-9)}
REFERENCE_WORDS = ("10110100", "01001011", "11010010", "00101101")   # d0 first
REFERENCE_EDGE = 1.8e-9        # reference data change after each 4 ns step, in c4's low phase
MAX_LATENCY_UI = 8
CAP_WINDOW = (-0.1e-9, 0.8e-9)

# settings bench (benches/liberty/settings.sp): one setting moves at a time
SETTINGS = (("rst", "en_b", "en_rx", "rst_rx") + tuple(f"dl{i}" for i in range(8))
            + tuple(f"s0c{i}" for i in range(5)) + tuple(f"s1c{i}" for i in range(5)))
SETTING_FIRST = 1e-9
SETTING_SLOT = 2e-9            # rise at the slot's start, fall half a slot later
SETTING_WINDOW = (-0.1e-9, 0.9e-9)

# q bench (benches/liberty/deser_q.sp): rx's samplers S0 and S1 feed deser, so each word's
# last bit (S1's, which deser's word latch takes straight from S1) reaches the latch as late as
# S1 decides it.  dq_in carries PRBS7 at 2 Gb/s, bit k centred on the strobe edge at
# Q_FIRST_DECISION + k UI (S0 on even k), each edge a Q_RAMP ramp mid-way between strobe
# edges.  Words whose ck250 fall comes after DESER_FROM are measured, about 30 of them, as a
# pin's latest edge can come in any word (seen from word 0 to word 25 at tt, ss and ff).
DESER_FROM = 8e-9
Q_FIRST_DECISION = 1.0e-9      # 50 % of the first cks rise
Q_UI = 0.5e-9
Q_RAMP = 80e-12
Q_STOP = 130e-9
Q_BITS = int(round((Q_STOP - Q_FIRST_DECISION) / Q_UI)) + 1


@dataclass(frozen=True)
class StreamDrive:
    """What drives the samplers in a q run: dq_in `swing` either side of both taps (None:
    rail to rail), the taps `tap_offset` from VDD/2, the strobe pair's 0-100 % ramps and
    cksb's lead on cks at their 50 % points."""
    swing: float | None
    tap_offset: float
    ck_ramp: float
    ckb_ramp: float
    ckb_lead: float


# The view's drive, a bound on the lane's at each corner (lane runs of CI at 5b465d2, read
# from their waveforms):
# - dq_in 250 mV either side of the taps, half the least eye height the specification allows
#   at the sampler input; the lane's eye there is 1666 to 1865 mV, and a StrongARM decides
#   later on a smaller overdrive;
# - cksb rising through a 150 ps ramp (about 60 ps from 30 to 70 %), slower than the lane's
#   35 to 54 ps, so S1 decides later;
# - cks through a 40 ps ramp (18 ps from 30 to 70 %), faster than the lane's 20 to 40 ps, so
#   ck250, which the deser makes from cks's fall, falls earlier;
# - cksb's rise together with cks's fall (in the lane cksb rises 3 to 7 ps before it).
VIEW_DRIVE = StreamDrive(swing=0.25, tap_offset=0.0, ck_ramp=40e-12, ckb_ramp=150e-12, ckb_lead=0.0)
# The stream that the view is judged against (signoff/liberty.toml, bench q_stream), as the
# lane has it: rail to rail, the taps 20 mV below VDD/2 as the lane's trained taps sit, cks
# and cksb with about the lane's slews at tt (35 and 47 ps from 30 to 70 %) and cksb 5 ps
# ahead, and 40 fF on every q.
LANE_DRIVE = StreamDrive(swing=None, tap_offset=-0.020, ck_ramp=80e-12, ckb_ramp=110e-12, ckb_lead=5e-12)
Q_CHECK_LOAD_FF = 40.0
# clock bench (benches/liberty/clock_arcs.sp): c4 edges come every second ck_p rise, cw every
# fourth.  cw's first edge after reset is kept to save a run's length: at tt it lay within 1 ps
# of the later ones.
STRIDES = {"c4": 2, "cw": 4}
SKIP = {"c4": 1, "cw": 0}


# macro pins in the order of spice/wendqs_lane.sp, each with the supply it sits on
TX_PINS = (("ck_p", "VDD_CLK"), ("ck_n", "VDD_CLK"), ("rst", "VDD_CLK"))
TX_PINS += tuple((f"d{i}", "VDD_SER") for i in range(8))
TX_PINS += (("en_b", "VDD_DQ"), ("dq_tx", "VDD_DQ"), ("dqs_t_tx", "VDD_DQS"), ("dqs_c_tx", "VDD_DQS"),
            ("c4", "VDD_CLK"), ("cw", "VDD_CLK"))
RX_PINS = (("dq_rx", "VDD_RX"), ("dqs_t_rx", "VDD_STB"), ("dqs_c_rx", "VDD_STB"), ("en_rx", "VDD_STB"),
           ("rst_rx", "VDD_RX"))
RX_PINS += tuple((f"dl{i}", "VDD_STB") for i in range(8))
RX_PINS += tuple((f"s{side}c{i}", "VDD_RX") for side in range(2) for i in range(5))
RX_PINS += tuple((f"q{i}", "VDD_RX") for i in range(8)) + (("ck250", "VDD_RX"),)
SIGNAL_PINS = dict(TX_PINS + RX_PINS)
SUPPLIES = ("VDD_CLK", "VDD_SER", "VDD_DQ", "VDD_DQS", "VDD_STB", "VDD_RX")
GROUND = "VSS"
PADS = ("dq_tx", "dqs_t_tx", "dqs_c_tx", "dq_rx", "dqs_t_rx", "dqs_c_rx")


class LibertyError(RuntimeError):
    """A characterisation run, a measurement or a Liberty file is wrong."""


# --------------------------------------------------------------------------
# Measurements (times in s, voltages in V, currents in A)


def crossing(t, v, level: float, edge: str, t_from: float, t_to: float) -> float:
    """First crossing of level by an edge of the given sense inside [t_from, t_to]."""
    c = measure.crossings(t, v, level, edge)
    c = c[(c >= t_from) & (c <= t_to)]
    if c.size == 0:
        raise LibertyError(f"no {edge} crossing of {level:.3f} V between "
                           f"{t_from * 1e9:.3f} and {t_to * 1e9:.3f} ns")
    return float(c[0])


@dataclass(frozen=True)
class Edge:
    sense: str      # "rise" or "fall"
    time: float     # at DELAY_LEVEL
    slew: float     # SLEW_LOW to SLEW_HIGH


def edge_in(t, v, vdd: float, t_from: float, t_to: float) -> Edge:
    """The single edge of v inside [t_from, t_to], with its 50 % time and 30-70 % slew."""
    mid = DELAY_LEVEL * vdd
    both = measure.crossings(t, v, mid, "both")
    both = both[(both >= t_from) & (both <= t_to)]
    if both.size != 1:
        raise LibertyError(f"{both.size} crossings of {mid:.3f} V between {t_from * 1e9:.3f} "
                           f"and {t_to * 1e9:.3f} ns, expected one edge")
    t50 = float(both[0])
    rises = measure.crossings(t, v, mid, "rise")
    sense = "rise" if np.any(np.isclose(rises, t50, rtol=0, atol=1e-15)) else "fall"
    return Edge(sense, t50, slew_at(t, v, vdd, sense, t50))


def slew_at(t, v, vdd: float, sense: str, t50: float) -> float:
    """30-70 % time of the edge of v whose mid-point is t50."""
    first, last = (SLEW_LOW, SLEW_HIGH) if sense == "rise" else (SLEW_HIGH, SLEW_LOW)
    a = measure.crossings(t, v, first * vdd, sense)
    b = measure.crossings(t, v, last * vdd, sense)
    a = a[a <= t50]
    b = b[b >= t50]
    if a.size == 0 or b.size == 0:
        raise LibertyError(f"the {sense} edge at {t50 * 1e9:.4f} ns does not span "
                           f"{SLEW_LOW:.0%} to {SLEW_HIGH:.0%} of the supply")
    return float(b[0] - a[-1])


def charge_capacitance_ff(t, current_in, v, t_from: float, t_to: float) -> float:
    """Charge into a pin over [t_from, t_to] divided by its swing there, in fF."""
    t, i = measure._waveform(t, current_in)
    t, v = measure._waveform(t, v)
    if t_from < t[0] or t_to > t[-1] or t_to <= t_from:
        raise LibertyError(f"charge window {t_from * 1e9:.3f}-{t_to * 1e9:.3f} ns lies "
                           f"outside the waveform")
    grid = np.union1d(t[(t > t_from) & (t < t_to)], [t_from, t_to])
    ig = np.interp(grid, t, i)
    charge = float(np.sum((ig[1:] + ig[:-1]) * np.diff(grid)) / 2)
    swing = float(np.interp(t_to, t, v) - np.interp(t_from, t, v))
    if abs(swing) < 0.1:
        raise LibertyError(f"the pin swings {swing * 1e3:.1f} mV in the charge window, no edge")
    return charge / swing * 1e15


def worst(values, name: str) -> float:
    """The largest of a list of measured figures; an empty list fails."""
    values = [float(x) for x in values]
    if not values:
        raise LibertyError(f"no {name} measured")
    if not all(math.isfinite(x) for x in values):
        raise LibertyError(f"{name}: a value is not finite")
    return max(values)


@dataclass(frozen=True)
class Arc:
    """One output's worst delays and transitions at one load (s)."""
    cell_rise: float
    cell_fall: float
    rise_transition: float
    fall_transition: float


def arc_from_edges(delays: list[tuple[Edge, float]], name: str) -> Arc:
    """Worst delay and transition of each output sense from (edge, delay) pairs."""
    rise = [(e, d) for e, d in delays if e.sense == "rise"]
    fall = [(e, d) for e, d in delays if e.sense == "fall"]
    return Arc(worst([d for _, d in rise], f"{name} rising delay"),
               worst([d for _, d in fall], f"{name} falling delay"),
               worst([e.slew for e, _ in rise], f"{name} rising transition"),
               worst([e.slew for e, _ in fall], f"{name} falling transition"))


def divided_clock_arc(w: dict, clock: str, out: str, vdd: float, stride: int,
                      t_from: float = RESET_RELEASE, skip: int = 1) -> Arc:
    """Delay from the launching rising edge of clock to each edge of a divided output.

    After reset, the output's n-th edge (both senses, from 0) is launched by the clock's
    (stride * n)-th rising edge after t_from; the first `skip` edges are left out.
    """
    t = w["time"]
    mid = DELAY_LEVEL * vdd
    launch = measure.crossings(t, w[clock], mid, "rise")
    launch = launch[launch >= t_from]
    outs = measure.crossings(t, w[out], mid, "both")
    outs = outs[outs >= t_from]
    if outs.size < skip + 2 or skip < 0:
        raise LibertyError(f"{out}: {outs.size} edges after reset, expected at least {skip + 2}")
    if outs[0] - launch[0] <= 0 or outs[0] - launch[0] >= stride * (launch[1] - launch[0]) / 2:
        raise LibertyError(f"{out}: first edge {outs[0] * 1e9:.3f} ns is not launched by the "
                           f"clock edge at {launch[0] * 1e9:.3f} ns")
    pairs = []
    for n in range(skip, outs.size):
        if stride * n >= launch.size:
            raise LibertyError(f"{out}: edge {n} has no launching clock edge")
        lo = outs[n - 1] if n else launch[0]
        e = edge_in(t, w[out], vdd, (lo + outs[n]) / 2, outs[n] + 1e-12)
        pairs.append((e, e.time - launch[stride * n]))
    return arc_from_edges(pairs, f"{out} from {clock}")


def supply(w: dict, name: str, vdd: float) -> float:
    """The supply's level in a run, which must be the corner's."""
    v = float(np.median(w[name]))
    if abs(v - vdd) > 0.01 * vdd:
        raise LibertyError(f"{name} is {v:.3f} V, not the corner's {vdd:.3f} V")
    return v


# --------------------------------------------------------------------------
# Capture of d0..d7 on c4: bits on q


def c4_rises(w: dict, vdd: float, count: int = 5) -> np.ndarray:
    """The first `count` rising edges of c4 after reset (T0, T1, ...)."""
    r = measure.crossings(w["time"], w["v(c4)"], DELAY_LEVEL * vdd, "rise")
    r = r[r >= RESET_RELEASE]
    if r.size < count:
        raise LibertyError(f"c4 rises {r.size} times after reset, expected {count}")
    steps = np.diff(r[:count])
    if np.any(np.abs(steps - C4_PERIOD) > 0.05 * C4_PERIOD):
        raise LibertyError(f"c4 period {steps * 1e9} ns, expected {C4_PERIOD * 1e9:.0f} ns")
    return r[:count]


def captured_words(w: dict, vdd: float, rises, latency: int, cycles) -> dict[int, str]:
    """The bits on q of each capture cycle, d0 first: slot `latency + pin` after the first
    UI start (a qs_t edge) that follows the cycle's c4 rise, sampled mid-UI."""
    t = w["time"]
    starts = measure.crossings(t, w["v(qs_t)"], DELAY_LEVEL * vdd, "both")
    words = {}
    for k in cycles:
        first = int(np.searchsorted(starts, rises[k], side="right"))
        last = first + latency + PINS
        if last >= starts.size:
            raise LibertyError(f"q ends before the bits of capture cycle {k}")
        mids = (starts[first + latency:last] + starts[first + latency + 1:last + 1]) / 2
        words[k] = "".join(map(str, measure.sample_bits(t, w["v(q)"], mids, DELAY_LEVEL * vdd)))
    return words


def find_latency(w: dict, vdd: float, rises, expected: dict[int, str]) -> int:
    """The one slot offset at which every expected word comes out on q."""
    hits = []
    for lat in range(MAX_LATENCY_UI + 1):
        try:
            if captured_words(w, vdd, rises, lat, expected) == expected:
                hits.append(lat)
        except LibertyError:
            break
    if len(hits) != 1:
        raise LibertyError(f"reference words match q at {len(hits)} latencies {hits}, expected one")
    return hits[0]


def pwl_source(pin: int, events: list[tuple[float, int]], vdd: float) -> str:
    """One data source behind 1 kohm: low at 0, then each (time, level) as a ramp centred there."""
    points = [(0.0, 0.0)]
    level = 0
    for tc, new in sorted(events):
        if new == level:
            continue
        a, b = tc - DATA_RAMP / 2, tc + DATA_RAMP / 2
        if a <= points[-1][0]:
            raise LibertyError(f"d{pin}: data changes at {tc * 1e9:.4f} ns overlap")
        points += [(a, level * vdd), (b, new * vdd)]
        level = new
    body = " ".join(f"{p * 1e12:.3f}p {x:.4f}" for p, x in points)
    return f"Vd{pin} d{pin}_s 0 PWL({body})\nRd{pin} d{pin}_s d{pin} 1k\n"


def strobe_sources(drive: StreamDrive) -> str:
    """The strobe pair's 1 GHz sources: ck_s rises with its 50 % point at Q_FIRST_DECISION
    + k ns, and ckb_s is its complement, each with its own 0-100 % ramps, ckb_s's 50 %
    points drive.ckb_lead ahead of ck_s's."""
    for name, r in (("ck", drive.ck_ramp), ("ckb", drive.ckb_ramp)):
        if not 0 < r < Q_UI / 2:
            raise LibertyError(f"{name} ramp {r * 1e12:g} ps is not within a quarter period")
    if abs(drive.ckb_lead) > Q_UI / 4:
        raise LibertyError(f"ckb lead {drive.ckb_lead * 1e12:g} ps is over a quarter period")

    def pulse(name, v1, v2, ramp, t50):
        return (f"V{name} {name}_s 0 PULSE({v1} {v2} {(t50 - ramp / 2) * 1e12:.3f}p "
                f"{ramp * 1e12:.3f}p {ramp * 1e12:.3f}p {(Q_UI - ramp) * 1e12:.3f}p 1n)")
    return "\n".join([pulse("ck", 0, "{vdd}", drive.ck_ramp, Q_FIRST_DECISION),
                      pulse("ckb", "{vdd}", 0, drive.ckb_ramp, Q_FIRST_DECISION - drive.ckb_lead)])


def stream_stim(vdd: float, load_ff: float, drive: StreamDrive, bits: list[int] | None = None,
                stop: float = Q_STOP) -> str:
    """stim.sp of benches/liberty/deser_q.sp: the strobe pair, the q load, both taps, dq_in
    carrying `bits` (PRBS7 by default), bit k centred on the strobe edge at Q_FIRST_DECISION
    + k UI, and the run's length."""
    if bits is None:
        bits = prbs.prbs7(Q_BITS)
    if any(isinstance(b, bool) or b not in (0, 1) for b in bits):
        raise LibertyError("a stream bit is not 0 or 1")
    bits = [int(b) for b in bits]
    if len(bits) < 2:
        raise LibertyError(f"a stream of {len(bits)} bits")
    tap = vdd / 2 + drive.tap_offset
    low, high = (0.0, vdd) if drive.swing is None else (tap - drive.swing, tap + drive.swing)
    if not (0.0 <= low < tap < high <= vdd):
        raise LibertyError(f"dq_in {low:.3f} to {high:.3f} V does not cross the taps at "
                           f"{tap:.3f} V within the supply {vdd:.3f} V")
    if load_ff <= 0:
        raise LibertyError(f"load {load_ff} fF")
    last = Q_FIRST_DECISION + (len(bits) - 1) * Q_UI
    if stop < last or stop > last + Q_UI:
        raise LibertyError(f"the run ends at {stop * 1e9:.3f} ns, not at the last bit's decision "
                           f"({last * 1e9:.3f} ns)")
    level = {0: low, 1: high}
    points = [(0.0, level[bits[0]])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            tc = Q_FIRST_DECISION + (k - 0.5) * Q_UI
            points += [(tc - Q_RAMP / 2, level[bits[k - 1]]), (tc + Q_RAMP / 2, level[bits[k]])]
    body = " ".join(f"{p * 1e12:.3f}p {x:.4f}" for p, x in points)
    return "\n".join([
        strobe_sources(drive),
        f"* dq_in {low:.4f} to {high:.4f} V, {len(bits)} bits; taps {tap:.4f} V",
        f".param load={load_ff:g}f",
        f"Vdq dq_s 0 PWL({body})",
        f"Vtap0 tap0_s 0 {tap:.4f}",
        f"Vtap1 tap1_s 0 {tap:.4f}",
        f".tran 10p {stop * 1e9:.3f}n",
    ])


def stream_words(w: dict, vdd: float, bits: list[int]) -> tuple[np.ndarray, int]:
    """The ck250 falls after DESER_FROM, each followed by a whole word, and the one bit
    offset at which every word, read on q at ck250's next rise, is bits[offset + 8 m ...]."""
    t = w["time"]
    mid = DELAY_LEVEL * vdd
    falls = measure.crossings(t, w["v(ck250)"], mid, "fall")
    rises = measure.crossings(t, w["v(ck250)"], mid, "rise")
    falls = falls[falls >= DESER_FROM]
    reads = [rises[rises > tf][0] for tf in falls if np.any(rises > tf)]
    falls = falls[:len(reads)]
    if len(reads) < 4:
        raise LibertyError(f"ck250 has {len(reads)} whole words after {DESER_FROM * 1e9:g} ns")
    period = np.diff(falls)
    if np.any(np.abs(period - 8 * Q_UI) > 0.05 * 8 * Q_UI):
        raise LibertyError(f"ck250 falls {period * 1e9} ns apart, expected {8 * Q_UI * 1e9:g} ns")
    words = [[measure.sample_bits(t, w[f"v(q{p})"], [tr], mid)[0] for p in range(PINS)]
             for tr in reads]
    # word m's first bit was decided in the word before its ck250 fall, by S0
    k_first = int(round((falls[0] - Q_FIRST_DECISION) / Q_UI)) - 2 * PINS
    hits = [off for off in range(max(0, k_first), k_first + 2 * PINS)
            if off + PINS * len(words) <= len(bits)
            and all(words[m] == bits[off + PINS * m: off + PINS * (m + 1)] for m in range(len(words)))]
    if len(hits) != 1:
        raise LibertyError(f"the {len(words)} words on q match the stream at {len(hits)} "
                           f"offsets {hits}, expected one")
    return falls, hits[0]


def stream_arcs(w: dict, vdd: float, bits: list[int], before: float = 1e-9,
                after: float = 1e-9) -> tuple[list[Arc], float]:
    """Each q pin's latest rise and fall after ck250's fall over a stream, and the earliest
    crossing of any q near a fall (s, from the fall).  q7 can cross more than once a word:
    the word latch passes S1's earlier bit before its last one, so q7 is settled only at
    its last crossing, which is the one measured.  Every pin must both rise and fall."""
    falls, _ = stream_words(w, vdd, bits)
    t = w["time"]
    mid = DELAY_LEVEL * vdd
    arcs = []
    earliest = math.inf
    for p in range(PINS):
        v = w[f"v(q{p})"]
        both = measure.crossings(t, v, mid, "both")
        rises = measure.crossings(t, v, mid, "rise")
        pairs = []
        for tf in falls:
            near = both[(both >= tf - before) & (both <= tf + after)]
            if near.size == 0:
                continue
            t50 = float(near[-1])
            sense = "rise" if np.any(np.isclose(rises, t50, rtol=0, atol=1e-15)) else "fall"
            pairs.append((Edge(sense, t50, slew_at(t, v, vdd, sense, t50)), t50 - tf))
            earliest = min(earliest, float(near[0]) - tf)
        arcs.append(arc_from_edges(pairs, f"q{p} from ck250"))
    return arcs, earliest


def reference_stim(vdd: float) -> str:
    """Data that changes well inside c4's low phase: the reference words on T1..T4."""
    out = ["* reference words, changed in c4's low phase"]
    for pin in range(PINS):
        ev = [(REFERENCE_EDGE + C4_PERIOD * k, int(REFERENCE_WORDS[k - 1][pin])) for k in range(1, 5)]
        ev.append((REFERENCE_EDGE + C4_PERIOD * 5, 0))
        out.append(pwl_source(pin, ev, vdd))
    return "\n".join(out)


def probe_stim(rises, probes: list[dict[str, float]], vdd: float) -> str:
    """Setup of a rise on T1, of a fall on T2, hold against a rise on T3 and a fall on T4."""
    out = ["* capture probes: setup rise T1, setup fall T2, hold rise T3, hold fall T4"]
    for pin, p in enumerate(probes):
        ev = [(rises[1] - p["setup_rise"], 1), (rises[2] - p["setup_fall"], 0),
              (rises[3] + p["hold_rise"], 1), (rises[4] + p["hold_fall"], 0)]
        out.append(pwl_source(pin, ev, vdd))
    return "\n".join(out)


# what each test must capture, and on which cycle
TEST_CYCLE = {"setup_rise": (1, "1"), "setup_fall": (2, "0"), "hold_rise": (3, "0"),
              "hold_fall": (4, "1")}


def probe_results(w: dict, vdd: float, latency: int) -> tuple[dict, dict]:
    """Pass or fail of each (pin, test), and the offset it really had at the pins:
    c4 rise less the data's 50 % time for setup, the reverse for hold."""
    t = w["time"]
    rises = c4_rises(w, vdd)
    words = captured_words(w, vdd, rises, latency, range(1, 5))
    passed, offsets = {}, {}
    for pin in range(PINS):
        for test, (k, want) in TEST_CYCLE.items():
            sense = "rise" if test.endswith("rise") else "fall"
            lo = rises[k - 1] + C4_PERIOD / 2 if test.startswith("setup") else rises[k] - 1.2e-9
            hi = rises[k] + 1.2e-9 if test.startswith("setup") else rises[k] + C4_PERIOD / 2
            td = crossing(t, w[f"v(d{pin})"], DELAY_LEVEL * vdd, sense, lo, hi)
            passed[pin, test] = words[k][pin] == want
            offsets[pin, test] = rises[k] - td if test.startswith("setup") else td - rises[k]
    return passed, offsets


def input_capacitance(w: dict, vdd: float) -> list[tuple[float, float]]:
    """(rise, fall) charge over swing of each d pin on the reference run's edges, in fF."""
    t = w["time"]
    caps = []
    for pin in range(PINS):
        v = w[f"v(d{pin})"]
        i_in = -w[f"i(vd{pin})"]
        rise, fall = [], []
        for k in range(1, 6):
            tc = REFERENCE_EDGE + C4_PERIOD * k
            near = measure.crossings(t, v, DELAY_LEVEL * vdd, "both")
            if not np.any(np.abs(near - tc) < DATA_RAMP):
                continue
            c = charge_capacitance_ff(t, i_in, v, tc + CAP_WINDOW[0], tc + CAP_WINDOW[1])
            (rise if v[np.searchsorted(t, tc + CAP_WINDOW[1])] > vdd / 2 else fall).append(c)
        caps.append((worst(rise, f"d{pin} rising charge"), worst(fall, f"d{pin} falling charge")))
    return caps


def settings_stim() -> str:
    """One ideal source a setting: low, a rise at the start of its slot, a fall half a slot on."""
    out = ["* settings: one at a time, in slots of "
           f"{SETTING_SLOT * 1e9:g} ns"]
    for k, pin in enumerate(SETTINGS):
        rise = SETTING_FIRST + k * SETTING_SLOT
        fall = rise + SETTING_SLOT / 2
        points = [(0, "0"), (rise - DATA_RAMP / 2, "0"), (rise + DATA_RAMP / 2, "{vdd}"),
                  (fall - DATA_RAMP / 2, "{vdd}"), (fall + DATA_RAMP / 2, "0")]
        body = " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points)
        out.append(f"V{pin} {pin} 0 PWL({body})")
    return "\n".join(out)


def settings_capacitance(w: dict, vdd: float) -> dict[str, tuple[float, float]]:
    """(rise, fall) charge over swing of every setting on its own slot's edges, in fF."""
    t = w["time"]
    caps = {}
    for k, pin in enumerate(SETTINGS):
        v, i_in = w[f"v({pin})"], -w[f"i(v{pin})"]
        pair = []
        for edge in (SETTING_FIRST + k * SETTING_SLOT, SETTING_FIRST + (k + 0.5) * SETTING_SLOT):
            near = measure.crossings(t, v, DELAY_LEVEL * vdd, "both")
            if not np.any(np.abs(near - edge) < DATA_RAMP):
                raise LibertyError(f"{pin}: no edge at {edge * 1e9:.2f} ns")
            after = float(np.interp(edge + SETTING_WINDOW[1], t, v))
            pair.append((after > vdd / 2, charge_capacitance_ff(
                t, i_in, v, edge + SETTING_WINDOW[0], edge + SETTING_WINDOW[1])))
        if [up for up, _ in pair] != [True, False]:
            raise LibertyError(f"{pin}: expected a rise and then a fall in its slot")
        caps[pin] = (pair[0][1], pair[1][1])
    return caps


@dataclass
class Bracket:
    fail: float
    passes: float
    offset: float | None = None     # the offset measured on the passing probe
    seen_pass: bool = False
    seen_fail: bool = False

    def probe(self) -> float:
        return (self.fail + self.passes) / 2

    def record(self, x: float, ok: bool, offset: float) -> None:
        if ok:
            self.passes, self.offset, self.seen_pass = x, offset, True
        else:
            self.fail, self.seen_fail = x, True

    def result(self, name: str) -> float:
        if not (self.seen_pass and self.seen_fail):
            raise LibertyError(f"{name}: the search range holds no "
                               f"{'pass' if not self.seen_pass else 'fail'}")
        return self.offset


def bisect(simulate, steps: int = STEPS, ranges=None, say=print) -> dict:
    """Bisect every (pin, test) at once; simulate(probes) returns (passed, offsets)."""
    ranges = ranges or RANGES
    brackets = {(pin, test): Bracket(*ranges[test]) for pin in range(PINS) for test in TESTS}
    for step in range(steps):
        probes = [{test: brackets[pin, test].probe() for test in TESTS} for pin in range(PINS)]
        passed, offsets = simulate(probes, step)
        for key, b in brackets.items():
            b.record(probes[key[0]][key[1]], passed[key], offsets[key])
        say(f"  step {step + 1}/{steps}: {sum(passed.values())} of {len(passed)} probes pass")
    return {key: b.result(f"d{key[0]} {key[1]}") for key, b in brackets.items()}


# --------------------------------------------------------------------------
# Area while only the delay line is drawn

# the drawn delay line's outline (signoff run signoff/delay_line.toml)
DRAWN_DL_UM = (287.2, 93.1)
# the leaves beside the delay line and how many the macro holds
LEAF_COUNTS = {"tx_clkgen": 1, "tx_ser": 1, "tx_drv": 6, "pad_esd": 6, "rx_strobe": 1,
               "sampler": 2, "vref": 1, "deser": 1}
DIFFUSION_UM = 0.29            # source and drain beyond the gate, each side
RESISTOR_FILL = 0.5            # poly resistor arrays: heads, spacing and their own routing


@dataclass(frozen=True)
class DeviceArea:
    active_um2: float           # MOS (W by L plus diffusion) and MIM
    resistor_um2: float


def _instance_params(tokens: list[str]) -> tuple[str, dict]:
    first = next((i for i, x in enumerate(tokens) if "=" in x), len(tokens))
    params = {}
    for x in tokens[first:]:
        if "=" in x:
            key, value = x.split("=", 1)
            params[key.lower()] = value.strip("'")
    return tokens[first - 1], params


def _value(params: dict, key: str, default: str | None = None) -> float:
    text = params.get(key, default)
    try:
        return float(text)
    except (TypeError, ValueError):
        raise LibertyError(f"device parameter {key}={text!r} is not a number") from None


def device_area(text: str, cell: str) -> DeviceArea:
    """Summed device area of a cell in a SPICE netlist, through its own subcircuits."""
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    bodies, current = {}, None
    for ln in lines:
        tokens = ln.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            current = tokens[1]
            bodies[current] = []
        elif word == ".ends":
            current = None
        elif current and word.startswith("x"):
            bodies[current].append(tokens)
    if cell not in bodies:
        raise LibertyError(f"no subcircuit {cell} in the netlist")

    def walk(name, depth=0):
        if depth > 20:
            raise LibertyError(f"subcircuit {name} nests too deep")
        active = resistor = 0.0
        for tokens in bodies[name]:
            model, params = _instance_params(tokens)
            m = _value(params, "m", "1") * _value(params, "mult", "1")
            if "fet" in model:
                active += m * _value(params, "w") * (_value(params, "l") + 2 * DIFFUSION_UM)
            elif "cap_mim" in model:
                active += m * _value(params, "w") * _value(params, "l") * _value(params, "mf", "1")
            elif "res_high" in model or "res_xhigh" in model:
                resistor += m * _value(params, "w") * _value(params, "l")
            elif model in bodies:
                inner = walk(model, depth + 1)
                active += m * inner.active_um2
                resistor += m * inner.resistor_um2
            elif not model.startswith("sky130_fd_pr__"):
                raise LibertyError(f"{tokens[0]} in {name}: no subcircuit {model} in the netlist")
        return DeviceArea(active, resistor)

    return walk(cell)


@dataclass(frozen=True)
class Area:
    total_um2: float
    drawn_um2: float
    fill: float                 # the drawn delay line's device area over its outline
    leaves: DeviceArea


def macro_area(netlists: dict[str, Path] | None = None) -> Area:
    """The drawn delay line's outline, and every other leaf's device area at the fill
    that the drawn line reached (resistor arrays at RESISTOR_FILL)."""
    netlists = netlists or {c: spice.cell_netlist(c) for c in LEAF_COUNTS}
    schematic = netlists.get("delay_line", ROOT / "spice" / "delay_line.sp")
    line = device_area(schematic.read_text(), "delay_line")
    drawn = DRAWN_DL_UM[0] * DRAWN_DL_UM[1]
    fill = (line.active_um2 + line.resistor_um2) / drawn
    active = resistor = 0.0
    for cell, count in LEAF_COUNTS.items():
        if not netlists[cell].is_file():
            raise LibertyError(f"no netlist {netlists[cell]} (run make netlists)")
        a = device_area(netlists[cell].read_text(), cell)
        active += count * a.active_um2
        resistor += count * a.resistor_um2
    total = drawn + active / fill + resistor / RESISTOR_FILL
    return Area(total, drawn, fill, DeviceArea(active, resistor))


# --------------------------------------------------------------------------
# Runs


@dataclass
class Runner:
    corner: spice.Corner
    folder: Path
    say: object = print
    cpu_s: float = 0.0

    header: Path | None = None      # signoff's header in place of the generated one

    def run(self, deck: str, name: str, stim: str, cells: list[Path] | None = None) -> dict:
        """One ngspice run of a deck in benches/liberty with its stim.sp; its waveforms."""
        rd = self.folder / name
        rd.mkdir(parents=True, exist_ok=True)
        for stale in rd.glob("*.txt"):
            stale.unlink()
        head = self.header or self.folder / "header.spice"
        if not head.exists():
            head.write_text(spice.header(self.corner))
        if cells is None:
            cells = [spice.cell_netlist(c) for c in ("tx_clkgen", "tx_ser", "deser")]
        for c in cells:
            if not c.is_file():
                raise LibertyError(f"no netlist {c} (run make netlists)")
        (rd / "stim.sp").write_text(stim + "\n")
        (rd / "run.sp").write_text(spice.compose((DECKS / deck).read_text(), head, cells))
        (rd / ".spiceinit").write_text(spice.spiceinit())
        env = dict(os.environ, SPICE_USERINIT_DIR=str(rd), PDK="sky130A")
        with open(rd / "run.log", "w") as log, cores.core():
            try:
                proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=rd, stdout=log,
                                        stderr=subprocess.STDOUT, env=env)
            except OSError as e:
                raise LibertyError(f"ngspice did not start: {e}") from e
            _, status, usage = os.wait4(proc.pid, 0)
        cpu = usage.ru_utime + usage.ru_stime
        self.cpu_s += cpu
        code = os.waitstatus_to_exitcode(status)
        bad = spice.log_errors((rd / "run.log").read_text(errors="replace"))
        if code != 0 or bad:
            raise LibertyError(f"ngspice failed on {deck} at {self.corner.name} "
                               f"(exit {code}, see {rd / 'run.log'}): " + "; ".join(bad[:3]))
        self.say(f"{self.corner.name} {name}: {cpu:.1f} CPU s")
        return measure.read_wrdata(rd / (Path(deck).stem + ".txt"))


@dataclass
class Library:
    """One corner's figures in Liberty units (ns, fF)."""
    corner: spice.Corner
    loads_ff: tuple
    ck_cap_ff: dict                 # pin: (rise, fall)
    d_cap_ff: list                  # per pin: (rise, fall)
    constraints_ns: dict            # (pin, test): value
    q_arcs: list                    # per pin: list of Arc (ns) per load
    clock_arcs: dict                # "c4", "cw": list of Arc (ns) per load
    settings_cap_ff: dict           # pin: (rise, fall)
    area: "Area"
    notes: dict = field(default_factory=dict)


def _ns(a: Arc) -> Arc:
    return Arc(*(x * 1e9 for x in (a.cell_rise, a.cell_fall, a.rise_transition, a.fall_transition)))


def characterise(corner: spice.Corner, folder: Path, say=print) -> tuple[Library, float]:
    """Every run of one corner; the library and the CPU seconds spent."""
    r = Runner(corner, folder, say)
    vdd = corner.vdd

    # reference capture: c4 edges, q latency, d charge
    w = r.run("capture.sp", "capture_ref", reference_stim(vdd))
    supply(w, "v(vdd_ser)", vdd)
    rises = c4_rises(w, vdd)
    expected = {k: REFERENCE_WORDS[k - 1] for k in range(1, 5)}
    latency = find_latency(w, vdd, rises, expected)
    d_cap = input_capacitance(w, vdd)
    say(f"{corner.name} capture latency {latency} UI after the first qs_t edge past c4")

    # setup and hold by bisection
    def simulate(probes, step):
        wp = r.run("capture.sp", f"capture_{step + 1}", probe_stim(rises, probes, vdd))
        return probe_results(wp, vdd, latency)
    found = bisect(simulate, say=say)

    # c4 and cw against load, ck_p and ck_n charge
    clock = {"c4": [], "cw": []}
    ck_cap = {}
    for n, load in enumerate(LOADS_FF):
        wc = r.run("clock_arcs.sp", f"clock_{n}", f".param load={load:g}f")
        supply(wc, "v(vdd_clk)", vdd)
        for pin, node in (("c4", "v(c4a)"), ("cw", "v(cwb)")):
            arc = divided_clock_arc(wc, "v(ck_p)", node, vdd, STRIDES[pin], skip=SKIP[pin])
            clock[pin].append(_ns(arc))
        if n == 0:
            ck_cap = clock_input_capacitance(wc, vdd)

    # q against load, from ck250 falling, on rx's samplers with the view's drive
    q_arcs = [[] for _ in range(PINS)]
    q_earliest = math.inf
    for n, load in enumerate(LOADS_FF):
        arcs, first = q_stream_arcs(r, load, VIEW_DRIVE, f"deser_{n}")
        q_earliest = min(q_earliest, first)
        for pin, arc in enumerate(arcs):
            q_arcs[pin].append(_ns(arc))

    # settings on the whole macro
    settings = measure_settings(r)

    lib = Library(corner, LOADS_FF, ck_cap, d_cap,
                  {key: v * 1e9 for key, v in found.items()}, q_arcs, clock, settings,
                  macro_area(), {"latency_ui": latency, "q_earliest_ns": q_earliest * 1e9})
    return lib, r.cpu_s


def q_stream_arcs(r: Runner, load_ff: float, drive: StreamDrive, name: str,
                  netlist: Path | None = None) -> tuple[list[Arc], float]:
    """Each q pin's latest edges after ck250's fall on rx's samplers and deser, PRBS7 at
    dq_in, `load_ff` on every q (the leaves from the build, or from the macro's netlist),
    and q's earliest crossing (stream_arcs)."""
    cells = [netlist] if netlist else [spice.cell_netlist(c) for c in ("sampler", "deser")]
    w = r.run("deser_q.sp", name, stream_stim(r.corner.vdd, load_ff, drive), cells)
    supply(w, "v(vdd)", r.corner.vdd)
    return stream_arcs(w, r.corner.vdd, prbs.prbs7(Q_BITS))


def measure_settings(r: Runner, netlist: Path | None = None) -> dict:
    """The settings' charge on the macro's netlist (spice/wendqs_lane.sp unless given)."""
    w = r.run("settings.sp", "settings", settings_stim(), [netlist or MACRO_NETLIST])
    supply(w, "v(VDD_RX)", r.corner.vdd)
    return settings_capacitance(w, r.corner.vdd)


def clock_input_capacitance(w: dict, vdd: float) -> dict:
    """(rise, fall) charge over swing of ck_p and ck_n, on their edges near 9 ns, in fF."""
    t = w["time"]
    out = {}
    for pin in ("ck_p", "ck_n"):
        v, i_in = w[f"v({pin})"], -w[f"i(v{pin.replace('_', '')})"]
        caps = {}
        for tc in (9.0e-9, 9.5e-9):
            c = charge_capacitance_ff(t, i_in, v, tc - 0.1e-9, tc + 0.4e-9)
            caps["rise" if np.interp(tc + 0.4e-9, t, v) > vdd / 2 else "fall"] = c
        if set(caps) != {"rise", "fall"}:
            raise LibertyError(f"{pin}: no rising and falling edge at 9 and 9.5 ns")
        out[pin] = (caps["rise"], caps["fall"])
    return out


# --------------------------------------------------------------------------
# Writer


def _num(x: float) -> str:
    x = round(float(x), 4)
    if not math.isfinite(x):
        raise LibertyError(f"value {x} is not finite")
    return f"{x + 0.0:.4f}"


def _row(values) -> str:
    return '"' + ", ".join(_num(x) for x in values) + '"'


def condition_name(c: spice.Corner) -> str:
    t = f"{'m' if c.temp < 0 else ''}{abs(c.temp):g}c"
    return f"{c.name}_{c.vdd:.2f}v_{t}".replace(".", "p")


def _table(kind: str, values, ind: str) -> list[str]:
    return [f"{ind}{kind} (wendqs_load) {{", f"{ind}  values ({_row(values)});", f"{ind}}}"]


def _arc_group(related: str, timing_type: str, arcs: list[Arc], ind: str) -> list[str]:
    lines = [f"{ind}timing () {{", f'{ind}  related_pin : "{related}";',
             f"{ind}  timing_type : {timing_type};"]
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        lines += _table(kind, [getattr(a, kind) for a in arcs], ind + "  ")
    return lines + [f"{ind}}}"]


def write_library(lib: Library) -> str:
    """The corner's Liberty file."""
    c = lib.corner
    cond = condition_name(c)
    loads = ", ".join(_num(x) for x in lib.loads_ff)
    ind = "    "
    out = [
        f"/* wendqs_{c.name}.lib, written by {GENERATOR}: {COMMAND} */",
        f"/* Corner {c.name}: {c.vdd:.2f} V, {c.temp:g} C, transistor netlists in ngspice: "
        f"tx_clkgen and tx_ser for the d and clock arcs, two samplers and deser for q, "
        f"the whole macro for the settings. */",
        f"library (wendqs_{c.name}) {{",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  leakage_power_unit : "1nW";',
        '  pulling_resistance_unit : "1kohm";',
        "  capacitive_load_unit (1, ff);",
        f"  slew_lower_threshold_pct_rise : {SLEW_LOW * 100:.0f};",
        f"  slew_upper_threshold_pct_rise : {SLEW_HIGH * 100:.0f};",
        f"  slew_lower_threshold_pct_fall : {SLEW_LOW * 100:.0f};",
        f"  slew_upper_threshold_pct_fall : {SLEW_HIGH * 100:.0f};",
        f"  input_threshold_pct_rise : {DELAY_LEVEL * 100:.0f};",
        f"  input_threshold_pct_fall : {DELAY_LEVEL * 100:.0f};",
        f"  output_threshold_pct_rise : {DELAY_LEVEL * 100:.0f};",
        f"  output_threshold_pct_fall : {DELAY_LEVEL * 100:.0f};",
        "  nom_process : 1;",
        f"  nom_voltage : {c.vdd:.2f};",
        f"  nom_temperature : {c.temp:g};",
        f"  operating_conditions ({cond}) {{",
        "    process : 1;",
        f"    voltage : {c.vdd:.2f};",
        f"    temperature : {c.temp:g};",
        "    tree_type : balanced_tree;",
        "  }",
        f"  default_operating_conditions : {cond};",
        "  lu_table_template (wendqs_load) {",
        "    variable_1 : total_output_net_capacitance;",
        f'    index_1 ("{loads}");',
        "  }",
    ]
    out += [f"  voltage_map ({name}, {c.vdd:.2f});" for name in SUPPLIES]
    out += [f"  voltage_map ({GROUND}, 0);"]
    out += ["  /* the earliest crossing of any q after ck250's fall, for a hold check */",
            "  define (q_earliest_delay, cell, float);"]
    if "q_earliest_ns" not in lib.notes:
        raise LibertyError("the library has no earliest q crossing")
    a = lib.area
    out += [
        f"  cell ({CELL}) {{",
        f"    /* Area estimate while only the delay line is drawn (um2): the drawn line's outline,",
        f"       {DRAWN_DL_UM[0]:g} x {DRAWN_DL_UM[1]:g} um ({a.drawn_um2:.0f}), plus the other leaves' "
        f"MOS and MIM area ({a.leaves.active_um2:.0f})",
        f"       over the fill that the drawn line reaches ({a.fill:.3f}), plus their poly "
        f"resistors ({a.leaves.resistor_um2:.0f})",
        f"       at a fill of {RESISTOR_FILL:g}. The pads' bump landings sit over the circuits on "
        f"their own shield. */",
        f"    area : {a.total_um2:.1f};",
        "    dont_touch : true;",
        "    dont_use : true;",
        "    /* q7 can cross twice in a word: deser's word latch passes S1's earlier bit as it",
        "       opens and the word's last bit when S1 decides it.  Any q first crosses this long",
        "       after ck250's fall (ns, negative: before it), at any load; the q tables give the",
        "       settled edges. */",
        f"    q_earliest_delay : {_num(lib.notes['q_earliest_ns'])};",
    ]

    # supplies
    for name in SUPPLIES + (GROUND,):
        kind = "primary_ground" if name == GROUND else "primary_power"
        out += [f"{ind}pg_pin ({name}) {{", f"{ind}  voltage_name : {name};",
                f"{ind}  pg_type : {kind};", f"{ind}}}"]

    # clock inputs
    for pin in ("ck_p", "ck_n"):
        rise, fall = lib.ck_cap_ff[pin]
        out += [*_pin(pin, ind), f"{ind}  direction : input;", f"{ind}  clock : true;",
                f"{ind}  capacitance : {_num((rise + fall) / 2)};",
                f"{ind}  rise_capacitance : {_num(rise)};",
                f"{ind}  fall_capacitance : {_num(fall)};", f"{ind}}}"]

    # divided clocks
    out += [f"{ind}/* c4 and ck250 are inout only because OpenSTA warns on a timing group whose",
            f"{ind}   related pin is an output; the macro drives both and takes nothing in. */",
            *_pin("c4", ind), f"{ind}  direction : inout;", f"{ind}  clock : true;",
            f"{ind}  capacitance : 0;"]
    out += _arc_group("ck_p", "rising_edge", lib.clock_arcs["c4"], ind + "  ")
    out += [f"{ind}}}", *_pin("cw", ind), f"{ind}  direction : output;", f"{ind}  clock : true;"]
    out += _arc_group("ck_p", "rising_edge", lib.clock_arcs["cw"], ind + "  ")
    out += [f"{ind}}}",
            f"{ind}/* ck250 comes from the strobe through the RX; it has no arc from ck_p. */",
            *_pin("ck250", ind), f"{ind}  direction : inout;", f"{ind}  clock : true;",
            f"{ind}  capacitance : 0;", f"{ind}}}"]

    # word inputs
    for pin in range(PINS):
        rise, fall = lib.d_cap_ff[pin]
        k = lib.constraints_ns
        out += [*_pin(f"d{pin}", ind), f"{ind}  direction : input;",
                f"{ind}  capacitance : {_num((rise + fall) / 2)};",
                f"{ind}  rise_capacitance : {_num(rise)};",
                f"{ind}  fall_capacitance : {_num(fall)};"]
        for check in ("setup", "hold"):
            out += [f"{ind}  timing () {{", f'{ind}    related_pin : "c4";',
                    f"{ind}    timing_type : {check}_rising;",
                    f"{ind}    rise_constraint (scalar) {{",
                    f'{ind}      values ("{_num(k[pin, check + "_rise"])}");', f"{ind}    }}",
                    f"{ind}    fall_constraint (scalar) {{",
                    f'{ind}      values ("{_num(k[pin, check + "_fall"])}");', f"{ind}    }}",
                    f"{ind}  }}"]
        out.append(f"{ind}}}")

    # word outputs
    out += [f"{ind}/* q: the latest edge of each pin over about 30 words of PRBS7 through rx's two",
            f"{ind}   samplers and deser, dq_in {VIEW_DRIVE.swing * 1e3:.0f} mV either side of the taps, "
            f"cksb rising through a",
            f"{ind}   {VIEW_DRIVE.ckb_ramp * 1e12:.0f} ps ramp and cks through {VIEW_DRIVE.ck_ramp * 1e12:.0f} ps: "
            f"q7, which S1's last bit sets, comes latest. */"]
    for pin in range(PINS):
        out += [*_pin(f"q{pin}", ind), f"{ind}  direction : output;"]
        out += _arc_group("ck250", "falling_edge", lib.q_arcs[pin], ind + "  ")
        out.append(f"{ind}}}")

    # settings: static levels, no arc
    for pin in SETTINGS:
        rise, fall = lib.settings_cap_ff[pin]
        out += [*_pin(pin, ind), f"{ind}  direction : input;",
                f"{ind}  capacitance : {_num((rise + fall) / 2)};",
                f"{ind}  rise_capacitance : {_num(rise)};",
                f"{ind}  fall_capacitance : {_num(fall)};", f"{ind}}}"]

    # pads
    for pin in PADS:
        out += [*_pin(pin, ind), f"{ind}  direction : inout;", f"{ind}  is_analog : true;",
                f"{ind}}}"]
    out += ["  }", "}"]
    return "\n".join(out) + "\n"


def _pin(name: str, ind: str) -> list[str]:
    """A pin group's opening, with the supply and ground it sits on."""
    if name not in SIGNAL_PINS:
        raise LibertyError(f"pin {name} is not a pin of the macro")
    return [f"{ind}pin ({name}) {{", f"{ind}  related_power_pin : {SIGNAL_PINS[name]};",
            f"{ind}  related_ground_pin : {GROUND};"]


# --------------------------------------------------------------------------
# Verilog view


def direction(pin: str) -> str:
    if pin in PADS or pin in ("c4", "ck250"):
        return "inout"
    if pin == "cw" or re.fullmatch(r"q\d", pin):
        return "output"
    return "input"


def table_range(text: str, pin: str, kind: str) -> tuple[float, float]:
    """Smallest and largest entry of one arc table of the macro's pin in a Liberty text."""
    timing = parse(text).one("cell", CELL).one("pin", pin).one("timing")
    values = numbers(timing.one(kind).complex["values"][0][0])
    return min(values), max(values)


def write_verilog(texts: dict[str, str]) -> str:
    """The macro's Verilog view from every corner's Liberty text: every pin, supplies
    behind USE_POWER_PINS, no function, and each arc's delay as min:typ:max."""
    if set(texts) != set(spice.CORNERS):
        raise LibertyError(f"the Verilog view needs the libraries of {', '.join(spice.CORNERS)}")
    out = [f"// wendqs lane macro, written by {GENERATOR}: {COMMAND}", "`timescale 1ns / 1ps", "",
           "(* blackbox *)", f"module {CELL} (", "`ifdef USE_POWER_PINS"]
    out += [f"    inout  {name}," for name in SUPPLIES + (GROUND,)]
    out.append("`endif")
    names = list(SIGNAL_PINS)
    for n, pin in enumerate(names):
        if pin == "dq_rx":
            out.append("")
        out.append(f"    {direction(pin):6s} {pin}{',' if n < len(names) - 1 else ''}")

    # the middle of each corner's table, as ff:tt:ss
    out += [");", "", "    specify"]
    for related, pins in (("ck_p", ("c4", "cw")), ("ck250", tuple(f"q{i}" for i in range(PINS)))):
        for pin in pins:
            delays = []
            for kind in ("cell_rise", "cell_fall"):
                mids = [sum(table_range(texts[c], pin, kind)) / 2 for c in ("ff", "tt", "ss")]
                delays.append(":".join(f"{x:.3f}" for x in mids))
            out.append(f"        ({related} => {pin}) = ({delays[0]}, {delays[1]});")
    out += ["    endspecify", "endmodule"]
    return "\n".join(out) + "\n"


# --------------------------------------------------------------------------
# Reader (enough of Liberty for this project's files)


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)      # simple attributes, quotes removed
    complex: dict = field(default_factory=dict)    # name: list of argument lists
    groups: list = field(default_factory=list)

    def find(self, kind: str, *args) -> list:
        return [g for g in self.groups if g.kind == kind and (not args or list(args) == g.args)]

    def one(self, kind: str, *args) -> "Group":
        hits = self.find(kind, *args)
        if len(hits) != 1:
            raise LibertyError(f"{len(hits)} groups {kind}{tuple(args)} in {self.kind}, expected one")
        return hits[0]


TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def _tokens(text: str) -> list[str]:
    out, pos = [], 0
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise LibertyError(f"unreadable text at character {pos}: {text[pos:pos + 20]!r}")
        s = m.group(0)
        pos = m.end()
        if s.isspace() or s.startswith(("/*", "//", "\\")):
            continue
        out.append(s)
    return out


def _unquote(s: str) -> str:
    return s[1:-1] if s.startswith('"') else s


def parse(text: str) -> Group:
    """The library group of a Liberty text; anything malformed raises LibertyError."""
    toks = _tokens(text)
    pos = 0

    def expect(s):
        nonlocal pos
        if pos >= len(toks) or toks[pos] != s:
            got = toks[pos] if pos < len(toks) else "end of file"
            raise LibertyError(f"expected {s!r}, got {got!r}")
        pos += 1

    def body(group: Group):
        nonlocal pos
        while True:
            if pos >= len(toks):
                raise LibertyError(f"group {group.kind} is not closed")
            if toks[pos] == "}":
                pos += 1
                return
            name = toks[pos]
            if name in "(){}:;,":
                raise LibertyError(f"unexpected {name!r} in {group.kind}")
            pos += 1
            if pos < len(toks) and toks[pos] == ":":
                pos += 1
                if pos >= len(toks) or toks[pos] in "(){}:;,":
                    raise LibertyError(f"attribute {name} has no value")
                group.attrs[name] = _unquote(toks[pos])
                pos += 1
                expect(";")
                continue
            expect("(")
            args = []
            while pos < len(toks) and toks[pos] != ")":
                if toks[pos] != ",":
                    if toks[pos] in "(){}:;":
                        raise LibertyError(f"unexpected {toks[pos]!r} in the arguments of {name}")
                    args.append(_unquote(toks[pos]))
                pos += 1
            expect(")")
            if pos < len(toks) and toks[pos] == "{":
                pos += 1
                child = Group(name, args)
                body(child)
                group.groups.append(child)
            else:
                expect(";")
                group.complex.setdefault(name, []).append(args)

    if len(toks) < 4 or toks[0] != "library":
        raise LibertyError("the text does not start with a library group")
    pos = 1
    expect("(")
    name = _unquote(toks[pos])
    pos += 1
    expect(")")
    expect("{")
    lib = Group("library", [name])
    body(lib)
    if pos != len(toks):
        raise LibertyError(f"text after the library group: {toks[pos]!r}")
    return lib


def numbers(s: str) -> list[float]:
    """The numbers of a values or index string."""
    try:
        return [float(x) for x in s.split(",")]
    except ValueError as e:
        raise LibertyError(f"not a list of numbers: {s!r}") from e


# --------------------------------------------------------------------------
# Main


def summary(lib: Library) -> list[str]:
    c = lib.corner.name
    k = lib.constraints_ns
    lines = []
    for check in ("setup", "hold"):
        for sense in ("rise", "fall"):
            vals = [k[p, f"{check}_{sense}"] * 1e3 for p in range(PINS)]
            lines.append(f"{c} d {check} {sense}: {min(vals):.1f} to {max(vals):.1f} ps over d0..d7")
    for kind in ("cell_rise", "cell_fall"):
        vals = [getattr(a, kind) * 1e3 for arcs in lib.q_arcs for a in arcs]
        lines.append(f"{c} q {kind} from ck250 fall: {min(vals):.1f} to {max(vals):.1f} ps "
                     f"({lib.loads_ff[0]:g} to {lib.loads_ff[-1]:g} fF)")
    if "q_earliest_ns" in lib.notes:
        lines.append(f"{c} q first crosses {lib.notes['q_earliest_ns'] * 1e3:.1f} ps from ck250 fall "
                     f"(earliest crossing of any q at any load)")
    for pin in ("c4", "cw"):
        arcs = lib.clock_arcs[pin]
        lines.append(f"{c} {pin} from ck_p rise: rise {arcs[0].cell_rise * 1e3:.1f} to "
                     f"{arcs[-1].cell_rise * 1e3:.1f} ps, fall {arcs[0].cell_fall * 1e3:.1f} to "
                     f"{arcs[-1].cell_fall * 1e3:.1f} ps")
    groups = {}
    for pin, pair in lib.settings_cap_ff.items():
        groups.setdefault(re.sub(r"\d+$", "", pin), []).extend(pair)
    for group, vals in groups.items():
        lines.append(f"{c} {group} capacitance {min(vals):.2f} to {max(vals):.2f} fF")
    lines.append(f"{c} area {lib.area.total_um2:.0f} um2")
    caps = [x for pair in lib.d_cap_ff for x in pair]
    lines.append(f"{c} d capacitance {min(caps):.2f} to {max(caps):.2f} fF; ck_p "
                 f"{lib.ck_cap_ff['ck_p'][0]:.2f}/{lib.ck_cap_ff['ck_p'][1]:.2f} fF, ck_n "
                 f"{lib.ck_cap_ff['ck_n'][0]:.2f}/{lib.ck_cap_ff['ck_n'][1]:.2f} fF (rise/fall)")
    return lines


def library_settings(text: str) -> dict[str, tuple[float, float]]:
    """(rise, fall) capacitance of every setting in a Liberty file's macro, in fF."""
    cell = parse(text).one("cell", CELL)
    caps = {}
    for pin in SETTINGS:
        group = cell.one("pin", pin)
        try:
            caps[pin] = (float(group.attrs["rise_capacitance"]), float(group.attrs["fall_capacitance"]))
        except (KeyError, ValueError) as e:
            raise LibertyError(f"pin {pin}: no readable rise and fall capacitance") from e
    return caps


def library_q_delays(text: str, load_ff: float) -> list[tuple[float, float]]:
    """(cell_rise, cell_fall) of each q pin's arc from ck250 at one load of a Liberty file,
    in s; the load must be a point of the tables' index."""
    lib = parse(text)
    index = numbers(lib.one("lu_table_template", "wendqs_load").complex["index_1"][0][0])
    hits = [n for n, x in enumerate(index) if abs(x - load_ff) < 1e-6]
    if len(hits) != 1:
        raise LibertyError(f"{load_ff:g} fF is not a point of the load index {index}")
    cell = lib.one("cell", CELL)
    out = []
    for pin in range(PINS):
        timing = cell.one("pin", f"q{pin}").one("timing")
        if timing.attrs.get("related_pin") != "ck250" or timing.attrs.get("timing_type") != "falling_edge":
            raise LibertyError(f"q{pin}: its arc is not from ck250's falling edge")
        pair = []
        for kind in ("cell_rise", "cell_fall"):
            row = numbers(timing.one(kind).complex["values"][0][0])
            if len(row) != len(index):
                raise LibertyError(f"q{pin} {kind}: {len(row)} values for {len(index)} loads")
            pair.append(row[hits[0]] * 1e-9)
        out.append((pair[0], pair[1]))
    return out


def view_margin(view: list[tuple[float, float]], measured: list[Arc]) -> tuple[float, str]:
    """The least (view - measured) delay over every q pin and sense, in s, and where it is."""
    if len(view) != PINS or len(measured) != PINS:
        raise LibertyError(f"{len(view)} pins in the view and {len(measured)} measured, expected {PINS}")
    least, where = math.inf, ""
    for pin in range(PINS):
        for n, sense in enumerate(("rise", "fall")):
            got = measured[pin].cell_rise if n == 0 else measured[pin].cell_fall
            m = view[pin][n] - got
            if not math.isfinite(m):
                raise LibertyError(f"q{pin} {sense}: margin is not finite")
            if m < least:
                least, where = m, f"q{pin} {sense}"
    return least, where


def signoff_bench() -> tuple[spice.Corner, "Runner", Path, Path]:
    """A signoff bench command's corner, a runner on signoff's folder and header, signoff's
    netlist, and the committed Liberty file of the corner."""
    try:
        corner = spice.CORNERS[os.environ["SIGNOFF_CORNER"]]
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as e:
        raise LibertyError(f"{e} is not set: run through signoff") from None
    path = ROOT / "lib" / f"wendqs_{corner.name}.lib"
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    return corner, Runner(corner, folder, header=header), netlist, path


def check_q_stream() -> int:
    """signoff's q_stream bench: q's latest edges on rx's samplers and deser with the
    lane's drive, PRBS7 and 40 fF on every q, against the committed file of the corner."""
    corner, r, netlist, path = signoff_bench()
    view = library_q_delays(path.read_text(), Q_CHECK_LOAD_FF)
    measured, first = q_stream_arcs(r, Q_CHECK_LOAD_FF, LANE_DRIVE, "q_stream", netlist)
    for pin in range(PINS):
        a = measured[pin]
        print(f"{corner.name} q{pin} at {Q_CHECK_LOAD_FF:g} fF: stream {a.cell_rise * 1e12:.1f} / "
              f"{a.cell_fall * 1e12:.1f} ps, view {view[pin][0] * 1e12:.1f} / "
              f"{view[pin][1] * 1e12:.1f} ps (rise / fall)")
    margin, where = view_margin(view, measured)
    print(f"least margin of the view at {where}")
    print(f"q_view_margin_ps = {margin * 1e12:.2f}")
    print(f"q_latest_ps = {max(max(a.cell_rise, a.cell_fall) for a in measured) * 1e12:.2f}")
    print(f"q_view_latest_ps = {max(max(v) for v in view) * 1e12:.2f}")
    print(f"q_earliest_ps = {first * 1e12:.2f}")
    return 0


def settings_error_pct(library: dict, measured: dict) -> tuple[float, str]:
    """The largest difference of the file's settings capacitance from a run's, in % of
    the run's, and where it is."""
    worst_pct, where = -1.0, ""
    for pin in SETTINGS:
        if pin not in library or pin not in measured:
            raise LibertyError(f"setting {pin} is missing")
        for n, sense in enumerate(("rise", "fall")):
            if measured[pin][n] <= 0:
                raise LibertyError(f"{pin} {sense}: measured {measured[pin][n]:.3f} fF")
            pct = abs(library[pin][n] - measured[pin][n]) / measured[pin][n] * 100
            if pct > worst_pct:
                worst_pct, where = pct, f"{pin} {sense}"
    return worst_pct, where


def check_settings() -> int:
    """signoff's settings bench: the settings again on signoff's header and netlist,
    against the committed file of the corner."""
    corner, r, netlist, path = signoff_bench()
    library = library_settings(path.read_text())

    # measure on signoff's netlist
    measured = measure_settings(r, netlist)
    for pin in SETTINGS:
        print(f"{corner.name} {pin}: run {measured[pin][0]:.2f} / {measured[pin][1]:.2f} fF, "
              f"file {library[pin][0]:.2f} / {library[pin][1]:.2f} fF (rise / fall)")

    # compare with the file
    pct, where = settings_error_pct(library, measured)
    print(f"largest difference at {where}")
    print(f"setting_cap_error_pct = {pct:.3f}")
    print(f"setting_cap_max_ff = {max(max(x) for x in measured.values()):.3f}")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/liberty")
    ap.add_argument("--corners", default=",".join(spice.CORNERS))
    ap.add_argument("--jobs", type=int, default=MAX_RUNS, choices=range(1, MAX_RUNS + 1))
    ap.add_argument("--check-settings", action="store_true",
                    help="signoff's settings bench: measure again and compare with lib/")
    ap.add_argument("--check-q-stream", action="store_true",
                    help="signoff's q_stream bench: q on the lane's drive against lib/")
    args = ap.parse_args(argv)
    if args.check_settings:
        return check_settings()
    if args.check_q_stream:
        return check_q_stream()
    out = Path(args.out)
    if not out.is_absolute():
        out = ROOT / out
    names = args.corners.split(",")
    for n in names:
        if n not in spice.CORNERS:
            raise SystemExit(f"unknown corner {n!r}")
    out.mkdir(parents=True, exist_ok=True)

    # characterise the corners side by side
    started = time.time()
    print(f"liberty: {len(names)} corners, {args.jobs} at once, runs in {out / 'runs'}", flush=True)

    def one(name):
        corner = spice.CORNERS[name]
        return characterise(corner, out / "runs" / name, say=lambda s: print(s, flush=True))

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        done = list(pool.map(one, names))

    # write one file a corner
    cpu = 0.0
    lines = []
    for (lib, cpu_s) in done:
        text = write_library(lib)
        parse(text)
        path = out / f"wendqs_{lib.corner.name}.lib"
        path.write_text(text)
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
        lines += summary(lib)
        cpu += cpu_s
    if len(done) == len(spice.CORNERS):
        path = out / f"{CELL}.v"
        path.write_text(write_verilog({lib.corner.name: write_library(lib) for lib, _ in done}))
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    lines.append(f"ngspice CPU {cpu:.0f} s ({cpu / 60:.1f} min), wall {time.time() - started:.0f} s")
    print("\n".join(lines))
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LibertyError as e:
        print(f"liberty: {e}", file=sys.stderr)
        sys.exit(1)
