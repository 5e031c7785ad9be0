"""Transistor lane bench."""
from __future__ import annotations

import argparse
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
AGG_SEEDS = [0x15, 0x2A, 0x33, 0x4C, 0x5E, 0x61]   # neighbours' PRBS7 seeds
SUPPLY_WEIGHTS = {    # one DQ with one eighth of what the slice's 8 DQ share
    "vser": 1.0, "vdq": 1.0, "vrx": 1.0,
    "vclk": 1 / 8, "vdqs": 1 / 8, "vstb": 1 / 8,
}
PADS = {              # TX pads, then the RX pads' core side (1.4 ohm of strap away)
    "dq_tx": "v(dq_tx)", "dqs_t_tx": "v(dqs_t_tx)", "dqs_c_tx": "v(dqs_c_tx)",
    "dq_in": "v(xrx.dq_in)", "st_in": "v(xrx.st_in)", "sc_in": "v(xrx.sc_in)",
}
NEIGHBOURS = {        # one neighbour of each route type against its victim's TX pad
    "dq": ("v(ag1_tx)", "v(dq_tx)"), "dqs": ("v(ag3_tx)", "v(dqs_t_tx)"),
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


def make_setup(args, name: str = "lane", rundir: Path | None = None) -> Setup:
    """The corner's header and netlists, under signoff or alone; a run alone
    works in build/runs/NAME.CORNER unless rundir is given."""
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner
    if corner not in spice.CORNERS:
        raise LaneError(f"unknown corner {corner!r}")
    c = spice.CORNERS[corner]
    vdd = float(os.environ.get("SIGNOFF_VDD", c.vdd))
    if rundir is None:
        rundir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / f"{name}.{corner}")
    rundir = Path(rundir)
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
                 else spice.cell_netlist(cell))
            if not f.is_file():
                raise LaneError(f"missing netlist {f.relative_to(ROOT)} (run make build)")
            parts.append(f.read_text())
        netlist.write_text("\n".join(parts))
    route_file("long")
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


def _pwl_source(name: str, node: str, times, levels, vdd: float, tr: float) -> str:
    """A PWL voltage source on node with ramps of tr centred on each change
    time; levels[i] (0/1) holds from times[i] on."""
    if len(times) != len(levels) or not times:
        raise LaneError(f"source {name}: {len(times)} times for {len(levels)} levels")
    if any(b - a < tr for a, b in zip(times[:-1], times[1:])):
        raise LaneError(f"source {name}: change times closer than its {tr:g} s ramps or not increasing")
    pts = [(0.0, levels[0] * vdd)]
    for t, a, b in zip(times[1:], levels[:-1], levels[1:]):
        if a != b:
            pts.append((t - tr / 2, a * vdd))
            pts.append((t + tr / 2, b * vdd))
    body = " ".join(f"{t:.5e} {v:.4g}" for t, v in pts)
    return f"V{name} {node} 0 PWL({body})\n"


def _src_pwl(name: str, node: str, times, levels, vdd: float, tr: float = 60e-12,
             rs: float = 200.0) -> str:
    """A digital bench source: the PWL source behind rs ohm."""
    return (_pwl_source(name, f"{node}_s", times, levels, vdd, tr)
            + f"R{name} {node}_s {node} {rs:g}\n")


ROUTES = ("long", "short")


def route_file(route: str) -> Path:
    if route not in ROUTES:
        raise LaneError(f"no such route {route!r} (one of {', '.join(ROUTES)})")
    f = ROOT / "build" / "channel" / f"route_{route}.sp"
    if not f.is_file():
        raise LaneError(f"missing build/channel/route_{route}.sp (run make channel)")
    return f


def route_stim(route: str) -> str:
    """The subckt `route` that the decks instantiate: a wrapper of the chosen
    route's ladder (ports a_in v_in b_in a_out v_out b_out)."""
    f = route_file(route)
    return (f"* route: {route}\n.include {f}\n"
            ".subckt route a_in v_in b_in a_out v_out b_out\n"
            f"Xl a_in v_in b_in a_out v_out b_out route_{route}\n"
            ".ends route\n")


def segment_stim(vdd: float, route: str) -> str:
    """Segment B's enable: on for the long route, off (A alone) for the short."""
    route_file(route)
    return _src_dc("enb", "en_b", vdd if route == "long" else 0.0)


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


def neighbour_phase(d_tx: float, d_agg: float) -> float:
    """Where the neighbours' source edges go after each grid point so that
    their TX pads cross with the victim's: d_tx from the victim's launch to
    its TX pad, d_agg from a neighbour's source edge to its own pad."""
    return (d_tx - d_agg) % UI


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
# Phases


def _phase(t: np.ndarray, ref: float, period: float) -> np.ndarray:
    return np.mod(t - ref, period)


def circular_mean(ph: np.ndarray, period: float) -> float:
    """Mean of phases on a circle of the given period, in [0, period)."""
    ph = np.asarray(ph, float)
    if ph.size == 0:
        raise LaneError("no phases to average")
    a = 2 * np.pi * ph / period
    m = math.atan2(float(np.mean(np.sin(a))), float(np.mean(np.cos(a))))
    return (m / (2 * np.pi) * period) % period


def wrap(x: float, period: float) -> float:
    """x folded into [-period/2, period/2)."""
    return (x + period / 2) % period - period / 2


# --------------------------------------------------------------------------
# Decision instant of each sampler
#
# The RX alone (benches/lane_tdec.sp) with the lane's loads and a bench
# strobe.  A short probe run finds the phases of the delay line's two
# outputs; then one sweep run toggles the data near each sampler's clock edge,
# cycle by cycle, at an offset that grows by 5 ps a cycle, first with S0 seeing
# rising data and S1 falling, then the opposite.  Each decision says whether the
# data crossing came before the sampling instant.

# The probe only places the sweep's steps, and the sweep measures every data
# crossing against the clock crossing of its own run.  The line's phase is
# within about 0.5 ps of its settled value from 8 ns on (2 ps at 6 ns, tt and
# ss), and the sweep's cycles near the boundaries come later than that.
TDEC_SETTLE = 8e-9        # probe edges after this are averaged
TDEC_PROBE = 10e-9        # probe run's stop
TDEC_START = 5e-9         # the sweep's first cycle after this
TDEC_OFFS = [(-30 + 5 * k) * 1e-12 for k in range(25)]   # bench step offsets
TDEC_RC = 60e-12          # rough delay of the bench's RC to the sampler input
TDEC_READ = 0.9e-9        # held decision read this long after its clock edge
TDEC_SLACK = 0.2e-9       # a clock edge may sit this far from its prediction
TDEC_VECTORS = ("time", "v(xrx.dq_in)", "v(xrx.vref0)", "v(xrx.vref1)", "v(xrx.cks)",
                "v(xrx.cksb)", "v(xrx.q_s0)", "v(xrx.q_s1)")


def _tdec_common(vdd: float, code: int, t_stop: float) -> str:
    s = f".param tck0={TCK0:.5e}\n"
    s += codes_stim(vdd, code, VREF_MID, VREF_MID)
    s += _src_dc("enrx", "en_rx", vdd)
    s += rst_stim("rstrx", "rst_rx", T_EDGE0 + 2 * TCK + 0.25e-9, vdd)
    s += f".tran 5p {t_stop:.4e} 0 10p\n"
    return s


def _tdec_waves(w: dict, what: str) -> dict:
    missing = [n for n in TDEC_VECTORS if n not in w]
    if missing:
        raise LaneError(f"{what}: no {', '.join(missing)} in the run's output")
    return w


def probe_phases(w: dict, vdd: float) -> tuple[float, float]:
    """Phases (mod 1 ns, after the bench strobe's first edge) of cks and cksb,
    from their rising crossings after TDEC_SETTLE."""
    w = _tdec_waves(w, "tdec probe")
    out = []
    for name in ("v(xrx.cks)", "v(xrx.cksb)"):
        x = measure.crossings(w["time"], w[name], vdd / 2, "rise")
        x = x[x > TDEC_SETTLE]
        if x.size < 2:
            raise LaneError(f"tdec probe: {x.size} edges of {name} after {TDEC_SETTLE * 1e9:.0f} ns")
        out.append(circular_mean(_phase(x, T_EDGE0, TCK), TCK))
    return out[0], out[1]


def tdec_probe(setup: Setup, code: int = 0) -> tuple[float, float]:
    """Phases of cks and cksb with the data held low (probe_phases)."""
    s = "Vdstep dq_rx_b 0 0\n" + _tdec_common(setup.vdd, code, TDEC_PROBE)
    rd = run(setup, "lane_tdec.sp", "tdec_probe", s)
    return probe_phases(measure.read_wrdata(rd / "tdec.dat"), setup.vdd)


@dataclass
class TdecPlan:
    times: list           # data source's change times, the first 0
    levels: list          # its level (0/1) from each time on
    halves: list          # [(s0_rising, predicted cks edges, predicted cksb edges)]
    t_stop: float


def tdec_plan(ph0: float, ph1: float, s0_rising_first: bool = True) -> TdecPlan:
    """The sweep's data steps: in each of two halves, cycle k toggles the data
    TDEC_OFFS[k] after each sampler's predicted clock edge (less TDEC_RC).  One
    idle cycle between the halves carries the extra toggle that swaps which
    sampler sees rising data."""
    k0 = int(math.ceil((TDEC_START - T_EDGE0) / TCK))
    n = len(TDEC_OFFS)
    d1 = (ph1 - ph0) % TCK          # cksb's edge after cks's, in each cycle
    lvl = 0 if s0_rising_first else 1
    times, levels, halves = [0.0], [lvl], []
    for h, s0_rising in enumerate((s0_rising_first, not s0_rising_first)):
        cycle0 = T_EDGE0 + (k0 + h * (n + 1)) * TCK + ph0
        edges0 = [cycle0 + k * TCK for k in range(n)]
        # toggle near cks, then near cksb, in every cycle
        steps = []
        for e, off in zip(edges0, TDEC_OFFS):
            steps += [e + off - TDEC_RC, e + d1 + off - TDEC_RC]

        # swap the polarity halfway between the halves' steps
        if h == 1:
            steps.insert(0, 0.5 * (times[-1] + steps[0]))
        for t in steps:
            lvl = 1 - lvl
            times.append(t)
            levels.append(lvl)
        halves.append((s0_rising, np.array(edges0), np.array(edges0) + d1))
    t_stop = halves[-1][2][-1] + TDEC_READ + TDEC_SLACK
    return TdecPlan(times, levels, halves, t_stop)


def sweep_instants(w: dict, vdd: float, plan: TdecPlan) -> dict:
    """Each sampler's instant for each data edge from a sweep's waveforms:
    {(sampler, data rising): (t_dec, its uncertainty)}, t_dec after the
    clock's 50 % crossing, the uncertainty half the width of the interval it
    was found in (decision_boundary)."""
    w = _tdec_waves(w, "tdec sweep")
    t = w["time"]
    found = {}
    for s0_rising, edges0, edges1 in plan.halves:
        for smp, (ckn, qn, refn, rising, edges) in enumerate((
                ("v(xrx.cks)", "v(xrx.q_s0)", "v(xrx.vref0)", s0_rising, edges0),
                ("v(xrx.cksb)", "v(xrx.q_s1)", "v(xrx.vref1)", not s0_rising, edges1))):
            edge = "rise" if rising else "fall"
            ck = measure.crossings(t, w[ckn], vdd / 2, "rise")
            dq = measure.crossings(t, w["v(xrx.dq_in)"] - w[refn], 0.0, edge)
            new_x, old_x, undecided = [], [], 0
            for k, base in enumerate(edges):
                c = ck[np.abs(ck - base) < TDEC_SLACK]
                if c.size != 1:
                    raise LaneError(f"tdec sweep: clock edge {k} of sampler {smp} ({edge}) not found")
                x = dq[np.abs(dq - c[0]) < 0.3e-9]
                if x.size != 1:
                    raise LaneError(f"tdec sweep: data crossing {k} of sampler {smp} ({edge}) not found")
                if c[0] + TDEC_READ > t[-1]:
                    raise LaneError(f"tdec sweep: the run stops before decision {k} of sampler {smp}")
                # read the held decision just before the next clock edge; a cycle
                # still unresolved there lies in the aperture and decides nothing
                qv = float(np.interp(c[0] + TDEC_READ, t, w[qn]))
                if 0.2 * vdd < qv < 0.8 * vdd:
                    undecided += 1
                    continue
                new = (qv > vdd / 2) == rising
                (new_x if new else old_x).append(x[0] - c[0])
            if undecided > 3:
                raise LaneError(f"tdec sweep: sampler {smp} ({edge}) undecided in {undecided} cycles")
            found[(smp, rising)] = decision_boundary(new_x, old_x)
    return found


def tdec_sweep(setup: Setup, ph0: float, ph1: float, code: int = 0) -> dict:
    """One sweep run with both data edges at each sampler (sweep_instants)."""
    plan = tdec_plan(ph0, ph1)
    # the deck's 75 ohm and 1 pF are this source's impedance and edge
    s = _pwl_source("dstep", "dq_rx_b", plan.times, plan.levels, setup.vdd, tr=50e-12)
    s += _tdec_common(setup.vdd, code, plan.t_stop)
    rd = run(setup, "lane_tdec.sp", "tdec_sweep", s)
    return sweep_instants(measure.read_wrdata(rd / "tdec.dat"), setup.vdd, plan)


def decision_boundary(new_x, old_x) -> tuple[float, float]:
    """Where a sampler's sampling instant lies, from a sweep: new_x are the
    data-crossing times (after the clock crossing) for which it took the new
    value, old_x those for which it kept the old one.  The instant lies
    between the latest 'new' and the earliest 'old'; where they overlap (the
    aperture) it is the overlap's middle.  Returns (instant, half-width of
    the interval)."""
    if len(new_x) == 0 or len(old_x) == 0:
        raise LaneError("the sampler never changed its decision over the sweep")
    lo, hi = max(new_x), min(old_x)
    return 0.5 * (lo + hi), 0.5 * abs(hi - lo)


def tdec_figures(found: dict) -> tuple[float, float, float]:
    """t_dec of S0 and S1, each the mean of rising and falling data, and the
    largest uncertainty."""
    keys = [(smp, rising) for smp in (0, 1) for rising in (True, False)]
    missing = [k for k in keys if k not in found]
    if missing:
        raise LaneError(f"tdec: no instant for (sampler, rising) {missing}")
    t0 = 0.5 * (found[(0, True)][0] + found[(0, False)][0])
    t1 = 0.5 * (found[(1, True)][0] + found[(1, False)][0])
    return t0, t1, max(found[k][1] for k in keys)


def decision_offsets(setup: Setup) -> tuple[float, float, float]:
    """The probe, then the sweep (tdec_figures)."""
    ph0, ph1 = tdec_probe(setup)
    return tdec_figures(tdec_sweep(setup, ph0, ph1))


# --------------------------------------------------------------------------
# Delay code stepped with the strobe running (code-step and end-to-end runs)

MAP_SLOT = 6e-9       # longer than the delay line's largest delay + one strobe period
T_MAP0 = T_RST + 10e-9   # the delay line's bias settles within about 15 ns of the strobe's start


def predicted_capture() -> float:
    """The first c4 rising edge after the TX's reset release, as tx_clkgen is
    built (dividers rise on the first c1 rising edge, c1 a buffered ck_p):
    the next bench clock edge plus a few hundred ps.  Checked against the
    measured edge in every map run."""
    k = math.ceil((T_RST - T_EDGE0) / TCK)
    return T_EDGE0 + k * TCK + 0.5e-9


def code_stim(vdd: float, slots: list[tuple[float, int]]) -> str:
    """Delay code bits as bench sources (1 kohm, 100 ps edges) stepping
    through slots [(t_start, code)], the first from time 0."""
    s = "* delay code, stepped per slot\n"
    times = [0.0] + [t for t, _ in slots[1:]]
    for i in range(8):
        lv = [(c >> i) & 1 for _, c in slots]
        s += _src_pwl(f"dl{i}", f"dl{i}", times, lv, vdd, tr=100e-12, rs=1000.0)
    for i in range(5):
        s += _src_dc(f"s0c{i}", f"s0c{i}", vdd * ((VREF_MID >> i) & 1))
        s += _src_dc(f"s1c{i}", f"s1c{i}", vdd * ((VREF_MID >> i) & 1))
    return s


@dataclass
class MapPoint:
    code: int
    s0: float       # phase of cks rising crossings (mod 1 ns, from the bench clock edge)
    s1: float       # phase of cksb rising crossings


def stepped_stim(vdd: float, codes: list[int], xtx_phase: float | None = None,
                 route: str = "long") -> tuple[str, float]:
    """The whole lane's sources with PRBS7 traffic while the delay code steps
    through `codes`, one MAP_SLOT each from T_MAP0 on (the first from time 0),
    with the strobe running.  Returns the stim and the stop time."""
    slots = [(0.0 if j == 0 else T_MAP0 + j * MAP_SLOT, c) for j, c in enumerate(codes)]
    t_stop = T_MAP0 + len(codes) * MAP_SLOT
    t_c4 = predicted_capture()
    n_bytes = int((t_stop - t_c4) / (4 * TCK)) + 2
    bits = sent_stream(n_bytes)
    s = f".param tck0={TCK0:.5e}\n" + route_stim(route)
    s += data_stim(vdd, prbs.bytes_from_bits(bits), [t_c4 + (k - 0.5) * 4 * TCK for k in range(n_bytes)])
    s += rst_stim("rst", "rst", T_RST, vdd)
    s += rst_stim("rstrx", "rst_rx", T_RST + 1.25e-9, vdd)
    s += segment_stim(vdd, route) + _src_dc("enrx", "en_rx", vdd)
    s += code_stim(vdd, slots)
    s += aggressor_stim(vdd, T_EDGE0 + (0.35e-9 if xtx_phase is None else xtx_phase), t_stop)
    s += f".tran 5p {t_stop:.4e} 0 10p\n"
    return s, t_stop


# --------------------------------------------------------------------------
# The lane


PREAMBLE_BYTES = 4    # 1010 bytes sent before the PRBS7 bits (16 ns)
FIRST_BIT_AFTER_CAPTURE = 2e-9   # the first bit reaches the sampler input about this late
RX_START = 14e-9      # words are compared from this long after the first capture
LANE_SPAN = 92e-9     # simulated from the first capture on


def sent_stream(n_bytes: int) -> list[int]:
    """The bits the TX sends from its first capture on: PREAMBLE_BYTES bytes of
    1010 (d0 = 1), then PRBS7 from its seed (byte k = bits 8k..8k+7, d0 first)."""
    return [1, 0] * (4 * PREAMBLE_BYTES) + prbs.prbs7(8 * (n_bytes - PREAMBLE_BYTES))


def lane_stim(vdd: float, code: int, t_c4: float, xtx_phase: float,
              t_rx_release: float, t_stop: float, route: str = "long",
              vref_codes: tuple[int, int] = (VREF_MID, VREF_MID)) -> tuple[str, list[int]]:
    """The lane's sources: byte k captured at t_c4 + 4k ns (t_c4 the first
    capture edge, measured by the map), so it changes half a c4 period before."""
    n_bytes = int((t_stop - t_c4) / (4 * TCK)) + 2 + 8   # 8 more than simulated
    bits = sent_stream(n_bytes)
    byts = prbs.bytes_from_bits(bits)
    t_change = [t_c4 + (k - 0.5) * 4 * TCK for k in range(n_bytes)]
    s = f".param tck0={TCK0:.5e}\n" + route_stim(route)
    s += data_stim(vdd, byts, t_change)
    s += rst_stim("rst", "rst", T_RST, vdd)
    s += rst_stim("rstrx", "rst_rx", t_rx_release, vdd)
    s += segment_stim(vdd, route) + _src_dc("enrx", "en_rx", vdd)
    s += codes_stim(vdd, code, *vref_codes)
    s += aggressor_stim(vdd, T_EDGE0 + xtx_phase, t_stop)
    s += f".tran 5p {t_stop:.4e} 0 10p\n"
    return s, bits


@dataclass
class LaneResult:
    figures: dict
    notes: list
    window: dict = field(default_factory=dict)   # the eye's t0, t_stop and threshold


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
    t0 = eye_start(t_a)
    e = measure.eye(t[t >= t0 - UI], w["v(xrx.dq_in)"][t >= t0 - UI], UI, t0, thr, t_stop=t_b)
    # slew of the sampler input through the reference at each data crossing
    # (chord over 10 ps): it sets how many ps of strobe position the vref
    # ladder's window covers when the trim parks at a crossing (review S1)
    slew = measure.crossing_slew(t[sel], (w["v(xrx.dq_in)"] - w["v(xrx.vref0)"])[sel],
                                 0.0, 10e-12)
    # centring: sampling instants against the eye's centre
    cks = measure.crossings(t, w["v(xrx.cks)"], vdd / 2, "rise")
    cksb = measure.crossings(t, w["v(xrx.cksb)"], vdd / 2, "rise")
    s0 = cks[(cks > t_a) & (cks < t_b)] + tdec0
    s1 = cksb[(cksb > t_a) & (cksb < t_b)] + tdec1
    centre = e["centre_phase_s"]
    c0 = wrap(circular_mean(_phase(s0, t0, UI), UI) - centre, UI)
    c1 = wrap(circular_mean(_phase(s1, t0, UI), UI) - centre, UI)
    worst = measure.worst_centring([c0, c1])
    # reference ripple at each sampler's decision instants (kickback and code feedthrough)
    ripple = [vref_ripple(t, w[n], s) for n, s in (("v(xrx.vref0)", s0), ("v(xrx.vref1)", s1))]

    # energy over whole UIs of PRBS traffic, by supply
    n_ui = int((t_b - t_a) / UI)
    t_e = t_a + n_ui * UI
    currents = {k: -w[f"i({k})"] for k in SUPPLY_WEIGHTS}
    by_supply = measure.energy_by_supply_pj_per_bit(t, currents, vdd, SUPPLY_WEIGHTS, n_ui, t_a, t_e)
    energy = float(sum(by_supply.values()))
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
        "centring_worst_ps": worst * 1e12,
        "centring_s0_ps": c0 * 1e12,
        "centring_s1_ps": c1 * 1e12,
        "energy_pj_per_bit": energy,
        **{f"energy_{k}_pj_per_bit": v for k, v in by_supply.items()},
        "vref_ripple_mv": max(ripple) * 1e3,
        "vref0_ripple_mv": ripple[0] * 1e3,
        "vref1_ripple_mv": ripple[1] * 1e3,
        "crossing_slew_min_mv_per_ps": float(slew.min()) * 1e-9,
        "crossing_slew_median_mv_per_ps": float(np.median(slew)) * 1e-9,
        **tap_offsets(w, vdd, t0, t_b),
        **strobe_wander(w, vdd, t_a, t_b),
        **pad_extremes(w, T_RST, float(t[-1])),
        **neighbour_offsets(w, vdd, T_RST, float(t[-1])),
    }
    window = {"t0": t0, "t_stop": t_b, "threshold": thr, "centre_phase_s": centre}
    return LaneResult(fig, notes, window)


def eye_start(t_a: float) -> float:
    """The first grid point after t_a, where the eye's folding starts."""
    return T_EDGE0 + math.floor((t_a - T_EDGE0) / UI + 1) * UI


def tap_offsets(w: dict, vdd: float, t0: float, t_b: float) -> dict:
    """Each trained tap against the level where the data's rising and falling
    edges cross at the sampler input, in mV."""
    t = w["time"]
    crossing = measure.crossing_level(t, w["v(xrx.dq_in)"], UI, t0, t_b, 0.25 * vdd, 0.75 * vdd)
    inside = (t >= t0) & (t <= t_b)
    out = {"dq_crossing_level_mv": crossing * 1e3}
    for k in (0, 1):
        tap = float(np.mean(w[f"v(xrx.vref{k})"][inside]))
        out[f"vref{k}_mv"] = tap * 1e3
        out[f"vref{k}_minus_crossing_mv"] = (tap - crossing) * 1e3
    return out


def strobe_wander(w: dict, vdd: float, t_a: float, t_b: float) -> dict:
    """Edge wander of the strobe receiver's output (ck) and the delay line's
    (cks) against a fitted ideal clock, in ps."""
    out = {}
    for name in ("ck", "cks"):
        x = measure.edge_wander(w["time"], w[f"v(xrx.{name})"], vdd / 2, TCK, t_a, t_b)
        out[f"{name}_wander_pp_ps"] = x["pp_s"] * 1e12
        out[f"{name}_wander_rms_ps"] = x["rms_s"] * 1e12
    return out


def strobe_neighbour_edges(t_phase: float, t_stop: float, d_agg: float) -> dict:
    """The strobe routes' neighbours (3 to 6) as aggressor_stim makes them:
    aggressor -> [(TX pad crossing, "rise" or "fall")], each pad d_agg after
    its source edge."""
    n = int((t_stop - t_phase) / UI) + 2
    out = {}
    for k, seed in enumerate(AGG_SEEDS[2:], start=3):
        bits = prbs.prbs7(n, seed=seed)
        out[k] = [(t_phase + i * UI + d_agg, "rise" if bits[i] else "fall")
                  for i in range(1, n) if bits[i] != bits[i - 1]]
    return out


def predicted_wander(strobe, t_phase: float, t_a: float, t_b: float, line_delay: float) -> dict:
    """The model's wander of cks over [t_a, t_b]: ck's shifts by the strobe
    neighbours' own edges, carried through line_delay of delay line."""
    from . import model
    edges = strobe_neighbour_edges(t_phase, t_b, strobe.d_agg_s)
    p = model.predict_strobe_wander(strobe, UI, edges, t_a - line_delay, t_b - line_delay)
    return {"cks_wander_pred_pp_ps": p["pp_s"] * 1e12, "cks_wander_pred_rms_ps": p["rms_s"] * 1e12}


def pad_extremes(w: dict, t_a: float, t_b: float, pads: dict = PADS) -> dict:
    """Lowest and highest voltage at each pad, in V."""
    out = {}
    for pad, node in pads.items():
        lo, hi = measure.extremes(w["time"], w[node], t_a, t_b)
        out[f"pad_{pad}_min_v"] = lo
        out[f"pad_{pad}_max_v"] = hi
    return out


def neighbour_offsets(w: dict, vdd: float, t_a: float, t_b: float) -> dict:
    """Mean offset of a neighbour's TX pad crossings from its victim's, in ps,
    on the DQ route and on the DQS_t route."""
    t = w["time"]
    out = {}
    for route, (agg, victim) in NEIGHBOURS.items():
        xa = measure.crossings(t, w[agg], vdd / 2, "both")
        xv = measure.crossings(t, w[victim], vdd / 2, "both")
        xa, xv = xa[(xa > t_a) & (xa < t_b)], xv[(xv > t_a) & (xv < t_b)]
        if xa.size < 8 or xv.size < 8:
            raise LaneError(f"{route} route: {xa.size} neighbour and {xv.size} victim crossings "
                            "at the TX pads")
        out[f"neighbour_offset_{route}_ps"] = measure.edge_offset(xa, xv, UI) * 1e12
    return out


def prbs_window(w: dict, vdd: float, t_first_bit: float) -> tuple[float, float]:
    """The span that analyse_lane measures the wander over: from two UI after
    the first bit to the run's last ck250 edge."""
    ck250 = measure.crossings(w["time"], w["v(ck250)"], vdd / 2, "rise")
    if ck250.size == 0:
        raise LaneError("ck250 never rises")
    return t_first_bit + 2 * UI, float(ck250[-1])


def remeasure_run(path: Path, vdd: float) -> dict:
    """The strobe's edge wander, the taps against the crossing level and the
    extremes of every pad that the run saved, from an earlier lane run's
    lane.dat, over the windows that the bench itself uses.  A pad the run did
    not save is reported as None."""
    w = measure.read_wrdata(path)
    t_a, t_b = prbs_window(w, vdd, predicted_capture() + FIRST_BIT_AFTER_CAPTURE)
    figs = {**strobe_wander(w, vdd, t_a, t_b), **tap_offsets(w, vdd, eye_start(t_a), t_b)}
    saved = {pad: node for pad, node in PADS.items() if node in w}
    figs.update(pad_extremes({"time": w["time"], **{n: w[n] for n in saved.values()}},
                             T_RST, float(w["time"][-1]), saved))
    for pad in PADS:
        if pad not in saved:
            figs[f"pad_{pad}_min_v"] = figs[f"pad_{pad}_max_v"] = None
    return figs


def vref_ripple(t, v, instants) -> float:
    """Peak-to-peak of a reference at the given decision instants (V)."""
    x = np.asarray(instants, float)
    if x.size < 2:
        raise LaneError(f"{x.size} decision instants: no ripple to measure")
    vs = np.interp(x, t, v)
    return float(vs.max() - vs.min())


# --------------------------------------------------------------------------


def main(argv=None) -> int:
    from . import blocks, model

    ap = argparse.ArgumentParser(description="wendqs lane bench (PRBS7 through the transistor lane)")
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--route", default="long", choices=ROUTES)
    ap.add_argument("--stand-in", default="", help="blocks to replace by behavioural stand-ins (never signed off)")
    ap.add_argument("--workers", type=int, default=4)
    ap.add_argument("--remeasure", metavar="LANE_DAT", type=Path,
                    help="only measure an earlier run's lane.dat again (wander, taps, pads)")
    args = ap.parse_args(argv)
    if args.remeasure:
        return remeasure_main(args)
    t_start = time.time()
    cpu0 = os.times()
    # the lane's chain (block runs, training, then one long transistor run)
    # is the longest of a sign-off run: its runs go ahead of the other
    # benches' in the pool's queue (wendqs/cores.py), and its workers inherit this
    os.environ["WENDQS_LEAD"] = "1"
    try:
        setup = make_setup(args)
        route = args.route
        say = print
        say(f"wendqs lane at corner {setup.corner} (vdd {setup.vdd} V), {route} route, PRBS7")
        if setup.stand_ins:
            say("STAND-INS in use (not a sign-off figure): " + ", ".join(setup.stand_ins))

        # block runs of the route at this corner, the model, and the RTL trained on it
        say("block runs (the blocks bench's, without the delay line's sensitivity)")
        runs = blocks.run_parts(setup, [route], None, say)
        problems = blocks.check_figures(runs.figures, [route])
        if problems:
            raise LaneError("block figures: " + "; ".join(problems))
        figs = model.parse_figures(runs.figures, routes=[route])
        say("training on the model's bit-level lane (RTL in Icarus)")
        trained = blocks.train_routes(setup, figs, [route], say)[route]
        if trained["status"] != "TRAINED":
            raise LaneError(f"training ended in {trained['status']}")
        code, c0, c1 = trained["dl_code"], trained["vref0"], trained["vref1"]
        bud = model.budget(figs, route, code, c0, c1)
        bf = bud.figures()
        pred0 = bf["s0_instant_ps"] - 0.5 * (bf["s0_eye_left_ps"] + bf["s0_eye_right_ps"])
        pred1 = bf["s1_instant_ps"] - 0.5 * (bf["s1_eye_left_ps"] + bf["s1_eye_right_ps"])
        tdec0, tdec1 = runs.tdec.s0, runs.tdec.s1
        say(f"codes found by the logic on the model: delay code {code}, vref codes {c0}/{c1}")
        say(f"predicted centring (model): S0 {pred0:+.1f} ps, S1 {pred1:+.1f} ps")

        # the lane; the deserialiser's reset is released between strobe edges
        cpu_pre = os.times()
        t_c4 = predicted_capture()
        t_stop = t_c4 + LANE_SPAN
        cks_phase = (runs.figures["routes"][route]["s0_s"][code] - tdec0) % TCK
        base = T_EDGE0 + cks_phase + 0.5 * TCK
        t_rx_release = base + math.ceil((T_RST + 3e-9 - base) / TCK) * TCK
        edges = runs.edges[route]
        agg_phase = neighbour_phase(edges.d_tx, edges.d_agg)
        say(f"neighbours' source edges {agg_phase * 1e12:.1f} ps after each grid point "
            f"(TX pad delay {edges.d_tx * 1e12:.1f} ps, neighbour's {edges.d_agg * 1e12:.1f} ps)")
        stim, bits = lane_stim(setup.vdd, code, t_c4, agg_phase, t_rx_release, t_stop, route,
                               (c0, c1))
        rd = run(setup, "lane.sp", "lane", stim)
        cpu1 = os.times()
        w = measure.read_wrdata(rd / "lane.dat")
        c4 = measure.crossings(w["time"], w["v(c4)"], setup.vdd / 2, "rise")
        c4 = c4[c4 > T_RST]
        if c4.size == 0 or abs(c4[0] - t_c4) > 1.2e-9:
            raise LaneError(f"first capture edge at {c4[:1]} s, predicted {t_c4:.3e} s")
        res = analyse_lane(w, setup.vdd, bits, t_rx_release, tdec0, tdec1,
                           t_c4 + FIRST_BIT_AFTER_CAPTURE, t_c4)

        # the model's eye of this very run: same bits, neighbours, window and threshold
        rt = figs.route(route)
        win = res.window
        xs = measure.crossings(w["time"], w["v(xrx.dq_in)"], win["threshold"], "both")
        xs = xs[(xs > win["t0"]) & (xs < win["t_stop"])]
        up = np.interp(xs + 5e-12, w["time"], w["v(xrx.dq_in)"]) > win["threshold"]
        t_launch0 = model.first_launch(rt, bits, xs[up], xs[~up], win["threshold"])
        me = model.agreement_eye(rt, bits, t_launch0, T_EDGE0 + agg_phase, win["t0"],
                                 win["t_stop"], win["threshold"], xtalk_lead=edges.d_tx)
        err = model.agreement_errors(me, res.figures["eye_width_ui"],
                                     res.figures["eye_height_mv"] * 1e-3)

        def child(a, b):
            return (b.children_user + b.children_system) - (a.children_user + a.children_system)
        say("figures (schematic netlists of the blocks, the delay line extracted" +
            (", with stand-ins" if setup.stand_ins else "") + "; model figures from the model):")
        say(f"model eye of this run: {me['assumes']}")
        pred = predicted_wander(rt.strobe, T_EDGE0 + agg_phase, t_c4 + FIRST_BIT_AFTER_CAPTURE + 2 * UI,
                                win["t_stop"], float(figs.dl_rise_s[code]))
        figs_out = {}
        for k, v in res.figures.items():
            figs_out[k] = v
            if k == "cks_wander_rms_ps":
                figs_out.update(pred)
        figs_out.update({
            "dl_code": code, "vref_code0": c0, "vref_code1": c1,
            "train_time_us": trained["train_time_us"],
            "tdec_s0_ps": tdec0 * 1e12, "tdec_s1_ps": tdec1 * 1e12,
            "tx_pad_delay_ps": edges.d_tx * 1e12, "neighbour_pad_delay_ps": edges.d_agg * 1e12,
            "neighbour_phase_ps": agg_phase * 1e12,
            "predicted_centring_s0_ps": pred0, "predicted_centring_s1_ps": pred1,
            "model_eye_width_ui": me["width_ui"], "model_eye_height_mv": me["height_v"] * 1e3,
            "model_width_err_pct": err["model_width_err_pct"],
            "model_height_err_pct": err["model_height_err_pct"],
            "model_margin_ui": bud.margin_ui,
            "fingerprint_idsat_ua": runs.figures["fingerprint_idsat_a"] * 1e6,
            "lane_sim_bits": round(t_stop / UI),
            "lane_cpu_s_per_bit": child(cpu_pre, cpu1) / (t_stop / UI),
            "bench_cpu_s": child(cpu0, cpu1),
        })
        for k, v in figs_out.items():
            say(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
        say(f"wall time {time.time() - t_start:.0f} s")
        return 0
    except (LaneError, ValueError, KeyError, OSError, RuntimeError) as e:
        print(f"lane FAILED: {type(e).__name__}: {e}")
        return 1


def remeasure_main(args) -> int:
    """Print the figures of remeasure_run for an earlier lane run at its corner."""
    vdd = spice.CORNERS[args.corner].vdd
    print(f"lane run {args.remeasure} measured again at corner {args.corner} (vdd {vdd} V)")
    try:
        figs = remeasure_run(args.remeasure, vdd)
    except (LaneError, ValueError, KeyError, OSError) as e:
        print(f"lane remeasure FAILED: {type(e).__name__}: {e}")
        return 1
    for k, v in figs.items():
        print(f"{k} = not saved in this run" if v is None else f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
