"""Sampler bench: the reference trim at a data crossing, with mismatch."""
from __future__ import annotations

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cores, measure, sampler_noise, spice
from .measure import decisions, flip_threshold

ROOT = spice.ROOT
DECK = ROOT / "benches" / "sampler.sp"
CELLS = ["sampler", "vref", "pad_esd"]
CODES = 32
TCK = 1e-9
PATTERNS = ("1010", "0101")


class BenchError(RuntimeError):
    """A simulation or a measurement of the sampler bench failed."""


# --------------------------------------------------------------------------
# ngspice, interactive


class Ngspice:
    """One interactive ngspice on one deck: the circuit, and with it the
    mismatch sample, stays loaded between commands."""

    MARK = "@@wendqs-sampler-done@@"

    def __init__(self, deck: Path, rundir: Path):
        self.rundir = rundir
        # one core of the pool for as long as this ngspice lives
        self.core = cores.core()
        self.core.__enter__()
        self.log = open(rundir / "ngspice.log", "w")
        env = dict(os.environ, SPICE_USERINIT_DIR=str(rundir), PDK="sky130A")
        self.proc = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=rundir, env=env, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.cmd("set wr_singlescale\nset wr_vecnames")

    def cmd(self, text: str) -> list[str]:
        """Send commands; return what ngspice printed for them.  Any error line fails."""
        self.log.write(text + "\n")
        self.proc.stdin.write(text + f"\necho {self.MARK}\n")
        self.proc.stdin.flush()
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.log.write("".join(out))
                raise BenchError(f"ngspice ended during: {text.splitlines()[0]} "
                                 f"(see {self.rundir / 'ngspice.log'})")
            if line.strip() == self.MARK:
                break
            out.append(line)
        self.log.write("".join(out))
        self.log.flush()
        bad = spice.log_errors("".join(out))
        if bad:
            raise BenchError(f"ngspice: {'; '.join(bad[:3])} (see {self.rundir / 'ngspice.log'})")
        return out

    def values(self, names: list[str]) -> dict[str, float]:
        """print NAME for each name, read back as numbers."""
        try:
            return printed_values(self.cmd("\n".join(f"print {n}" for n in names)), names)
        except ValueError as e:
            raise BenchError(str(e)) from None

    def close(self) -> float:
        """Quit; return the CPU seconds that ngspice used."""
        self.proc.stdin.write("quit\n")
        self.proc.stdin.flush()
        self.proc.stdin.close()
        self.proc.stdout.read()
        _, status, usage = os.wait4(self.proc.pid, 0)
        self.proc.returncode = os.waitstatus_to_exitcode(status)
        self.log.close()
        self.core.__exit__(None, None, None)
        if self.proc.returncode != 0:
            raise BenchError(f"ngspice exited with {self.proc.returncode}")
        return usage.ru_utime + usage.ru_stime


# --------------------------------------------------------------------------
# Measurements


def printed_values(lines, names) -> dict[str, float]:
    """The numbers that ngspice's print wrote for these names ("v(a) = 1.5e-01")."""
    found: dict[str, float] = {}
    for line in lines:
        m = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                x = float(m.group(2))
            except ValueError:
                raise ValueError(f"ngspice printed {line.strip()!r}, not a number") from None
            if not math.isfinite(x):
                raise ValueError(f"ngspice printed {line.strip()!r}")
            found[m.group(1).lower()] = x
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise ValueError(f"ngspice printed no value for {', '.join(missing)}")
    return {n: found[n.lower()] for n in names}


def code_bits(code: int) -> list[int]:
    """The five code bits of a tap, LSB first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise TypeError(f"code must be an int, got {type(code).__name__}")
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0..{CODES - 1}")
    return [(int(code) >> b) & 1 for b in range(5)]


def window_mean(t, v, t0: float, t1: float) -> float:
    """Time average of v over [t0, t1], trapezoids on the simulator's own points."""
    t, v = measure._waveform(t, v)
    t0 = measure._real(t0, "t0")
    t1 = measure._real(t1, "t1")
    if not t0 < t1:
        raise ValueError(f"empty window [{t0!r}, {t1!r}]")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0!r}, {t1!r}] reaches outside the waveform")
    inner = (t > t0) & (t < t1)
    tw = np.concatenate([[t0], t[inner], [t1]])
    vw = np.concatenate([[np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]])
    return float(np.trapezoid(vw, tw) / (t1 - t0))


def offset_points(instants, offsets, after: float = 60e-12,
                  ramp: float = 20e-12) -> list[tuple[float, float]]:
    """PWL corners of an input offset that holds offsets[k] at instants[k].

    Each new value is reached by a ramp that starts `after` past the previous
    instant, so it has settled long before its own instant.  Instants must
    increase by more than after + ramp.
    """
    t = measure._vector(instants, "instants")
    v = measure._vector(offsets, "offsets")
    if v.size != t.size:
        raise ValueError(f"{t.size} instants for {v.size} offsets")
    after = measure._positive(after, "after")
    ramp = measure._positive(ramp, "ramp")
    if t[0] <= 0:
        raise ValueError("the first instant must lie after time 0")
    if t.size > 1 and np.min(np.diff(t)) <= after + ramp:
        raise ValueError("instants out of order or too close for the offset to settle between them")
    pts = [(0.0, float(v[0]))]
    for k in range(1, t.size):
        if v[k] != v[k - 1]:
            pts += [(float(t[k - 1] + after), float(v[k - 1])),
                    (float(t[k - 1] + after + ramp), float(v[k]))]
    pts.append((float(t[-1] + after + ramp), float(v[-1])))
    return pts


def bisect_pair(decide, codes: int = CODES) -> tuple[list[int], int]:
    """Both samplers' crossing codes, searched side by side.

    decide((c0, c1)) runs one point and returns each sampler's decision (1:
    at least half ones).  A sampler's crossing code is the last code at which
    it decides 1; codes 0 and codes - 1 are taken to bracket the crossing, so
    the answer lies in 0 .. codes - 2 (check the ends where it lands there).
    Returns the two codes and the number of points run.
    """
    codes = measure._count(codes, "codes", minimum=2)
    lo, hi = [0, 0], [codes - 1, codes - 1]
    runs = 0
    while any(h - l > 1 for l, h in zip(lo, hi)):
        pick = tuple((l + h) // 2 if h - l > 1 else l for l, h in zip(lo, hi))
        got = tuple(decide(pick))
        runs += 1
        if len(got) != 2 or any(g not in (0, 1) for g in got):
            raise ValueError(f"decide returned {got!r}, expected two bits")
        for i in range(2):
            if hi[i] - lo[i] > 1:
                if got[i]:
                    lo[i] = pick[i]
                else:
                    hi[i] = pick[i]
    return lo, runs


def bisect_phase_pair(decide, lo: float, hi: float, resolution: float, at_lo) -> list[float]:
    """Where each sampler's decision flips as one variable moves from lo to
    hi, both searched side by side.

    decide((x0, x1)) runs one point with sampler k at xk and returns both
    decisions; at_lo[k] is sampler k's decision at lo.  Returns each flip
    point, the middle of its last interval; a flip that the search pins
    against either end lies outside and fails.
    """
    lo = measure._real(lo, "lo")
    hi = measure._real(hi, "hi")
    resolution = measure._positive(resolution, "resolution")
    if not lo < hi:
        raise ValueError("lo must lie below hi")
    at_lo = tuple(measure._bits(at_lo, "at_lo"))
    if len(at_lo) != 2:
        raise ValueError("at_lo needs one decision for each sampler")
    a, b = [lo, lo], [hi, hi]
    while any(y - x > resolution for x, y in zip(a, b)):
        pick = tuple(0.5 * (x + y) if y - x > resolution else x for x, y in zip(a, b))
        got = tuple(decide(pick))
        if len(got) != 2 or any(g not in (0, 1) for g in got):
            raise ValueError(f"decide returned {got!r}, expected two bits")
        for k in range(2):
            if b[k] - a[k] > resolution:
                if got[k] == at_lo[k]:
                    a[k] = pick[k]
                else:
                    b[k] = pick[k]
    for k in range(2):
        if a[k] == lo or b[k] == hi:
            raise ValueError(f"sampler {k} does not flip inside {lo:.4g} .. {hi:.4g}")
    return [0.5 * (x + y) for x, y in zip(a, b)]


class OffsetSearch:
    """Bisection for the input offset at which one sampler flips.

    request() gives the offset to apply; add() takes what was really applied
    (the bench's offset less the reference's displacement) with the decision,
    and the next request makes up for the last miss.  The interval is always
    the gap between the highest 0 and the lowest 1 seen, so a point that
    lands off its target still narrows it.
    """

    def __init__(self, lo: float, hi: float, resolution: float):
        self.lo = measure._real(lo, "lo")
        self.hi = measure._real(hi, "hi")
        self.resolution = measure._positive(resolution, "resolution")
        if not self.lo < self.hi:
            raise ValueError("lo must lie below hi")
        self.miss = 0.0
        self.points: list[tuple[float, int]] = []

    def interval(self) -> tuple[float, float]:
        lo = max([self.lo] + [e for e, b in self.points if b == 0])
        hi = min([self.hi] + [e for e, b in self.points if b == 1])
        if lo >= hi:
            raise ValueError(f"the decisions are not monotonic in the offset: a 0 at "
                             f"{lo:.4g} and a 1 at {hi:.4g}")
        return lo, hi

    def done(self) -> bool:
        lo, hi = self.interval()
        return hi - lo <= self.resolution

    def request(self) -> float:
        lo, hi = self.interval()
        return 0.5 * (lo + hi) - self.miss

    def add(self, requested: float, applied: float, bit: int):
        requested = measure._real(requested, "requested")
        applied = measure._real(applied, "applied")
        if bit not in (0, 1):
            raise ValueError(f"a decision is 0 or 1, got {bit!r}")
        self.miss = applied - requested
        self.points.append((applied, bit))

    def threshold(self) -> float:
        if not self.points:
            raise ValueError("no points")
        e, b = zip(*self.points)
        return flip_threshold(list(e), list(b))


def trim_code(code_a: int, code_b: int) -> int:
    """The trimmed code from the two patterns' crossing codes, as train2d forms it.

    Each pattern's half-ones code lies half a code above its last code of
    ones; the trimmed code is their mean, rounded half up.
    """
    for c in (code_a, code_b):
        code_bits(c)
    return min((int(code_a) + int(code_b) + 2) // 2, CODES - 1)


def crossing_level(level_a: float, level_b: float) -> float:
    """The data's crossing level at an instant: the mean of the two patterns' levels."""
    return 0.5 * (measure._real(level_a, "level_a") + measure._real(level_b, "level_b"))


def worst_abs(values) -> float:
    """The largest magnitude of the values."""
    v = measure._vector(values, "values")
    return float(np.max(np.abs(v)))


# --------------------------------------------------------------------------
# The bench

# Offsets and reference means are placed about a nominal decision instant
# this long after each strobe's 50 % crossing.
T_DEC = 28e-12
READ_AFTER = 0.95e-9  # q is read just before the next strobe edge
STARTUP_Q = 15e-15    # start-up charge put on each tap (see benches/sampler.sp)
OFFSET_LO, OFFSET_HI = -40e-3, 50e-3   # search range of a sampler's own offset
OFFSET_RESOLUTION = 0.5e-3
MAX_POINTS = 14       # points of one offset search
SAMPLERS = ("s0", "s1")
DATA_SWING = 0.85     # data levels about VDD/2
PARK_REACH = 8e-12    # strobe search about the deck's delays
PARK = 3e-12          # parked past the flip, about half a delay step at tt
PARK_RESOLUTION = 0.5e-12


@dataclass
class Setup:
    corner: str
    vdd: float
    seed: int
    rundir: Path
    header: Path
    cells: list[Path]


@dataclass
class Run:
    """A few decisions of each sampler, from the operating point of its codes."""
    codes: tuple[int, int]
    pattern: str
    taps: tuple[float, float]            # DC output of each tree at its code
    instants: tuple[np.ndarray, np.ndarray]
    bits: tuple[list[int], list[int]]
    disp: tuple[np.ndarray, np.ndarray]  # each reference's mean less its tap, per decision
    applied: tuple[np.ndarray, np.ndarray]  # bench input offset at each decision
    wave: dict


def mismatch_header(corner: str, seed: int) -> str:
    """The corner's models with the kit's mismatch switched on, one seeded draw."""
    text = spice.header(spice.CORNERS[corner], seed=seed)
    if ".param MC_MM_SWITCH=0" not in text:
        raise BenchError("the model header has no mismatch switch")
    return text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")


def deck_delays(text: str) -> tuple[float, float]:
    """The strobes' delays tck0 and tck1 that a deck sets (".param tck0 = 0.686n")."""
    scale = {"": 1.0, "n": 1e-9, "p": 1e-12}
    found = []
    for name in ("tck0", "tck1"):
        m = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.]+(?:e-?\d+)?)([np]?)\s*$", text)
        if len(m) != 1:
            raise ValueError(f"the deck sets {name} {len(m)} times, expected once")
        found.append(float(m[0][0]) * scale[m[0][1].lower()])
    return found[0], found[1]


def make_setup(args) -> Setup:
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner
    if corner not in spice.CORNERS and not (os.environ.get("SIGNOFF_HEADER")
                                            and os.environ.get("SIGNOFF_VDD")):
        raise BenchError(f"unknown corner {corner!r} (another corner needs SIGNOFF_HEADER and SIGNOFF_VDD)")
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.CORNERS[corner].vdd)
    seed = int(os.environ.get("SIGNOFF_SEED") or args.seed)
    rundir = Path(os.environ.get("SIGNOFF_DIR") or args.rundir
                  or ROOT / "build" / "runs" / f"sampler.{corner}.{seed}")
    rundir.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header:
        header = Path(header)
    else:
        header = rundir / "header.spice"
        header.write_text(mismatch_header(corner, seed) if seed else
                          spice.header(spice.CORNERS[corner]))
    if netlist:
        cells = [Path(netlist)]
    else:
        cells = [ROOT / "build" / "xschem" / f"{c}.spice" for c in CELLS]
    for f in [header, *cells]:
        if not f.is_file():
            raise BenchError(f"missing {f} (make netlists builds the cells)")
    return Setup(corner, vdd, seed, rundir, header, cells)


class Bench:
    def __init__(self, setup: Setup):
        self.setup = setup
        self.vdd = setup.vdd
        deck = setup.rundir / "sampler_run.sp"
        text = DECK.read_text()
        self.delays = deck_delays(text)
        deck.write_text(spice.compose(text, setup.header, setup.cells))
        (setup.rundir / ".spiceinit").write_text(spice.spiceinit())
        self.ng = Ngspice(deck, setup.rundir)
        self.runs = 0
        self.sim_ns = 0.0
        self.shift = (0.0, 0.0)
        self.first0 = None     # first decision instants with the strobes at the deck's delays

    def set_codes(self, codes):
        lines = []
        for name, code in zip(SAMPLERS, codes):
            for b, bit in enumerate(code_bits(code)):
                lines.append(f"alter v{name}c{b} dc={bit * self.vdd:.6g}")
        self.ng.cmd("\n".join(lines))

    def set_pattern(self, pattern: str):
        lo, hi = self.vdd / 2 - DATA_SWING, self.vdd / 2 + DATA_SWING
        levels = {"1010": (lo, hi), "0101": (hi, lo), "dc": (self.vdd / 2, self.vdd / 2)}
        if pattern not in levels:
            raise BenchError(f"unknown pattern {pattern!r}")
        a, b = levels[pattern]
        self.ng.cmd(f"alter @vdata[pulse] = [ {a:.6g} {b:.6g} 200p 20p 20p 480p 1n ]")

    def set_startup_charge(self, q: float):
        i = q / 20e-12
        self.ng.cmd("\n".join(f"alter @iq{k}[pulse] = [ 0 {i:.6g} 50p 5p 5p 15p 1 ]" for k in (0, 1)))

    def set_strobes(self, shifts):
        """Move each strobe by shifts[k] from the deck's delay."""
        lines = []
        for k, shift in enumerate(shifts):
            d = self.delays[k] + measure._real(shift, "shift")
            lines.append(f"alter @vck{k}[pulse] = [ 0 {self.vdd:.6g} {d:.6g} 60p 60p 440p 1n ]")
        self.ng.cmd("\n".join(lines))
        self.shift = tuple(float(x) for x in shifts)

    def set_offsets(self, points):
        body = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
        self.ng.cmd(f"alter @voffset[pwl] = [ {body} ]")

    @property
    def first(self):
        return None if self.first0 is None else tuple(f + s for f, s in zip(self.first0, self.shift))

    def instants(self, k: int, cycles: int) -> np.ndarray:
        return self.first[k] + TCK * np.arange(cycles)

    def run(self, codes, pattern: str, offsets=None, cycles: int = 2) -> Run:
        """One point: `cycles` decisions of each sampler at these codes and
        pattern; offsets[k][n] is added to the input at sampler k's decision n."""
        self.set_codes(codes)
        self.set_pattern(pattern)
        self.set_startup_charge(STARTUP_Q)
        if offsets is None:
            offsets = [[0.0] * cycles, [0.0] * cycles]
        if self.first is None and any(any(o) for o in offsets):
            raise BenchError("the first point runs without offsets, to find the instants")
        if self.first is None:
            pts = [(0.0, 0.0), (1.0, 0.0)]
        else:
            inst = np.concatenate([self.instants(k, cycles) for k in range(2)])
            vals = np.concatenate([np.asarray(offsets[k], float) for k in range(2)])
            order = np.argsort(inst)
            pts = offset_points(inst[order], vals[order])
        self.set_offsets(pts)
        t_stop = (cycles - 1) * TCK + 0.75e-9 + READ_AFTER + 20e-12
        self.ng.cmd(f"tran 1p {t_stop:.6g} 0 20p\n"
                    "wrdata sampler.dat v(dq_in) v(vref0) v(vref1) v(cks) v(cksb) v(q_s0) v(q_s1)")
        self.runs += 1
        self.sim_ns += t_stop * 1e9
        w = measure.read_wrdata(self.setup.rundir / "sampler.dat")
        t = w["time"]
        edges = []
        for k, node in enumerate(("v(cks)", "v(cksb)")):
            ck = measure.crossings(t, w[node], self.vdd / 2, "rise")
            ck = ck[ck + READ_AFTER <= t[-1]]
            if ck.size != cycles:
                raise BenchError(f"{SAMPLERS[k]}: {ck.size} strobe edges in a run of {cycles} cycles")
            edges.append(ck)
        if self.first0 is None:
            self.first0 = tuple(edges[k][0] + T_DEC - self.shift[k] for k in range(2))
        pt = np.array([p[0] for p in pts])
        pv = np.array([p[1] for p in pts])
        taps, inst, bits, disp, applied = [], [], [], [], []
        for k, name in enumerate(SAMPLERS):
            s = edges[k] + T_DEC
            if np.max(np.abs(s - self.instants(k, cycles))) > 2e-12:
                raise BenchError(f"{name}: the strobe moved between points")
            vref = w[f"v(vref{k})"]
            taps.append(float(vref[0]))
            inst.append(s)
            bits.append(decisions(t, w[f"v(q_{name})"], edges[k], self.vdd, READ_AFTER))
            disp.append(np.array([window_mean(t, vref, x - TCK / 2, x + TCK / 2) - vref[0]
                                  if x - TCK / 2 >= 0.1e-9 else math.nan for x in s]))
            got = np.interp(s, pt, pv)
            if np.max(np.abs(got - np.asarray(offsets[k], float))) > 1e-9:
                raise BenchError(f"{name}: the input offset missed its decisions")
            applied.append(got)
        return Run(tuple(codes), pattern, tuple(taps), tuple(inst), tuple(bits),
                   tuple(disp), tuple(applied), w)

    def close(self) -> float:
        return self.ng.close()


def ladder_taps(bench: Bench) -> np.ndarray:
    """DC voltage of every ladder tap, from one operating point."""
    names = [f"v(xvr.t{k})" for k in range(CODES)]
    bench.ng.cmd("op")
    got = bench.ng.values(names)
    taps = np.array([got[n] for n in names])
    if np.any(np.diff(taps) <= 0):
        raise BenchError("the ladder's taps do not increase with the code")
    return taps


def quiet_level(run: Run, k: int) -> float:
    """Mean input over the quiet part of the cycle after sampler k's last
    decision, away from every strobe edge."""
    s = run.instants[k][-1]
    return window_mean(run.wave["time"], run.wave["v(dq_in)"], s + 150e-12, s + 350e-12)


def park(bench: Bench, edge: str, distance: float = PARK, say=print, reach: float = PARK_REACH) -> list[float]:
    """Step 2's crossing code, in time: with the pattern `edge` and both
    references at mid, each strobe is moved until its sampler's decision
    flips, then parked a little past that point."""
    mid = (CODES // 2, CODES // 2)

    def decide(shifts):
        bench.set_strobes(shifts)
        r = bench.run(mid, edge)
        say(f"  strobes {shifts[0] * 1e12:+6.2f} {shifts[1] * 1e12:+6.2f} ps: "
            f"S0 {r.bits[0][1]} S1 {r.bits[1][1]}")
        return r.bits[0][1], r.bits[1][1]

    try:
        # an early strobe sees the bit before the crossing: S0 a falling edge in 1010, S1 a rising one
        early = (1, 0) if edge == "1010" else (0, 1)
        flips = bisect_phase_pair(decide, -reach, reach, PARK_RESOLUTION, early)
    except ValueError as e:
        raise BenchError(f"no data crossing near the strobes: {e}") from None
    bench.set_strobes([f + distance for f in flips])
    return flips


def search_codes(bench: Bench, pattern: str, say=print):
    """Step 4's scan for one pattern, by bisection: each sampler's crossing
    code, or None where its decisions never flip inside the ladder.

    Each point starts from the operating point of its codes; the reference's
    displacement in the last point is added to the input of the next, so that
    each decision is taken as with a settled reference.
    """
    ahead = [0.0, 0.0]
    residual = []
    last = {}

    def decide(codes):
        offs = None if bench.first is None else [[ahead[k], ahead[k]] for k in range(2)]
        r = bench.run(codes, pattern, offs)
        for k in range(2):
            if offs is not None:
                residual.append(abs(r.applied[k][1] - r.disp[k][1]))
            ahead[k] = float(r.disp[k][1])
        say(f"  {pattern} codes {codes[0]:2d} {codes[1]:2d}: S0 {r.bits[0][1]} S1 {r.bits[1][1]}")
        last["run"] = r
        return r.bits[0][1], r.bits[1][1]

    found, _ = bisect_pair(decide)
    found = list(found)
    # the scan covers both ends: check them where a search landed there
    for end, want in ((0, 1), (CODES - 1, 0)):
        near = [f is not None and f == min(end, CODES - 2) for f in found]
        if any(near):
            got = decide(tuple(end if n else (f if f is not None else end) for n, f in zip(near, found)))
            for k in range(2):
                if near[k] and got[k] != want:
                    found[k] = None
    return found, last["run"], max(residual, default=0.0)


def own_offsets(bench: Bench, codes, taps, say=print):
    """Each sampler's own offset at its code: the input, held still, at which
    it flips, less its reference's mean.  Both searches share the points."""
    searches = [OffsetSearch(OFFSET_LO, OFFSET_HI, OFFSET_RESOLUTION) for _ in range(2)]
    base = [taps[k] - bench.vdd / 2 for k in range(2)]
    points = 0
    r = None
    while not all(x.done() for x in searches):
        if points == MAX_POINTS:
            raise BenchError(f"offset search unfinished after {MAX_POINTS} points")
        want = [x.request() for x in searches]
        r = bench.run(codes, "dc", [[base[k] + want[k]] * 2 for k in range(2)])
        points += 1
        for k in range(2):
            if not searches[k].done():
                searches[k].add(want[k], r.applied[k][1] - base[k] - r.disp[k][1], r.bits[k][1])
        say(f"  input {want[0] * 1e3:+.2f} {want[1] * 1e3:+.2f} mV from each tap: "
            f"S0 {r.bits[0][1]} S1 {r.bits[1][1]}")
    try:
        return [x.threshold() for x in searches], r
    except ValueError as e:
        raise BenchError(f"own offset: {e}") from None


@dataclass
class Crossing:
    """One sampler's trim at one crossing."""
    edge: str
    flip: float
    codes: dict
    vx: float


def trim(bench: Bench, distance: float = PARK, say=print, reach: float = PARK_REACH) -> dict:
    figs: dict[str, float] = {}
    ladder = ladder_taps(bench)
    say("ladder taps (mV): " + " ".join(f"{v * 1e3:.1f}" for v in ladder))
    done: list[Crossing | None] = [None, None]
    resid = []
    # retried at the crossing of the other edge where a pattern never flips
    for edge in PATTERNS:
        if all(done):
            break
        say(f"strobes to their crossings ({edge}, references at mid)")
        flips = park(bench, edge, distance, say, reach)
        found, last = {}, {}
        for pattern in PATTERNS:
            say(f"pattern {pattern}: scan")
            found[pattern], last[pattern], r = search_codes(bench, pattern, say)
            resid.append(r)
        data_wave = last["1010"].wave
        for k in range(2):
            if done[k] is None:
                if any(found[p][k] is None for p in PATTERNS):
                    say(f"  {SAMPLERS[k]}: a pattern never flips inside the ladder at the {edge} crossing")
                    continue
                vx = crossing_level(quiet_level(last["1010"], k), quiet_level(last["0101"], k))
                done[k] = Crossing(edge, flips[k], {p: found[p][k] for p in PATTERNS}, vx)
    for k in range(2):
        if done[k] is None:
            raise BenchError(f"{SAMPLERS[k]}: no crossing at which both patterns flip (NO_TRIM)")

    codes = tuple(trim_code(done[k].codes["1010"], done[k].codes["0101"]) for k in range(2))
    say(f"trimmed codes {codes[0]} {codes[1]}; own offsets there, strobes back at the deck's delays")
    bench.set_strobes((0.0, 0.0))
    bench.set_codes(codes)
    bench.ng.cmd("op")
    got = bench.ng.values(["v(vref0)", "v(vref1)"])
    taps = (got["v(vref0)"], got["v(vref1)"])
    offsets, still = own_offsets(bench, codes, taps, say)
    trimmed = []
    for k, name in enumerate(SAMPLERS):
        c = done[k]
        off = taps[k] + offsets[k] - c.vx
        trimmed.append(off)
        figs[f"{name}_crossing_retried"] = int(c.edge != PATTERNS[0])
        figs[f"{name}_strobe_flip_ps"] = c.flip * 1e12
        figs[f"{name}_code_1010"] = c.codes["1010"]
        figs[f"{name}_code_0101"] = c.codes["0101"]
        figs[f"{name}_code_trimmed"] = codes[k]
        figs[f"{name}_tap_1010_mv"] = ladder[c.codes["1010"]] * 1e3
        figs[f"{name}_tap_0101_mv"] = ladder[c.codes["0101"]] * 1e3
        figs[f"{name}_tap_trimmed_mv"] = taps[k] * 1e3
        figs[f"{name}_crossing_level_mv"] = c.vx * 1e3
        figs[f"{name}_offset_untrimmed_mv"] = offsets[k] * 1e3
        figs[f"{name}_offset_trimmed_mv"] = off * 1e3
        t = still.wave["time"]
        sel = t >= still.instants[k][-1] - TCK / 2
        v = still.wave[f"v(vref{k})"][sel]
        figs[f"{name}_vref_ripple_mv"] = float(v.max() - v.min()) * 1e3
    figs["offset_trimmed_mv"] = worst_abs(trimmed) * 1e3
    figs["park_ps"] = distance * 1e12
    figs["reference_residual_max_mv"] = max(resid) * 1e3
    w = data_wave
    slew = measure.crossing_slew(w["time"], w["v(dq_in)"], bench.vdd / 2, 10e-12)
    figs["crossing_slew_min_mv_per_ps"] = float(slew.min()) * 1e-9
    return figs


def noise_sample(seed: int, which: str) -> bool:
    """Whether a sample measures the noise.  signoff numbers the samples of
    a draw 1, 2, ... in the last four digits of the seed; seed 0 has no
    mismatch."""
    if which not in ("first", "every", "none"):
        raise ValueError(f"unknown noise choice {which!r}")
    if which == "first":
        return seed == 0 or seed % 10_000 == 1
    return which == "every"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="wendqs sampler bench (reference trim with mismatch)")
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--seed", type=int, default=0, help="mismatch draw; 0 runs without mismatch")
    ap.add_argument("--rundir")
    ap.add_argument("--park", type=float, default=PARK * 1e12,
                    help="ps past each sampler's flip at which its strobe is parked")
    ap.add_argument("--park-reach", type=float, default=PARK_REACH * 1e12,
                    help="ps either side of the deck's strobe delays that the strobe search covers")
    ap.add_argument("--noise", choices=("first", "every", "none"), default="first",
                    help="samples that also measure the input-referred noise: the first of a "
                         "draw (and a run without mismatch), every one, or none")
    args = ap.parse_args(argv)
    cpu0 = resource.getrusage(resource.RUSAGE_SELF)
    t0 = time.time()
    bench = None
    try:
        setup = make_setup(args)
        mismatch = bool(re.search(r"(?im)^\.param\s+mc_mm_switch\s*=\s*1\s*$",
                                  setup.header.read_text(errors="replace")))
        print(f"wendqs sampler at corner {setup.corner} (vdd {setup.vdd} V), seed {setup.seed}, "
              f"{'with' if mismatch else 'without'} mismatch")
        bench = Bench(setup)
        figs = trim(bench, args.park * 1e-12, reach=args.park_reach * 1e-12)
        runs, sim_ns = bench.runs, bench.sim_ns
        cpu_ng = bench.close()
        bench = None
        if noise_sample(setup.seed, args.noise):
            print("input-referred noise (one noiseless ramp, two noisy passes, a probit fit)")
            c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
            _, noise = sampler_noise.input_noise(
                setup.corner, setup.rundir / "noise", header=setup.header,
                netlist=os.environ.get("SIGNOFF_NETLIST") or None, vdd=setup.vdd)
            c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
            noise["noise_cpu_s"] = (c1.ru_utime + c1.ru_stime) - (c0.ru_utime + c0.ru_stime)
            figs.update(noise)
            cpu_ng += noise["noise_cpu_s"]
    except (BenchError, sampler_noise.NoiseError, ValueError, OSError) as e:
        if bench is not None:
            try:
                bench.close()
            except (BenchError, OSError):
                pass
        print(f"Error: {e}")
        return 1
    cpu1 = resource.getrusage(resource.RUSAGE_SELF)
    figs["mismatch"] = int(mismatch)
    figs["points"] = runs
    figs["simulated_ns"] = sim_ns
    figs["cpu_s"] = cpu_ng + (cpu1.ru_utime - cpu0.ru_utime) + (cpu1.ru_stime - cpu0.ru_stime)
    figs["wall_s"] = time.time() - t0
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
