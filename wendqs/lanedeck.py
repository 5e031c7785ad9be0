"""Lane decks shared by the benches."""
from __future__ import annotations

import math
import os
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
    temp: float | None = None     # a condition outside spice.CORNERS gives its own


# Conditions beyond the specification's corners that the benches run alone:
# the fast transistors hot, where the delay line's range is shortest
CONDITIONS = {c.name: c for c in (
    spice.CORNERS["ff"],
    spice.Corner("ff_hot", "ff", 1.89, 125, "low"),
    spice.Corner("ff_hot_low", "ff", 1.71, 125, "low"),
)}


def condition_setup(corner: spice.Corner, rundir: Path, workers: int) -> Setup:
    """A condition's own model header and every leaf's netlist, the delay line extracted."""
    rundir.mkdir(parents=True, exist_ok=True)
    header = rundir / "header.spice"
    header.write_text(spice.header(corner))
    netlist = rundir / "cells.spice"
    netlist.write_text("\n".join(spice.cell_netlist(c).read_text() for c in CELLS))
    return Setup(corner.name, corner.vdd, rundir, header, netlist, [], workers, corner.temp)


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


# --------------------------------------------------------------------------
# Sent stream


PREAMBLE_BYTES = 4    # 1010 bytes sent before the PRBS7 bits (16 ns)


def sent_stream(n_bytes: int) -> list[int]:
    """The bits the TX sends from its first capture on: PREAMBLE_BYTES bytes of
    1010 (d0 = 1), then PRBS7 from its seed (byte k = bits 8k..8k+7, d0 first)."""
    return [1, 0] * (4 * PREAMBLE_BYTES) + prbs.prbs7(8 * (n_bytes - PREAMBLE_BYTES))
