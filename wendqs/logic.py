"""Training logic: the bit-level lane's tables, Icarus runs and the logic bench."""
from __future__ import annotations

import argparse
import concurrent.futures
import contextlib
import functools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import cores, model

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "logic"

UI_PS = 500
CODES = 256
TAPS = 32
MID_TAP = 16
LEVEL_LINES = 16 * UI_PS

# tb/lane_model.sv puts bit k of the byte captured at clk250's rise T (ps) on
# data-grid bit T / 500 + PIPE_BITS + latency + k, and clk250 rises at 2000 ps
# + 4000 j.  The reference needs both to know which way 1010 crosses.
PIPE_BITS = 32
FIRST_RISE_BIT = 4


# ---------------------------------------------------------------- tables

@dataclass
class DelayMap:
    corner: str
    insertion_ps: float
    range_ps: float
    step_max_ps: float
    step_max_code: int
    duty_error_ps: float
    steps_ps: np.ndarray          # 255 steps, code n to n + 1
    s0_ps: np.ndarray | None = None     # a measured map's own instants (256 each)
    s1_ps: np.ndarray | None = None
    condition: str = ""

    def duty_ps(self, code: int) -> float:
        """S1's instant less S0's and a UI at a code (the synthetic map's one figure)."""
        if self.s0_ps is None:
            return self.duty_error_ps
        return float(self.s1_ps[code] - self.s0_ps[code] - UI_PS)

    def own_phase_ps(self) -> float:
        """A measured map's S0 code-0 phase against the data grid, as the lane has it."""
        if self.s0_ps is None:
            raise ValueError(f"the {self.corner}-like map is synthetic: it has no phase of its own")
        return float(self.s0_ps[0] % UI_PS)


@dataclass
class Tables:
    s0_ps: np.ndarray
    s1_ps: np.ndarray
    lvl_mv: np.ndarray
    vref_mv: np.ndarray
    offset0_mv: float
    offset1_mv: float
    noise_mv: float
    jitter_ps: float
    xtalk_mv: float
    seed: int


def _need(table: dict, key: str, where: str):
    if key not in table:
        raise ValueError(f"{where}: missing key {key!r}")
    return table[key]


def _measured_map(spec: dict, where: str) -> DelayMap:
    """A map of S0's and S1's instants from a transistor run (python -m wendqs.strobe_maps)."""
    s0 = np.asarray(_need(spec, "s0_ps", where), dtype=float)
    s1 = np.asarray(_need(spec, "s1_ps", where), dtype=float)
    for name, x in (("s0_ps", s0), ("s1_ps", s1)):
        if x.shape != (CODES,) or not np.all(np.isfinite(x)):
            raise ValueError(f"{where}: {name} needs {CODES} finite numbers")
        if np.any(np.abs(np.diff(x)) >= UI_PS) or x[-1] <= x[0]:
            raise ValueError(f"{where}: {name} does not rise with the code")
    duty = s1 - s0 - UI_PS
    if np.any(np.abs(duty) >= UI_PS / 2):
        raise ValueError(f"{where}: S1 is not about a UI after S0 at every code")
    steps = np.diff(s0)
    k = int(np.argmax(steps))
    return DelayMap(corner=str(_need(spec, "corner", where)), insertion_ps=float(s0[0]),
                    range_ps=float(s0[-1] - s0[0]), step_max_ps=float(steps[k]), step_max_code=k,
                    duty_error_ps=float(np.median(duty)), steps_ps=steps, s0_ps=s0, s1_ps=s1,
                    condition=str(_need(spec, "condition", where)))


def load_map(path: Path) -> DelayMap:
    """A delay map from its typed description (tests/cases/maps/*.toml), or
    a measured one, which gives both samplers' instants."""
    path = Path(path)
    spec = tomllib.loads(path.read_text())
    where = str(path)
    if "s0_ps" in spec or "s1_ps" in spec:
        return _measured_map(spec, where)
    weights = np.asarray(_need(spec, "fine_weights", where), dtype=float)
    if weights.shape != (16,) or np.any(weights <= 0):
        raise ValueError(f"{where}: fine_weights needs 16 positive numbers")
    code_max = int(_need(spec, "step_max_code", where))
    if not 0 <= code_max < CODES - 1:
        raise ValueError(f"{where}: step_max_code {code_max} is not a step (0..254)")
    range_ps = float(_need(spec, "range_ps", where))
    step_max = float(_need(spec, "step_max_ps", where))
    carry = float(_need(spec, "carry_weight", where))
    tilt = float(_need(spec, "tilt", where))

    # Shape the steps, then scale all but the largest to fill the range
    n = np.arange(CODES - 1)
    shape = weights[n % 16] * np.where(n % 16 == 15, carry, 1.0) * (1.0 + tilt * (n / (CODES - 2) - 0.5))
    others = np.ones(CODES - 1, dtype=bool)
    others[code_max] = False
    steps = np.empty(CODES - 1)
    steps[others] = shape[others] * (range_ps - step_max) / shape[others].sum()
    steps[code_max] = step_max
    if steps[others].max() >= step_max:
        raise ValueError(f"{where}: a shaped step ({steps[others].max():.1f} ps) is not below step_max_ps")
    return DelayMap(corner=str(_need(spec, "corner", where)),
                    insertion_ps=float(_need(spec, "insertion_ps", where)),
                    range_ps=range_ps, step_max_ps=step_max, step_max_code=code_max,
                    duty_error_ps=float(_need(spec, "duty_error_ps", where)), steps_ps=steps)


def sampling_instants(dmap: DelayMap, phase_ps: float) -> tuple[np.ndarray, np.ndarray]:
    """s0_ps and s1_ps with S0's code-0 instant phase_ps after a data-grid boundary."""
    if not 0.0 <= phase_ps < UI_PS:
        raise ValueError(f"phase {phase_ps} ps is outside one UI")
    base = UI_PS * math.floor(dmap.insertion_ps / UI_PS) + phase_ps
    if dmap.s0_ps is not None:
        return base + dmap.s0_ps - dmap.s0_ps[0], base + dmap.s1_ps - dmap.s0_ps[0]
    s0 = base + np.concatenate([[0.0], np.cumsum(dmap.steps_ps)])
    s1 = s0 + UI_PS + dmap.duty_error_ps
    return s0, s1


def _ramp_rc(t: np.ndarray, tau: float, ramp: float) -> np.ndarray:
    """A 0-to-1 ramp of length ramp through one RC of tau, from t = 0."""
    t = np.asarray(t, dtype=float)
    out = np.zeros_like(t)
    a = (t > 0) & (t < ramp)
    out[a] = (t[a] - tau * (1.0 - np.exp(-t[a] / tau))) / ramp
    b = t >= ramp
    out[b] = 1.0 - (tau / ramp) * (np.exp(-(t[b] - ramp) / tau) - np.exp(-t[b] / tau))
    return out


def _half_time(tau: float, ramp: float) -> float:
    lo, hi = 0.0, ramp + 20.0 * tau
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if _ramp_rc(np.array([mid]), tau, ramp)[0] < 0.5:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def _level_function(v_low: float, swing: float, tau_fall: float, fall_over_rise: float, ramp: float):
    """Level against time for bits b[m-2..m+1], t counted from the start of bit m."""
    tau_rise = tau_fall / fall_over_rise
    mean_half = 0.5 * (_half_time(tau_rise, ramp) + _half_time(tau_fall, ramp))

    def level(bits: tuple[int, int, int, int], t: np.ndarray) -> np.ndarray:
        t = np.asarray(t, dtype=float)
        v = np.full_like(t, float(bits[0]))
        for j, start in ((1, -UI_PS), (2, 0.0), (3, UI_PS)):
            change = bits[j] - bits[j - 1]
            if change:
                tau = tau_rise if change > 0 else tau_fall
                v += change * _ramp_rc(t - start + mean_half, tau, ramp)
        return v_low + swing * v

    return level


def _bits_of(ctx: int) -> tuple[int, int, int, int]:
    return ((ctx >> 3) & 1, (ctx >> 2) & 1, (ctx >> 1) & 1, ctx & 1)


def _slowest_slew(level, mid: float) -> float:
    """Slowest slew (mV/ps) through mid over every crossing at the start of a bit."""
    t = np.linspace(-80.0, 80.0, 3201)
    slowest = math.inf
    for ctx in range(16):
        bits = _bits_of(ctx)
        if bits[1] == bits[2]:
            continue
        v = level(bits, t)
        k = np.nonzero(np.diff(v >= mid))[0]
        if len(k) != 1:
            raise ValueError(f"context {ctx:04b}: {len(k)} crossings near the boundary")
        slowest = min(slowest, abs(v[k[0] + 1] - v[k[0]]) / (t[1] - t[0]))
    return slowest


_LEVELS: dict[str, tuple[np.ndarray, np.ndarray, dict]] = {}


def level_table(channel: dict, corner: str, route: str) -> tuple[np.ndarray, np.ndarray, dict]:
    """lvl_mv (16 * 500) and vref_mv (32) of one corner and route, and what set them."""
    key = json.dumps([channel["corner"][corner], channel["route"][route], corner], sort_keys=True)
    if key not in _LEVELS:
        _LEVELS[key] = _level_table(channel, corner, route)
    lvl, vref, info = _LEVELS[key]
    return lvl.copy(), vref.copy(), dict(info)


def _level_table(channel: dict, corner: str, route: str) -> tuple[np.ndarray, np.ndarray, dict]:
    c = channel["corner"][corner]
    r = channel["route"][route]
    vdd_mv = 1000.0 * float(c["vdd"])
    swing = float(r["swing_mv"][corner])
    target = float(r["slew_mv_per_ps"][corner])
    ramp = float(r["ramp_ps"])
    ratio = float(r["fall_over_rise"])
    mid = vdd_mv / 2.0
    v_low = mid - swing / 2.0

    # Slowest edge (falling) sized for the target slew at the trip level
    lo, hi = 5.0, 400.0
    for _ in range(50):
        tau = math.sqrt(lo * hi)
        if _slowest_slew(_level_function(v_low, swing, tau, ratio, ramp), mid) > target:
            lo = tau
        else:
            hi = tau
    tau_fall = math.sqrt(lo * hi)
    level = _level_function(v_low, swing, tau_fall, ratio, ramp)
    p = np.arange(UI_PS, dtype=float)
    lvl = np.concatenate([level(_bits_of(ctx), p) for ctx in range(16)])
    vref = mid + (np.arange(TAPS) - MID_TAP) * float(c["vref_step_mv"])
    info = {"tau_fall_ps": tau_fall, "tau_rise_ps": tau_fall / ratio,
            "slew_mv_per_ps": _slowest_slew(level, mid), "mid_mv": mid, "swing_mv": swing}
    return lvl, vref, info


def load_channel(path: Path | None = None) -> dict:
    path = Path(path) if path else CASES / "logic" / "channel.toml"
    channel = tomllib.loads(path.read_text())
    for key in ("corner", "route", "params"):
        _need(channel, key, str(path))
    return channel


def synthetic_tables(dmap: DelayMap, channel: dict, route: str, phase_ps: float, **params) -> Tables:
    """Tables of doc/model.md for one map, route and code-0 phase."""
    s0, s1 = sampling_instants(dmap, phase_ps)
    lvl, vref, _ = level_table(channel, dmap.corner, route)
    p = dict(channel["params"])
    p.update(params)
    return Tables(s0_ps=s0, s1_ps=s1, lvl_mv=lvl, vref_mv=vref,
                  offset0_mv=float(p["offset0_mv"]), offset1_mv=float(p["offset1_mv"]),
                  noise_mv=float(p["noise_mv"]), jitter_ps=float(p["jitter_ps"]),
                  xtalk_mv=float(p["xtalk_mv"]), seed=int(p["seed"]))


def write_tables(folder: Path, tables: Tables) -> Path:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, values in (("s0_ps.txt", tables.s0_ps), ("s1_ps.txt", tables.s1_ps),
                         ("lvl_mv.txt", tables.lvl_mv), ("vref_mv.txt", tables.vref_mv)):
        (folder / name).write_text("".join(f"{v:.4f}\n" for v in values))
    (folder / "params.txt").write_text(
        f"{tables.offset0_mv:.4f}\n{tables.offset1_mv:.4f}\n{tables.noise_mv:.4f}\n"
        f"{tables.jitter_ps:.4f}\n{tables.xtalk_mv:.4f}\n{tables.seed:d}\n")
    return folder


def read_tables(folder: Path) -> Tables:
    """The tables of one route folder, read by the model's reader and checked
    further for the behavioural lane."""
    folder = Path(folder)
    t = model.read_tables(folder)
    s0, s1, vref = t["s0_ps"], t["s1_ps"], t["vref_mv"]
    # A small step back is allowed (the ff delay line has one), a jump of a UI
    # or a fall over the whole range means the map was not unwrapped
    for name, x in (("s0_ps", s0), ("s1_ps", s1)):
        if np.any(np.abs(np.diff(x)) >= UI_PS) or x[-1] <= x[0]:
            raise ValueError(f"{folder}: {name} is not unwrapped to rise with the code")
    if np.any(np.diff(vref) <= 0):
        raise ValueError(f"{folder}: vref_mv does not rise with the code")
    if min(t["noise_mv"], t["rj_ps"], t["xtalk_mv"]) < 0:
        raise ValueError(f"{folder}/params.txt: noise, jitter and crosstalk must be >= 0")
    return Tables(s0_ps=s0, s1_ps=s1, lvl_mv=t["lvl_mv"].reshape(-1), vref_mv=vref,
                  offset0_mv=float(t["offset0_mv"]), offset1_mv=float(t["offset1_mv"]),
                  noise_mv=float(t["noise_mv"]), jitter_ps=float(t["rj_ps"]),
                  xtalk_mv=float(t["xtalk_mv"]), seed=int(t["seed"]))


# ---------------------------------------------------------------- Icarus runs

class SimulationError(RuntimeError):
    """A build or simulation that did not run to its end."""


def rtl_sources() -> list[Path]:
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise SimulationError(f"no SystemVerilog in {RTL}")
    return sources


@functools.cache
def _icarus_class():
    from cocotb_tools.runner import Icarus

    class TimedIcarus(Icarus):
        """cocotb's Icarus runner, adding up the CPU time of what it starts."""

        cpu_s = 0.0

        # Reap each child with wait4 to get its own CPU time, because the
        # process-wide children's times mix cases that run side by side.  This
        # overrides cocotb 2.1's _execute_cmds and keeps its behaviour otherwise
        def _execute_cmds(self, cmds, cwd, stdout=None):
            for cmd in cmds:
                stderr = None if stdout is None else subprocess.STDOUT
                process = subprocess.Popen(cmd, cwd=cwd, env=self.env, stdout=stdout, stderr=stderr)
                try:
                    _, status, usage = os.wait4(process.pid, 0)
                except BaseException:
                    process.kill()
                    process.wait()
                    raise
                process.returncode = os.waitstatus_to_exitcode(status)
                self.cpu_s += usage.ru_utime + usage.ru_stime
                if process.returncode != 0:
                    raise RuntimeError(f"Command failed with return code: {process.returncode}")

    return TimedIcarus


class Simulator:
    """The bench (tb_top) and the logic alone (wendqs_logic), built once each
    and run from any number of threads.  Each Icarus run takes a core of the
    pool, unless the caller already holds cores for all of them (held)."""

    def __init__(self, build_dir: Path = BUILD / "sim", held: bool = False):
        import logging
        logging.getLogger("cocotb").setLevel(logging.WARNING)
        self.build_dir = Path(build_dir)
        self._core = contextlib.nullcontext if held else cores.core
        self.built: dict[str, Path] = {}
        self._lock = threading.Lock()
        self._local = threading.local()
        if str(TB) not in sys.path:
            sys.path.insert(0, str(TB))

    def _own_runners(self) -> dict:
        # cocotb's runners keep each test's settings on themselves: one a thread
        if not hasattr(self._local, "runners"):
            self._local.runners = {}
        return self._local.runners

    def _build(self, runner, top: str) -> Path:
        sources = rtl_sources()
        if top == "tb_top":
            sources += [TB / "lane_model.sv", TB / "tb_top.sv"]
        folder = self.build_dir / top
        folder.mkdir(parents=True, exist_ok=True)
        try:
            with self._core():
                runner.build(sources=sources, hdl_toplevel=top, build_args=["-g2012"],
                             build_dir=folder, always=True, log_file=folder / "build.log")
        except (RuntimeError, SystemExit) as err:
            log = (folder / "build.log")
            text = log.read_text() if log.is_file() else ""
            raise SimulationError(f"build of {top} failed: {err}\n{text}") from None
        return folder

    def _runner(self, top: str):
        runners = self._own_runners()
        if top not in runners:
            runners[top] = _icarus_class()()
        # Build under the lock: every thread runs the one compiled bench
        with self._lock:
            if top not in self.built:
                self.built[top] = self._build(runners[top], top)
        return runners[top], self.built[top]

    def cpu_seconds(self) -> float:
        """CPU time of the calling thread and of the simulations it ran."""
        return time.thread_time() + sum(r.cpu_s for r in self._own_runners().values())

    def run(self, top: str, test: str, job: dict, workdir: Path, plusargs: list[str] = ()) -> dict:
        """Run one cocotb test with its job; returns what the test saved."""
        runner, folder = self._runner(top)
        workdir = Path(workdir).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        out = workdir / f"{test}.json"
        out.unlink(missing_ok=True)
        job = dict(job, out=str(out))
        job_file = workdir / f"{test}.job.json"
        job_file.write_text(json.dumps(job))
        results = workdir / f"{test}.results.xml"
        log = workdir / f"{test}.log"
        try:
            with self._core():
                runner.test(test_module="logic_tests", hdl_toplevel=top, hdl_toplevel_lang="verilog",
                            testcase=test, plusargs=list(plusargs), extra_env={"WENDQS_JOB": str(job_file)},
                            build_dir=folder, test_dir=workdir, results_xml=str(results), log_file=log)
        except (RuntimeError, SystemExit) as err:
            raise SimulationError(f"{test} in {workdir}: simulation failed ({err}); see {log}") from None
        if not results.is_file():
            raise SimulationError(f"{test} in {workdir}: no results file; see {log}")
        failures = [tc for tc in ET.parse(results).iter("testcase")
                    if tc.find("failure") is not None or tc.find("error") is not None]
        ran = [tc for tc in ET.parse(results).iter("testcase")]
        if not ran or failures:
            raise SimulationError(f"{test} in {workdir}: the cocotb test failed; see {log}")
        if not out.is_file():
            raise SimulationError(f"{test} in {workdir}: the test saved no result; see {log}")
        return json.loads(out.read_text())


# ---------------------------------------------------------------- reference

# A code is clean for a sampler when a PRBS7 point of WINDOW_BITS bits more
# likely counts no error than some, that is with fewer than ln 2 wrong bits
# expected.
WINDOW_BITS = 64
def _level(tables: Tables, history: np.ndarray, p: np.ndarray) -> np.ndarray:
    p = np.clip(np.asarray(p).astype(int), 0, UI_PS - 1)
    return tables.lvl_mv[np.asarray(history) * UI_PS + p]


def _grid_position(t: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    m = np.floor(np.asarray(t, dtype=float) / UI_PS).astype(int)
    return m, np.asarray(t, dtype=float) - m * UI_PS


def _instants(tables: Tables, sampler: int) -> np.ndarray:
    return tables.s0_ps if sampler == 0 else tables.s1_ps


def _offset(tables: Tables, sampler: int) -> float:
    return tables.offset0_mv if sampler == 0 else tables.offset1_mv


def clock_pattern_bit(m: np.ndarray, latency: int, pattern: str = "1010") -> np.ndarray:
    """Bit m of the data grid while the TX sends 1010 (or 0101)."""
    first = ((np.asarray(m) - latency - FIRST_RISE_BIT - PIPE_BITS) % 2 == 0).astype(int)
    return first if pattern == "1010" else 1 - first


def _clock_history(bit: np.ndarray) -> np.ndarray:
    return np.where(bit == 1, 0b1010, 0b0101)


def clock_decisions(tables: Tables, sampler: int, latency: int, tap: int = MID_TAP,
                    pattern: str = "1010") -> np.ndarray:
    """Each code's decision of one sampler under 1010 at its nominal instant."""
    m, p = _grid_position(_instants(tables, sampler))
    history = _clock_history(clock_pattern_bit(m, latency, pattern))
    return (_level(tables, history, p) > tables.vref_mv[tap] + _offset(tables, sampler)).astype(int)


def crossing_codes(decisions: np.ndarray) -> list[int]:
    return [int(c) for c in np.nonzero(np.diff(decisions))[0] + 1]


def table_crossings(tables: Tables, latency: int) -> list[list[int]]:
    """Each sampler's crossings under 1010 at mid-ladder, from the tables alone."""
    return [crossing_codes(clock_decisions(tables, s, latency)) for s in (0, 1)]


def error_probability(tables: Tables, sampler: int, tap: int) -> np.ndarray:
    """Each code's probability that the sampler reads a PRBS bit wrong, over
    the 16 bit histories, with its jitter, noise and crosstalk."""
    t0 = _instants(tables, sampler)
    m0, _ = _grid_position(t0)
    threshold = tables.vref_mv[tap] + _offset(tables, sampler)
    if tables.jitter_ps > 0:
        jitter = np.linspace(-4.0, 4.0, 33)
        weights = np.exp(-0.5 * jitter ** 2)
        weights /= weights.sum()
    else:
        jitter, weights = np.zeros(1), np.ones(1)
    xtalk = np.linspace(-1.0, 1.0, 9) * tables.xtalk_mv
    t = t0[:, None] + tables.jitter_ps * jitter[None, :]
    m, p = _grid_position(t)
    position = np.clip(m0[:, None] - m + 2, 0, 3)     # the expected bit's place in the history
    wrong = np.zeros(CODES)
    for history in range(16):
        expected = (history >> (3 - position)) & 1
        level = _level(tables, np.full(t.shape, history), p)
        margin = np.where(expected == 1, 1.0, -1.0)[..., None] * (level[..., None] + xtalk - threshold)
        if tables.noise_mv > 0:
            from scipy.special import ndtr
            miss = ndtr(-margin / tables.noise_mv)
        else:
            miss = (margin <= 0).astype(float)
        wrong += (miss.mean(axis=2) * weights[None, :]).sum(axis=1)
    return wrong / 16.0


def clean_codes(tables: Tables, sampler: int, tap: int) -> np.ndarray:
    """True where a PRBS7 point at that code and tap is more likely clean than not."""
    return WINDOW_BITS * error_probability(tables, sampler, tap) < math.log(2.0)


def longest_run(flags: np.ndarray, first: int, last: int) -> tuple[int, int] | None:
    """The longest run of True in flags[first..last], earliest on a tie."""
    best, start = None, None
    for c in range(first, last + 1):
        if flags[c]:
            start = c if start is None else start
            if best is None or c - start > best[1] - best[0]:
                best = (start, c)
        else:
            start = None
    return best


# A sampler's crossings closer than this are noise at one crossing, not a UI
# apart (rtl/train2d.sv)
PITCH_MIN = 32


def _pitch(crossings: list[list[int]]) -> int:
    """The widest gap between one sampler's neighbouring crossings, 0 where
    none is a UI."""
    gaps = [b - a for xs in crossings for a, b in zip(xs[:8], xs[1:8])]
    widest = max(gaps, default=0)
    return widest if widest >= PITCH_MIN else 0


def end_floor(crossings: list[list[int]]) -> int:
    """Where no sampler crossed twice a UI apart: the least UI in codes that
    the crossings leave, the larger of the last crossing and the codes from
    the first one to the end of the range."""
    merged = sorted(crossings[0][:8] + crossings[1][:8])
    return max(merged[-1], CODES - merged[0]) if merged else 0


def eye_interval(crossings: list[list[int]], clean: np.ndarray, pitch: int):
    """The earliest run clean for both samplers between two neighbouring
    crossings; where there is no pitch, the run beyond the crossings at the
    longer end of the range, then at the other.  An end's bounds are 0 or
    CODES (one past the last code)."""
    merged = sorted(crossings[0][:8] + crossings[1][:8])
    half = pitch // 2
    for xa, xb in zip(merged, merged[1:]):
        if pitch == 0 or xb - xa < half or xb == xa:
            continue
        run = longest_run(clean, xa, xb - 1)
        if run and half <= run[1] - run[0] + 1 <= pitch:
            return (xa, xb), run
    if pitch or not merged:
        return None, None
    floor = end_floor(crossings)
    lower, upper = (0, merged[0]), (merged[-1], CODES)
    sides = (lower, upper) if merged[0] >= CODES - merged[-1] else (upper, lower)
    for xa, xb in sides:
        run = longest_run(clean, xa, xb - 1)
        if run and floor // 2 <= run[1] - run[0] + 1 <= floor:
            return (xa, xb), run
    return None, None


def ones_fraction(tables: Tables, sampler: int, code: int, pattern: str, latency: int) -> np.ndarray:
    """Expected fraction of ones at each of the 32 taps, jitter, noise and crosstalk included."""
    t0 = _instants(tables, sampler)[code]
    m0, _ = _grid_position(t0)
    jitter = np.linspace(-4.0, 4.0, 81)
    weights = np.exp(-0.5 * jitter ** 2)
    weights /= weights.sum()
    t = t0 + tables.jitter_ps * jitter
    m, p = _grid_position(t)
    bit_m = clock_pattern_bit(m, latency, pattern)
    level = _level(tables, _clock_history(bit_m), p)
    xtalk = np.linspace(-1.0, 1.0, 21) * tables.xtalk_mv
    threshold = tables.vref_mv + _offset(tables, sampler)
    over = level[None, :, None] + xtalk[None, None, :] - threshold[:, None, None]
    if tables.noise_mv > 0:
        from scipy.special import ndtr
        prob = ndtr(over / tables.noise_mv)
    else:
        prob = (over > 0).astype(float)
    return (prob.mean(axis=2) * weights[None, :]).sum(axis=1)


def trim_curves(tables: Tables, sampler: int, code: int, latency: int) -> tuple[np.ndarray, np.ndarray]:
    return (ones_fraction(tables, sampler, code, "1010", latency),
            ones_fraction(tables, sampler, code, "0101", latency))


def trim_margin(tables: Tables, sampler: int, code: int, latency: int) -> float:
    """How far both patterns' fractions of ones are past one half at the
    ladder's ends (negative: a pattern never flips)."""
    return min(min(f[0] - 0.5, 0.5 - f[-1]) for f in trim_curves(tables, sampler, code, latency))


def expected_trim(tables: Tables, sampler: int, code: int, latency: int) -> int | None:
    """The tap the trim should find at this code, or None when a pattern cannot flip."""
    fa, fb = trim_curves(tables, sampler, code, latency)
    for f in (fa, fb):
        if not (f[0] > 0.5 and f[-1] < 0.5):
            return None
    return int(math.floor((fa.sum() + fb.sum()) / 2.0))


def trim_candidates(crossings: list[int], bounds: tuple[int, int]) -> list[int]:
    """Codes a sampler's trim tries in turn: at its crossing below the eye the
    first code past it and the last code before it, then the same above."""
    own = crossings[:8]
    below = [x for x in own if x <= bounds[0]]
    above = [x for x in own if x >= bounds[1]]
    sides = ([below[-1]] if below else []) + ([above[0]] if above else [])
    return [code for x in sides for code in (x, x - 1)]


@dataclass
class Reference:
    crossings: list[list[int]]
    pitch: int
    bounds: tuple[int, int] | None = None
    run_mid: tuple[int, int] | None = None
    trim_codes: list[int | None] = field(default_factory=lambda: [None, None])
    vrefs: list[int | None] = field(default_factory=lambda: [None, None])
    retried: list[bool] = field(default_factory=lambda: [False, False])
    run: tuple[int, int] | None = None
    centre: float | None = None
    status: str = "NO_EYE"


def reference(tables: Tables, latency: int = 0, crossings: list[list[int]] | None = None,
              vrefs: list[int] | None = None) -> Reference:
    """What the training should find on these tables.

    The crossings come from the tables unless given (a run's own, which
    differ from these by a code where a crossing sits between two codes);
    the eye's final run is taken at the given taps, else at the expected ones.
    """
    if crossings is None:
        crossings = table_crossings(tables, latency)
    ref = Reference(crossings=[list(x) for x in crossings], pitch=_pitch(crossings))
    clean_mid = clean_codes(tables, 0, MID_TAP) & clean_codes(tables, 1, MID_TAP)
    ref.bounds, ref.run_mid = eye_interval(ref.crossings, clean_mid, ref.pitch)
    if ref.bounds is None:
        return ref
    for s in (0, 1):
        for k, code in enumerate(trim_candidates(ref.crossings[s], ref.bounds)):
            tap = expected_trim(tables, s, code, latency)
            if tap is not None:
                ref.trim_codes[s], ref.vrefs[s], ref.retried[s] = code, tap, k >= 2
                break
        if ref.vrefs[s] is None:
            ref.status = "NO_TRIM"
            return ref
    taps = vrefs if vrefs is not None else ref.vrefs
    clean = clean_codes(tables, 0, taps[0]) & clean_codes(tables, 1, taps[1])
    ref.run = longest_run(clean, ref.bounds[0], ref.bounds[1] - 1)
    if ref.run is None:
        return ref
    ref.centre = 0.5 * (ref.run[0] + ref.run[1])
    ref.status = "TRAINED"
    return ref


# ---------------------------------------------------------------- training

CENTRE_BIAS_MAX = 0.5
TRAIN_BUDGET_CYCLES = 20000        # 160 us of cw (8 ns), against 63-104 us a training
FRAME_BUDGET_CYCLES = 2000
SETTLE_NS = 64.0                   # least time from a setting's change at the lane to a decision a count uses
SETTLE_MIN_CYCLES = 10             # SETTLE's least value (rtl/regs.sv)
SETTLE_WRITTEN = 0x1400            # no settle, and a margin of 20 cycles to show that the write landed
EN_B_MOVES_MIN = 10                # en_b changes at the pin that the CTRL writes must make
WORDS = 200
RETRAIN_WORDS = 200                # words sent before the drift, after it and after the second training
RETRAIN_CODES = 2                  # the second training's code against the drift's, and its taps against the first's

TRACE_COLUMNS = ("time_ns", "step", "code", "vref0", "vref1", "pattern", "slip",
                 "err0", "err1", "ones0", "ones1", "frame")
STEP_CROSSINGS, STEP_EYE, STEP_TRIM, STEP_EDGES, STEP_FRAME, STEP_FINAL = 3, 7, 11, 14, 17, 19


def read_trace(path: Path) -> np.ndarray:
    """The training trace as a structured array, one row a point."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(TRACE_COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, needs {len(TRACE_COLUMNS)}")
        rows.append(tuple(float(x) for x in fields))
    if not rows:
        raise ValueError(f"{path}: no training points")
    return np.array(rows, dtype=[(name, float) for name in TRACE_COLUMNS])


def read_word_log(path: Path) -> tuple[list[tuple[float, int]], list[tuple[float, int]]]:
    """Words taken (T) and received (R) from the bench's word log, each as
    (time in ns, word), in log order."""
    taken, received = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 3 or fields[0] not in ("T", "R"):
                raise ValueError
            entry = (float(fields[1]), int(fields[2], 16))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a word line: {line!r}") from None
        if not 0 <= entry[1] <= 0xFFFF:
            raise ValueError(f"{path}:{number}: {fields[2]} is not a 16-bit word")
        (taken if fields[0] == "T" else received).append(entry)
    return taken, received


def _find(words: list[int], word: int, start: int) -> int | None:
    for k in range(start, len(words)):
        if words[k] == word:
            return k
    return None


def _came_out(words: list[int], expect: list[int], start: int, label: str) -> tuple[int | None, str | None]:
    """Where the run of words `expect` starts in `words` from `start` on, and
    how it misses: never found, or cut or wrong from some word on."""
    k = _find(words, expect[0], start)
    if k is None:
        return None, f"the first word taken {label} ({expect[0]:04x}) never came out"
    got = words[k:k + len(expect)]
    if got == expect:
        return k, None
    bad = next((j for j in range(len(got)) if got[j] != expect[j]), len(got))
    return k, (f"{len(expect) - bad} of the {len(expect)} words taken {label} are missing "
               f"or wrong from word {bad} on")


def retrain_window(taken: list[tuple[float, int]], received: list[tuple[float, int]],
                   start_ns: float) -> tuple[dict, list[str]]:
    """The retraining window from the word log, and every way the words miss.

    The window is the longest gap between two words taken, and it must open
    after the command written at start_ns.  Every word taken before it must
    come out in order and equal, then (after any words that were not taken,
    the pattern sent in the window) every word taken after it.  The received
    log starts with words taken before the log did, so the first word taken
    is searched for."""
    if len(taken) < 2:
        return {}, [f"{len(taken)} words taken"]
    gaps = [taken[k + 1][0] - taken[k][0] for k in range(len(taken) - 1)]
    split = int(np.argmax(gaps)) + 1
    if taken[split - 1][0] < start_ns:
        return {}, [f"tx_ready's longest gap opens at {taken[split - 1][0]:.1f} ns, "
                    f"before the start at {start_ns:.1f} ns"]
    before = [w for _, w in taken[:split]]
    after = [w for _, w in taken[split:]]
    times_before = [t for t, _ in taken[:split]]
    times_after = [t for t, _ in taken[split:]]
    words = [w for _, w in received]
    misses = []

    # Words taken before the start, then those taken after it
    first, miss = _came_out(words, before, 0, "before the start")
    if miss:
        return {}, [miss]
    last = first + len(before) - 1
    resume, miss = _came_out(words, after, last + 1, "after the training")
    if resume is None:
        return {}, [miss]
    if miss:
        misses.append(miss)

    # Time from taking to coming out, and the window on both sides
    latency = [received[first + k][0] - times_before[k] for k in range(len(before))]
    latency += [received[resume + k][0] - times_after[k] for k in range(min(len(after), len(words) - resume))]
    window = {
        "tx_ready_low_us": (times_after[0] - times_before[-1]) / 1000.0,
        "rx_gap_us": (received[resume][0] - received[last][0]) / 1000.0,
        "words_between": resume - last - 1,
        "latency_ns": [min(latency), max(latency)],
        "last_before_out_ns": received[last][0] - start_ns,
        "words_before": len(before),
        "words_after": len(after),
    }
    return window, misses


def _simulate(sim: Simulator, tables: Path, workdir: Path, route: str, plusargs: list[str],
              latencies: list[int] = (), words: int = WORDS, extra: dict | None = None) -> dict:
    if route not in ("long", "short"):
        raise ValueError(f"route {route!r} is neither long nor short")
    workdir = Path(workdir).resolve()
    trace = workdir / "trace.txt"
    job = {"route": route, "budget_cycles": TRAIN_BUDGET_CYCLES, "words": words,
           "latencies": list(latencies), "frame_budget_cycles": FRAME_BUDGET_CYCLES}
    job.update(extra or {})
    words = workdir / "words.txt"
    args = [f"+tables={Path(tables).resolve()}", f"+trace={trace}", f"+words={words}"] + list(plusargs)
    result = sim.run("tb_top", "train", job, workdir, args)
    result["trace"] = str(trace)
    result["word_log"] = str(words)
    return result


def train(tables: Path, workdir: Path, route: str, seed: int = 1) -> dict:
    """Train the RTL on the behavioural lane from one table folder (doc/model.md).

    Runs Icarus through cocotb from reset release to TRAINED or a failure
    status and returns status, dl_code, vref0, vref1, train_time_us, the
    crossing codes of each sampler, the eye run and the path of the trace.
    seed replaces params.txt's seed.  Raises SimulationError when the build
    or the simulation fails, and ValueError on a table that breaks the format.
    """
    tables = Path(tables)
    source = read_tables(tables)
    workdir = Path(workdir)
    folder = workdir / "tables"
    if folder.resolve() != tables.resolve():
        write_tables(folder, replace(source, seed=int(seed)))
    # Each training builds in its own folder, so trainings may run side by side
    result = _simulate(Simulator(workdir / "sim"), folder, workdir, route, [])
    if not result["finished"]:
        raise SimulationError(f"training did not end within {TRAIN_BUDGET_CYCLES} cw cycles; "
                              f"trace {result['trace']}")
    return {
        "status": result["status"],
        "dl_code": result["dl_code"],
        "vref0": result["vref0"],
        "vref1": result["vref1"],
        "train_time_us": result["train_time_us"],
        "crossings_s0": result["crossings_s0"],
        "crossings_s1": result["crossings_s1"],
        "eye": result["eye"],
        "edges": result["edges"],
        "trim_codes": result["trim_codes"],
        "slip": result["slip"],
        "final_errors": [result["final_err0"], result["final_err1"]],
        "words": result.get("words"),
        "settle": result["settle"],
        "route": route,
        "trace": result["trace"],
    }


# ---------------------------------------------------------------- bench cases

@dataclass
class Case:
    name: str
    group: str
    corner: str = "tt"
    route: str = "long"
    phase_ps: float = 200.0
    latency: int = 0
    offsets_mv: tuple[float, float] | None = None
    clean: bool = False
    stress: tuple[str, ...] = ()
    expect: str = "TRAINED"
    checks: tuple[str, ...] = ()
    latencies: tuple[int, ...] = ()
    job: tuple[tuple[str, int], ...] = ()
    map: str = ""                 # tests/cases/maps/MAP.toml, the corner's own where empty

    def map_path(self) -> Path:
        return CASES / "maps" / f"{self.map or self.corner}.toml"


def _cumulative(dmap: DelayMap, code: float) -> float:
    """Delay added from code 0 to a real-valued code (linear within a step)."""
    cum = np.concatenate([[0.0], np.cumsum(dmap.steps_ps)])
    k = min(int(math.floor(code)), CODES - 2)
    return cum[k] + (code - k) * dmap.steps_ps[k]


def phase_for_crossing(dmap: DelayMap, sampler: int, code: float) -> float:
    """The code-0 phase that puts one sampler's instant on a data boundary at a real code."""
    extra = dmap.duty_ps(min(max(int(round(code)), 0), CODES - 1)) if sampler == 1 else 0.0
    return float((-_cumulative(dmap, code) - extra) % UI_PS)


LONE_STEP_PS = 0.5


def lone_phases(dmap: DelayMap, route: str = "long", latency: int = 0,
                channel: dict | None = None) -> list[float]:
    """The code-0 phases, in steps of LONE_STEP_PS over a UI, at which no
    sampler crosses twice a UI apart (the reference's crossings, no noise)."""
    channel = channel or load_channel()
    out = []
    for phase in np.arange(0.0, UI_PS, LONE_STEP_PS):
        tables = synthetic_tables(dmap, channel, route, float(phase))
        crossings = table_crossings(tables, latency)
        if _pitch(crossings) == 0 and any(crossings):
            out.append(float(phase))
    return out


def lone_crossing_phase(dmap: DelayMap, route: str = "long", latency: int = 0,
                        channel: dict | None = None) -> float:
    """The middle of the widest band of lone_phases; a map with no such band fails."""
    phases = lone_phases(dmap, route, latency, channel)
    if not phases:
        raise ValueError(f"the {dmap.condition or dmap.corner} map has no phase with a lone crossing")
    return band_middle(phases)


def band_middle(phases: list[float]) -> float:
    """The middle of the widest run of phases LONE_STEP_PS apart, ascending
    over one UI; a run may wrap round from the end of the UI to its start."""
    if not phases:
        raise ValueError("no phases")
    bands = [[phases[0]]]
    for p in phases[1:]:
        if p - bands[-1][-1] <= LONE_STEP_PS + 1e-9:
            bands[-1].append(p)
        else:
            bands.append([p])
    if len(bands) > 1 and bands[0][0] == 0.0 and bands[-1][-1] >= UI_PS - LONE_STEP_PS - 1e-9:
        bands[0] = [p - UI_PS for p in bands.pop()] + bands[0]
    widest = max(bands, key=len)
    return float((0.5 * (widest[0] + widest[-1])) % UI_PS)


def map_cases(dmap: DelayMap, spread: int, start_index: int = 0, map_name: str = "",
              label: str = "") -> list[Case]:
    """Spread phases plus the hard ones: a crossing within the duty error of
    code 0 (V1) and, where the map's largest step is large, that step across a
    crossing (V5).  A map whose range is short of two UI adds the phases
    that leave a lone crossing near the top of the range and at its middle."""
    phases = [(UI_PS * (k + 0.5) / spread, "spread", ()) for k in range(spread)]
    duty_codes = dmap.duty_error_ps / float(np.mean(dmap.steps_ps[:16]))
    phases.append((phase_for_crossing(dmap, 0, max(1.5, duty_codes / 2.0)), "V1 S0 just above code 0", ("v1",)))
    phases.append((phase_for_crossing(dmap, 1, 2.5), "V1 S1 just above code 0", ("v1",)))
    if dmap.corner == "ff" and dmap.s0_ps is None and not map_name:
        phases.append((phase_for_crossing(dmap, 0, dmap.step_max_code + 0.5),
                       "V5 largest step across S0's crossing", ("v5",)))
    if dmap.range_ps < 2 * UI_PS:
        phases.append((phase_for_crossing(dmap, 0, CODES - 2.5), "S0 just below code 255", ()))
        phases.append((None, "each sampler's crossing alone in the range", ("lone",)))
    label = label or f"{dmap.corner} map"
    cases = []
    for k, (phase, what, checks) in enumerate(phases):
        index = start_index + k
        route = "long" if index % 2 == 0 else "short"
        latency = (7 * index) % 16
        if phase is None:
            # The band can be a few ps wide, and where the sampler meets the
            # other edge of 1010 (the other parity of latency) it can vanish
            bands = [(x % 16, lone_phases(dmap, route, x % 16)) for x in (latency, latency + 1)]
            latency, band = next(((x, b) for x, b in bands if b), bands[0])
            if not band:
                raise ValueError(f"the {dmap.condition or dmap.corner} map has no phase with a lone crossing")
            phase = band_middle(band)
        cases.append(Case(name=f"{label}, {route}, phase {phase:5.1f} ps ({what})",
                          group=label if map_name else f"{dmap.corner}-like map", corner=dmap.corner,
                          route=route, phase_ps=round(phase, 2), latency=latency,
                          checks=("centre", "duty") + checks, map=map_name))
    return cases


# Maps whose range is near or under two UI: the lane's own at the fast
# corner and at the two hot conditions of fast transistors (transistors, the
# delay line extracted), and the ff-like map shortened to just under 2 UI
SHORT_RANGE_MAPS = (("lane_ff_hot", "ff 1.89 V 125 C map", 8),
                    ("lane_ff_hot_low", "ff 1.71 V 125 C map", 6),
                    ("lane_ff", "ff lane map", 4),
                    ("ff_under_2ui", "ff-like map at 1.99 UI", 4))


def short_range_cases(start_index: int) -> list[Case]:
    """Each short-range map over a whole UI of phase, and the training at
    ff 1.89 V 125 C at the lane's own phase."""
    cases = []
    index = start_index
    for name, label, spread in SHORT_RANGE_MAPS:
        more = map_cases(load_map(CASES / "maps" / f"{name}.toml"), spread, index, name, label)
        cases += more
        index += len(more)
    hot = load_map(CASES / "maps" / "lane_ff_hot.toml")
    cases.append(Case(f"ff 1.89 V 125 C map, long, the lane's own phase {hot.own_phase_ps():.1f} ps",
                      "ff 1.89 V 125 C map", corner="ff", phase_ps=round(hot.own_phase_ps(), 2),
                      latency=9, checks=("centre", "duty"), map="lane_ff_hot"))
    return cases


def bench_cases() -> list[Case]:
    maps = {c: load_map(CASES / "maps" / f"{c}.toml") for c in ("ss", "tt", "ff")}
    cases = [
        Case("both routes: long", "routes", route="long", phase_ps=200.0, checks=("centre",)),
        Case("both routes: short", "routes", route="short", phase_ps=200.0, checks=("centre",)),
    ]
    index = 0
    for corner in ("ss", "tt", "ff"):
        more = map_cases(maps[corner], 8, index)
        cases += more
        index += len(more)
    more = short_range_cases(index)
    cases += more
    index += len(more)
    cases += [
        Case("offsets +25 / -25 mV", "offsets (R1)", phase_ps=320.0, offsets_mv=(25.0, -25.0),
             checks=("centre", "r1")),
        Case("offsets -25 / +25 mV", "offsets (R1)", phase_ps=320.0, offsets_mv=(-25.0, 25.0),
             checks=("centre", "r1")),
        Case("clean channel, crossings between codes", "S3, S4", corner="ss",
             phase_ps=round(phase_for_crossing(maps["ss"], 0, maps["ss"].step_max_code + 0.5), 2),
             clean=True, checks=("centre", "s3")),
        Case("code 0 inside a failing run", "S3, S4", corner="ss", phase_ps=1.0, checks=("centre", "s4")),
        Case("runt and short ck250 cycle at every code change", "S5, V2", corner="tt", phase_ps=90.0,
             stress=("+runt",), checks=("centre", "s5")),
        Case("error counts that differ from point to point", "S5, V2", corner="tt", phase_ps=90.0,
             stress=("+comb",), expect="NO_EYE", checks=("v2",)),
        Case("channel latencies 0..15, framing again at each", "latency (R7)", phase_ps=260.0,
             checks=("centre",), latencies=tuple(range(16))),
        Case("strobe lost in a point, training again without it, then with it", "T1", phase_ps=200.0,
             checks=("centre", "t1"), job=(("lose_after_cycles", 3000),)),
        Case("retraining a running slice, undisturbed", "retraining (X4)", phase_ps=230.0, latency=3,
             checks=("centre", "retrain"), job=(("retrain_words", RETRAIN_WORDS),)),
        Case("retraining a running slice after a drift of +116 ps", "retraining (X4)", corner="ss",
             route="short", phase_ps=230.0, latency=11, checks=("centre", "retrain"),
             job=(("retrain_words", RETRAIN_WORDS), ("drift_ps", 116))),
        Case("CTRL written all through training, SETTLE written 0", "T3", phase_ps=140.0, latency=5,
             checks=("centre", "t3"),
             job=(("ctrl_writes", 60), ("points_between_writes", 4), ("settle_written", SETTLE_WRITTEN))),
        Case("closed channel", "failures", stress=("+closed",), expect="NO_EYE"),
        Case("no strobe", "failures", stress=("+no_strobe",), expect="NO_CLOCK"),
        Case("strobe lost at 40 us, in the eye scan", "failures", stress=("+strobe_stop_ns=40000",),
             expect="NO_CLOCK"),
        Case("trim that cannot flip (S0 offset +400 mV)", "failures", offsets_mv=(400.0, -2.0),
             expect="NO_TRIM"),
        Case("framing that cannot match", "failures", stress=("+frame_corrupt",), expect="NO_LOCK"),
        Case("deserialiser output q3 stuck at 0", "failures", stress=("+stuck_q=3", "+stuck_value=0"),
             expect="NO_EYE"),
    ]
    return cases


def case_tables(case: Case, channel: dict) -> Tables:
    dmap = load_map(case.map_path())
    tables = synthetic_tables(dmap, channel, case.route, case.phase_ps)
    if case.offsets_mv:
        tables = replace(tables, offset0_mv=case.offsets_mv[0], offset1_mv=case.offsets_mv[1])
    if case.clean:
        tables = replace(tables, noise_mv=0.0, jitter_ps=0.0, xtalk_mv=0.0)
    return tables


def _slug(text: str) -> str:
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")[:60]


# Rising and falling 1010 edges cross the trip level a few ps apart
DUTY_SLACK_PS = 10.0
# A crossing this close to either end of the range may be seen or not
END_CODES = 2
# A trim side whose patterns flip by less than this fraction either way may go either way
TRIM_BORDER = 0.25


def crossings_agree(got: list[int], want: list[int]) -> bool:
    """Each crossing within a code of the reference's, extras only at the ends."""
    unmatched_want = list(want)
    for x in got:
        near = [w for w in unmatched_want if abs(w - x) <= 1]
        if near:
            unmatched_want.remove(near[0])
        elif END_CODES < x < CODES - 1 - END_CODES:
            return False
    return all(w <= END_CODES or w >= CODES - 1 - END_CODES for w in unmatched_want)


# On a map that steps back, a sampler's instant can cross one boundary three
# times within a few codes; the reference's crossings whose instants lie this
# many jitters apart are one place
NEAR_JITTERS = 3.0


def crossings_agree_stepping(got: list[int], want: list[int], instants: np.ndarray, near_ps: float) -> bool:
    """crossings_agree on a measured map, whose steps may be negative.  The
    reference's crossings whose instants (the middle of the two codes' instants)
    lie within near_ps of each other form one place.  A crossing agrees with
    a place where it is within a code of one of its crossings, or where its
    own instant or the code before's lies within near_ps of one of them (the
    coarse scan sees a flip and a flip back within one step as no change).
    A place of an odd number of crossings changes the sampler's decision, so
    the run must cross there at least once; extras only at the ends."""
    instants = np.asarray(instants, dtype=float)
    if instants.shape != (CODES,):
        raise ValueError(f"{instants.shape} instants, needs {CODES}")

    def when(x: int) -> float:
        return 0.5 * (instants[x - 1] + instants[x])

    places: list[list[int]] = []
    for w in sorted(want):
        if places and abs(when(w) - when(places[-1][-1])) <= near_ps:
            places[-1].append(w)
        else:
            places.append([w])

    def agrees(place: list[int], x: int) -> bool:
        if any(abs(w - x) <= 1 for w in place):
            return True
        near = [instants[x]] + ([instants[x - 1]] if x >= 1 else [])
        return any(abs(t - when(w)) <= near_ps for t in near for w in place)

    crossed = [0] * len(places)
    for x in got:
        k = next((k for k, place in enumerate(places) if agrees(place, x)), None)
        if k is not None:
            crossed[k] += 1
        elif END_CODES < x < CODES - 1 - END_CODES:
            return False
    for place, n in zip(places, crossed):
        at_end = all(w <= END_CODES or w >= CODES - 1 - END_CODES for w in place)
        if n == 0 and len(place) % 2 == 1 and not at_end:
            return False
    return True


def settle_misses(result: dict, windows_expected: bool = True) -> list[str]:
    """The settle (T2, T3): every decision that a count uses was sampled at
    least SETTLE_NS after the last change of a lane setting, no setting
    changed between that decision and the count's end, and, where
    windows_expected, at least one count opened (with no strobe none can)."""
    settle = result.get("settle")
    keys = {"violations", "windows", "moved", "least_ns"}
    if not isinstance(settle, dict) or not keys <= settle.keys():
        raise ValueError(f"the bench gave no settle record: {settle!r}")
    if settle["windows"] < 1:
        return ["no count opened"] if windows_expected else []
    misses = []
    if settle["violations"] or settle["least_ns"] < SETTLE_NS:
        misses.append(f"{settle['violations']} of {settle['windows']} counts used a decision sampled within "
                      f"{SETTLE_NS:.0f} ns of a setting's change (least {settle['least_ns']:.1f} ns)")
    if settle["moved"]:
        misses.append(f"a lane setting changed inside {settle['moved']} counts")
    return misses


def settle_min(results: list[dict]) -> float | None:
    """The least settle over the results that opened a count, None if none did."""
    values = [r["settle"]["least_ns"] for r in results if r["settle"]["windows"] > 0]
    return min(values) if values else None


def judge(case: Case, tables: Tables, physics: Reference, result: dict, dmap: DelayMap,
          latency: int) -> tuple[list[str], Reference | None]:
    """Every way the result misses the case (empty when it passes), and the
    reference on the run's own crossings."""
    misses = []
    if not result["finished"]:
        return [f"no status within {TRAIN_BUDGET_CYCLES} cw cycles"], None
    if result["status"] != case.expect:
        misses.append(f"status {result['status']}, expected {case.expect}")
    if result["en_b"] != (1 if case.route == "long" else 0):
        misses.append(f"en_b {result['en_b']} on the {case.route} route")
    misses += settle_misses(result, windows_expected=case.expect != "NO_CLOCK")
    ref = None

    if case.expect == "TRAINED" and result["status"] == "TRAINED":
        measured = [result["crossings_s0"], result["crossings_s1"]]
        near_ps = NEAR_JITTERS * tables.jitter_ps
        for s in (0, 1):
            if dmap.s0_ps is None:
                agree = crossings_agree(measured[s], physics.crossings[s][:8])
            else:
                agree = crossings_agree_stepping(measured[s], physics.crossings[s][:8],
                                                 _instants(tables, s), near_ps)
            if not agree:
                misses.append(f"S{s} crossings {measured[s]}, reference {physics.crossings[s][:8]}")
        ref = reference(tables, latency, crossings=measured, vrefs=[result["vref0"], result["vref1"]])
        if ref.bounds is None or list(result["eye"]) != [] and not (
                ref.bounds[0] <= result["eye"][0] <= result["eye"][1] < ref.bounds[1]):
            misses.append(f"eye {result['eye']} outside the reference's crossings {ref.bounds}")
        for s in (0, 1):
            code = result["trim_codes"][s]
            tried = trim_candidates(measured[s], ref.bounds) if ref.bounds else []
            if code not in tried:
                misses.append(f"S{s} trimmed at code {code}, not next to its crossing by the eye {tried}")
                continue
            earlier = [c for c in tried[:tried.index(code)] if trim_margin(tables, s, c, latency) > TRIM_BORDER]
            if earlier:
                misses.append(f"S{s} trimmed at {code} although its trim at {earlier[0]} flips clearly")
            want = expected_trim(tables, s, code, latency)
            if want is None and trim_margin(tables, s, code, latency) < -TRIM_BORDER:
                misses.append(f"S{s} trimmed at {code} where the reference cannot flip")
            elif want is not None and abs(result[f"vref{s}"] - want) > 1:
                misses.append(f"vref{s} {result[f'vref{s}']}, reference {want} at code {code}")
        lo = max(result["edges_s0"][0], result["edges_s1"][0])
        hi = min(result["edges_s0"][1], result["edges_s1"][1])
        if [lo, hi] != result["edges"] or result["dl_code"] != (lo + hi) // 2:
            misses.append(f"code {result['dl_code']} is not the middle of edges S0 {result['edges_s0']} "
                          f"S1 {result['edges_s1']}")
        if "centre" in case.checks and (ref.centre is None or abs(result["dl_code"] - ref.centre) > 1.0):
            misses.append(f"code {result['dl_code']}, true centre {ref.centre}")
        if result["final_err0"] or result["final_err1"]:
            misses.append(f"PRBS7 errors at the trained codes {result['final_err0']}/{result['final_err1']}")
        words = result.get("words")
        if not words or words["bad"] or words["good"] < WORDS // 2:
            misses.append(f"words after training {words}")
    misses += _special_checks(case, tables, ref or physics, result, dmap)
    return misses, ref


def _special_checks(case: Case, tables: Tables, ref: Reference, result: dict, dmap: DelayMap) -> list[str]:
    misses = []
    checks = set(case.checks)
    if "duty" in checks and result["status"] == "TRAINED":
        # S1's crossings one duty error below S0's in time, within the two
        # steps that quantise them and the 1010 edges' rise/fall difference.
        # A measured map's duty error can be negative, so S1's nearest
        # crossing on either side is taken there
        cum = np.concatenate([[0.0], np.cumsum(dmap.steps_ps)])
        for a in result["crossings_s0"]:
            near = [b for b in result["crossings_s1"]
                    if (abs(a - b) if dmap.s0_ps is not None else a - b) in range(40)]
            if not near or a <= END_CODES:
                continue
            b = min(near, key=lambda b: abs(a - b))
            apart = cum[a] - cum[b]
            slack = abs(dmap.steps_ps[a - 1]) + abs(dmap.steps_ps[max(b - 1, 0)]) + DUTY_SLACK_PS
            if abs(apart - dmap.duty_ps(b)) > slack:
                misses.append(f"S1 crossing {b} is {apart:.1f} ps from S0's {a}, "
                              f"duty error {dmap.duty_ps(b):.1f} ps")
    if "v1" in checks:
        reach = max(dmap.duty_error_ps / float(dmap.steps_ps[:16].mean()), 3.0) + 1.0
        near = [x for s in (0, 1) for x in ref.crossings[s] if x <= reach]
        if not near:
            misses.append("case does not put a crossing within the duty error of code 0")
    if "v5" in checks:
        straddled = dmap.step_max_code + 1
        if ref.crossings[0][:1] != [straddled] or not ref.retried[0]:
            misses.append(f"case does not make S0's trim go to the far side (crossings {ref.crossings[0]}, "
                          f"far side {ref.retried[0]})")
        if result["trim_codes"][0] in (straddled, straddled - 1):
            misses.append(f"S0 trimmed at {result['trim_codes'][0]}, beside the straddled crossing")
    if "r1" in checks:
        want = (case.offsets_mv[0] - case.offsets_mv[1]) / float(np.diff(tables.vref_mv).mean())
        diff = result["vref1"] - result["vref0"]
        if abs(diff - round(want)) > 1:
            misses.append(f"trimmed codes differ by {diff}, offsets need {want:+.2f}")
    if "s3" in checks:
        own = [clean_codes(tables, s, MID_TAP) for s in (0, 1)]
        touching = [x for s in (0, 1) for x in ref.crossings[s] if own[s][x - 1] and own[s][x]]
        if not touching:
            misses.append("no crossing falls between two codes its sampler reads clean: the case does not test S3")
    if "lone" in checks:
        crossings = table_crossings(tables, case.latency)
        if _pitch(crossings) or not any(crossings):
            misses.append(f"crossings {crossings}: the case does not leave each sampler's crossing alone "
                          f"in the range")
    if "s4" in checks:
        clean = clean_codes(tables, 0, MID_TAP) & clean_codes(tables, 1, MID_TAP)
        if clean[0]:
            misses.append("code 0 is clean: the case does not test S4")
    if "t1" in checks:
        misses += _strobe_loss_checks(result)
    if "t3" in checks:
        misses += _ctrl_write_checks(case, result)
    if "retrain" in checks:
        misses += _retrain_checks(case, result, dmap)
    if "s5" in checks or "v2" in checks:
        trace = read_trace(result["trace"])
        misses += _trace_checks(case, tables, ref, result, trace)
    for entry in result.get("latencies", []):
        words = entry.get("words")
        if not entry["started"]:
            misses.append(f"latency {entry['latency']}: done did not fall after the framing command")
        if entry["status"] != "TRAINED" or not words or words["bad"] or words["good"] < WORDS // 2:
            misses.append(f"latency {entry['latency']}: {entry['status']}, words {words}")
    if case.latencies and len(result.get("latencies", [])) != len(case.latencies):
        misses.append(f"{len(result.get('latencies', []))} latencies run of {len(case.latencies)}")
    return misses


def _strobe_loss_checks(result: dict) -> list[str]:
    """T1: the strobe stopped in a point (NO_CLOCK, a request unanswered), a
    training without it (NO_CLOCK, hold left high), then one with it, whose
    codes are those of the undisturbed training before."""
    loss = result.get("strobe_loss")
    before = result.get("undisturbed")
    if not loss or not before:
        return ["the strobe-loss sequence did not run"]
    misses = []
    lost, without = loss["lost"], loss["without"]
    if not loss["cut_in_wait"]:
        misses.append("the strobe was not stopped while a point waited for its answer")
    if not (lost["finished"] and lost["status"] == "NO_CLOCK" and lost["unanswered"]):
        misses.append(f"strobe lost in a point: {lost}, expected NO_CLOCK with the request unanswered")
    if not (without["finished"] and without["status"] == "NO_CLOCK" and without["hold"] == 1
            and without["unanswered"]):
        misses.append(f"training without the strobe: {without}, expected NO_CLOCK, hold high, request unanswered")
    if before["status"] != "TRAINED":
        misses.append(f"the undisturbed training ended {before['status']}")
    codes = [(r["dl_code"], r["vref0"], r["vref1"]) for r in (before, result)]
    if codes[0] != codes[1]:
        misses.append(f"codes {codes[1]} after the strobe came back, {codes[0]} undisturbed")
    return misses


def drifted_code(dmap: DelayMap, code: int, drift_ps: float) -> int:
    """The code whose delay is drift_ps less than code's, which the training
    should find once the strobe path has drifted by drift_ps."""
    cum = np.concatenate([[0.0], np.cumsum(dmap.steps_ps)])
    return int(np.argmin(np.abs(cum - (cum[code] - drift_ps))))


def _retrain_checks(case: Case, result: dict, dmap: DelayMap) -> list[str]:
    """X4: words equal before and after the second training, TRAINED at its
    end, its code moved by the drift and its taps where the first put them."""
    record = result.get("retrain")
    if not record:
        return ["the retraining did not run"]
    misses = []
    second = record["second"]
    if not record["finished"] or second["status"] != "TRAINED":
        misses.append(f"second training: finished {record['finished']}, status {second['status']}")
    want = dict(case.job).get("drift_ps", 0)
    if record["drift_ps"] != want:
        misses.append(f"drift {record['drift_ps']} ps in the lane, the case asks {want}")
    if result["status"] == "TRAINED" and second["status"] == "TRAINED":
        expected = drifted_code(dmap, result["dl_code"], want)
        if abs(second["dl_code"] - expected) > RETRAIN_CODES:
            misses.append(f"second code {second['dl_code']}, first {result['dl_code']}, "
                          f"{expected} after a drift of {want} ps")
        for s in (0, 1):
            if abs(second[f"vref{s}"] - result[f"vref{s}"]) > RETRAIN_CODES:
                misses.append(f"second vref{s} {second[f'vref{s}']}, first {result[f'vref{s}']}")
    taken, received = read_word_log(result["word_log"])
    window, word_misses = retrain_window(taken, received, record["start_ns"])
    misses += word_misses
    if window and (window["words_before"] < RETRAIN_WORDS or window["words_after"] < RETRAIN_WORDS // 2):
        misses.append(f"{window['words_before']} words before and {window['words_after']} after the training")
    result["retrain_window"] = window
    return misses


def _ctrl_write_checks(case: Case, result: dict) -> list[str]:
    """T3: SETTLE = 0 reads back its least value, and the CTRL writes reached
    the en_b pin (the settle check shows that none moved it inside a count)."""
    misses = []
    want = SETTLE_WRITTEN | SETTLE_MIN_CYCLES
    if result.get("settle_read") != want:
        misses.append(f"SETTLE read {result.get('settle_read')!r} after writing {SETTLE_WRITTEN:#06x}, "
                      f"expected {want:#06x}")
    ctrl = result.get("ctrl")
    wanted = dict(case.job)["ctrl_writes"]
    if not ctrl or ctrl["writes"] < wanted // 2 or ctrl["en_b_moves"] < EN_B_MOVES_MIN:
        misses.append(f"CTRL writes during training {ctrl}, expected at least {wanted // 2} writes "
                      f"moving en_b {EN_B_MOVES_MIN} times")
    return misses


def _trace_checks(case: Case, tables: Tables, ref: Reference, result: dict, trace: np.ndarray) -> list[str]:
    misses = []
    near = {x + d for s in (0, 1) for x in ref.crossings[s] for d in (-1, 0, 1)}
    crossing_points = trace[trace["step"] == STEP_CROSSINGS]
    eye_points = trace[trace["step"] == STEP_EYE]
    clean = clean_codes(tables, 0, MID_TAP) & clean_codes(tables, 1, MID_TAP)
    if "s5" in case.checks:
        # a runt at every code change of the training (one between each two
        # points of the trace whose codes differ), and enough changes to matter
        changes = int(np.count_nonzero(np.diff(trace["code"]) != 0))
        if changes < 150 or result["lane"]["runts"] < changes:
            misses.append(f"{result['lane']['runts']} runts in the lane for {changes} code changes")
        full = 4 * 4
        for row in crossing_points:
            code = int(row["code"])
            if code in near:
                continue
            for k in (0, 1):
                if row[f"ones{k}"] not in (0, full):
                    misses.append(f"code {code}: S{k} counted {int(row[f'ones{k}'])} ones of {full} under 1010")
        for row in eye_points:
            code = int(row["code"])
            if code in near or not clean[code]:
                continue
            if row["err0"] or row["err1"]:
                misses.append(f"code {code}: errors {int(row['err0'])}/{int(row['err1'])} inside the eye")
    if "v2" in case.checks:
        counts = set()
        checked = 0
        for row in eye_points:
            code = int(row["code"])
            if code in near or not clean[code]:
                continue
            checked += 1
            spoiled = code % 4 in (1, 2)
            errors = int(row["err0"]) + int(row["err1"])
            if spoiled != (errors > 0):
                misses.append(f"code {code}: {errors} errors, the lane spoiled it: {spoiled}")
            if errors:
                counts.add(errors)
        if checked < 40:
            misses.append(f"only {checked} points inside the eye were qualified")
        if len(counts) < 3:
            misses.append(f"error counts took only {sorted(counts)}")
    return misses[:6]


def case_folders(cases: list[Case]) -> list[str]:
    """One folder name a case, numbered on where two names give the same one."""
    names, seen = [], {}
    for case in cases:
        slug = _slug(case.name)
        seen[slug] = seen.get(slug, 0) + 1
        names.append(slug if seen[slug] == 1 else f"{slug}_{seen[slug]}")
    if len(set(names)) != len(names):
        raise ValueError(f"cases share a folder: {sorted(n for n in names if names.count(n) > 1)}")
    return names


def run_case(sim: Simulator, case: Case, channel: dict, root: Path,
             folder: str | None = None) -> tuple[list[str], dict]:
    folder = root / (folder or _slug(case.name))
    if folder.exists():
        shutil.rmtree(folder)
    # The folder keeps the map's own parameters.  Offsets and a clean channel
    # reach the lane as plusargs, and the reference sees them on its copy
    dmap = load_map(case.map_path())
    write_tables(folder / "tables", synthetic_tables(dmap, channel, case.route, case.phase_ps))
    tables = case_tables(case, channel)
    plusargs = [f"+latency={case.latency}"] + list(case.stress)
    if case.offsets_mv:
        plusargs += [f"+off0_uv={round(case.offsets_mv[0] * 1000)}", f"+off1_uv={round(case.offsets_mv[1] * 1000)}"]
    if case.clean:
        plusargs.append("+clean")
    result = _simulate(sim, folder / "tables", folder, case.route, plusargs, latencies=case.latencies,
                       extra=dict(case.job))
    physics = reference(tables, case.latency)
    misses, ref = judge(case, tables, physics, result, dmap, case.latency)
    ref = ref or physics
    result["reference"] = {"crossings": physics.crossings, "bounds": ref.bounds, "vrefs": ref.vrefs,
                           "trim_codes": ref.trim_codes, "run": ref.run, "centre": ref.centre,
                           "status": ref.status}
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return misses, result


def _cpu_seconds() -> float:
    import resource
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def in_order(work, items: list, workers: int, report) -> None:
    """work(item) for every item on up to workers threads, and report(number,
    item, outcome) in the items' order as soon as an item and those before it
    are done.  An exception ends the run at its item, as a serial run would."""
    if workers < 1:
        raise ValueError(f"workers {workers}: needs at least 1")
    if workers == 1:
        for number, item in enumerate(items, 1):
            report(number, item, work(item))
        return
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers, thread_name_prefix="logic") as pool:
        futures = [pool.submit(work, item) for item in items]
        try:
            for number, (item, future) in enumerate(zip(items, futures), 1):
                report(number, item, future.result())
        finally:
            for future in futures:
                future.cancel()


def _case_work(sim: Simulator, channel: dict, root: Path):
    """One case and its folder for in_order: misses, result and CPU seconds."""
    def work(item: tuple[Case, str]):
        case, folder = item
        start = sim.cpu_seconds()
        misses, result = run_case(sim, case, channel, root, folder)
        return misses, result, sim.cpu_seconds() - start

    return work


def logic_alone(sim: Simulator, root: Path) -> tuple[int, list[str], list[str]]:
    """The Icarus reset test (unknown outputs) and the register test."""
    reset = sim.run("wendqs_logic", "reset_outputs", {}, root / "reset")
    regs = sim.run("wendqs_logic", "registers", {}, root / "registers")
    if not reset.get("checked"):
        raise SimulationError("the reset test checked no output")
    failed = [f"{c['name']}: read {c['got']}, expected {c['want']}" for c in regs["checks"] if not c["ok"]]
    if len(regs["checks"]) < 20:
        failed.append(f"only {len(regs['checks'])} register checks ran")
    return len(reset["x_outputs"]), reset["x_outputs"], failed


def bench(cases: list[Case] | None = None, root: Path = BUILD / "bench", workers: int = 4,
          held: bool = False) -> int:
    """The logic bench: every case on up to workers simulations at once, then
    failures and x_outputs.  held: the caller holds a core for each worker."""
    wall0 = time.perf_counter()
    cpu0 = _cpu_seconds()
    channel = load_channel()
    cases = bench_cases() if cases is None else cases
    root = Path(root).resolve()
    root.mkdir(parents=True, exist_ok=True)
    sim = Simulator(BUILD / "sim", held)
    failures = 0
    times = {}
    errors = []
    results = []
    print(f"logic bench: {len(cases)} training cases, {workers} at a time, then the reset and register tests",
          flush=True)

    # Tally and print each case in order
    def report(number: int, item: tuple[Case, str], outcome) -> None:
        nonlocal failures
        case = item[0]
        misses, result, cost = outcome
        failures += bool(misses)
        results.append(result)
        summary = (f"{result['status']:8s} code {result['dl_code']:3d} vref {result['vref0']:2d}/{result['vref1']:2d}"
                   f" slip {result['slip']:2d}")
        if result.get("train_time_us") is not None and result["status"] == "TRAINED":
            summary += f" {result['train_time_us']:5.1f} us"
            times.setdefault(case.map or case.corner, []).append(result["train_time_us"])
        centre = result["reference"]["centre"]
        summary += f" (true centre {centre:.1f})" if centre is not None else ""
        if result["settle"]["windows"]:
            summary += f", settle {result['settle']['least_ns']:.1f} ns"
        if "centre" in case.checks and centre is not None and result["status"] == "TRAINED":
            errors.append(result["dl_code"] - centre)
        print(f"[{number:2d}/{len(cases)}] {'PASS' if not misses else 'FAIL'} {case.name}: {summary}, "
              f"{cost:.1f} CPU s", flush=True)
        window = result.get("retrain_window")
        if window:
            second = result["retrain"]["second"]
            print(f"        retraining: code {result['dl_code']} to {second['dl_code']}, tx_ready low for "
                  f"{window['tx_ready_low_us']:.2f} us, {window['rx_gap_us']:.2f} us from the last word before "
                  f"to the first after at rx_word with {window['words_between']} pattern words between, "
                  f"{window['words_before']} and {window['words_after']} words equal, latency "
                  f"{window['latency_ns'][0]:.1f} to {window['latency_ns'][1]:.1f} ns", flush=True)
        for miss in misses:
            print(f"        {miss}", flush=True)

    in_order(_case_work(sim, channel, root), list(zip(cases, case_folders(cases))), workers, report)

    # The code is the floor of the middle, so the mean error is about -1/4
    if errors:
        bias = float(np.mean(errors))
        bad = abs(bias) > CENTRE_BIAS_MAX
        failures += bad
        print(f"centring: code - true centre from {min(errors):+.1f} to {max(errors):+.1f}, mean {bias:+.2f} "
              f"over {len(errors)} trainings (limit {CENTRE_BIAS_MAX}): {'FAIL' if bad else 'PASS'}", flush=True)

    x_count, x_names, reg_failed = logic_alone(sim, root)
    print(f"reset test: {x_count} outputs unknown after reset {x_names if x_names else ''}".rstrip(), flush=True)
    print(f"registers: {'PASS' if not reg_failed else 'FAIL'}", flush=True)
    for miss in reg_failed:
        print(f"        {miss}", flush=True)
    failures += bool(reg_failed)
    for corner, values in sorted(times.items()):
        what = f"the {corner}-like map" if corner in ("ss", "tt", "ff") else f"map {corner}"
        print(f"training time at {what}: {min(values):.1f} to {max(values):.1f} us "
              f"over {len(values)} trainings", flush=True)
    least = settle_min(results)
    print(f"wall_s = {time.perf_counter() - wall0:.1f}")
    print(f"cpu_s = {_cpu_seconds() - cpu0:.1f}")
    if least is None:
        print("settle: no case opened a count", flush=True)
    else:
        print(f"settle_min_ns = {least:.2f}")
    print(f"failures = {failures}")
    print(f"x_outputs = {x_count}")
    return failures


def sweep_cases(step_ps: float = 10.0) -> list[Case]:
    """Code-0 phase over one UI, both routes, the three maps and the maps of
    short range."""
    cases = []
    index = 0
    maps = [(corner, corner, "") for corner in ("ss", "tt", "ff")]
    maps += [(name, label.replace(" map", ""), name) for name, label, _ in SHORT_RANGE_MAPS]
    for name, label, map_name in maps:
        corner = load_map(CASES / "maps" / f"{name}.toml").corner
        for route in ("long", "short"):
            for k in range(int(round(UI_PS / step_ps))):
                phase = k * step_ps
                cases.append(Case(name=f"{label} map, {route}, phase {phase:5.1f} ps", group=f"{label} {route}",
                                  corner=corner, route=route, phase_ps=phase, latency=index % 16,
                                  checks=("centre", "duty"), map=map_name))
                index += 1
    return cases


def sweep(root: Path = BUILD / "sweep", workers: int = 4, cases: list[Case] | None = None) -> int:
    """The full phase sweep (make logic-sweep) on up to workers simulations at
    once; prints a summary by map and route."""
    wall0 = time.perf_counter()
    cpu0 = _cpu_seconds()
    channel = load_channel()
    root = Path(root).resolve()
    root.mkdir(parents=True, exist_ok=True)
    sim = Simulator(BUILD / "sim")
    cases = sweep_cases() if cases is None else cases
    rows = []
    print(f"logic sweep: {len(cases)} trainings, {workers} at a time", flush=True)

    # Keep each training's row and print it in order
    def report(number: int, item: tuple[Case, str], outcome) -> None:
        case = item[0]
        misses, result, _ = outcome
        centre = result["reference"]["centre"]
        error = None if centre is None or result["status"] != "TRAINED" else result["dl_code"] - centre
        rows.append({"name": case.name, "group": case.group, "status": result["status"],
                     "code": result["dl_code"], "centre": centre, "error": error,
                     "time_us": result.get("train_time_us"), "misses": misses})
        print(f"[{number:3d}/{len(cases)}] {'PASS' if not misses else 'FAIL'} {case.name}: {result['status']} "
              f"code {result['dl_code']} centre {centre}", flush=True)
        for miss in misses:
            print(f"        {miss}", flush=True)

    in_order(_case_work(sim, channel, root), list(zip(cases, case_folders(cases))), workers, report)
    (root / "summary.json").write_text(json.dumps(rows, indent=1))
    failures = 0
    width = max(len(r["group"]) for r in rows) if rows else 10
    print(f"{'map route':{width}s} trainings failures  worst |code - centre|  training time (us)")
    for group in dict.fromkeys(r["group"] for r in rows):
        part = [r for r in rows if r["group"] == group]
        failed = sum(bool(r["misses"]) for r in part)
        failures += failed
        errors = [abs(r["error"]) for r in part if r["error"] is not None]
        times = [r["time_us"] for r in part if r["time_us"] is not None and r["status"] == "TRAINED"]
        print(f"{group:{width}s} {len(part):9d} {failed:8d}  {max(errors, default=float('nan')):20.1f}  "
              f"{min(times, default=float('nan')):.1f} to {max(times, default=float('nan')):.1f}")
    errors = [r["error"] for r in rows if r["error"] is not None]
    if errors:
        bias = float(np.mean(errors))
        failures += abs(bias) > CENTRE_BIAS_MAX
        print(f"centring: code - true centre mean {bias:+.2f} over {len(errors)} trainings "
              f"(limit {CENTRE_BIAS_MAX})")
    print(f"wall_s = {time.perf_counter() - wall0:.1f}")
    print(f"cpu_s = {_cpu_seconds() - cpu0:.1f}")
    print(f"failures = {failures}")
    return 1 if failures else 0


PLOT_CASE = "ss map, long"


def plot_trace(png: Path) -> int:
    """Delay code and both taps against time for the bench's first ss-like case."""
    case = next(c for c in bench_cases() if c.name.startswith(PLOT_CASE))
    root = BUILD / "plot"
    root.mkdir(parents=True, exist_ok=True)
    misses, result = run_case(Simulator(BUILD / "sim"), case, load_channel(), root)
    if misses:
        raise SimulationError(f"{case.name}: {'; '.join(misses)}")
    trace = read_trace(Path(result["trace"]))
    title = (f"Training trace, ss-like map, long route, code-0 phase {case.phase_ps:.0f} ps: "
             f"code {result['dl_code']}, taps {result['vref0']}/{result['vref1']}")
    note = ("python -m wendqs.logic --plot: RTL in Icarus on the behavioural lane "
            "(synthetic tables, not transistors)")
    draw_trace(trace, png, title, note)
    print(f"training trace: {png} ({Path(png).stat().st_size // 1024} kB), code {result['dl_code']}, "
          f"{result['train_time_us']:.1f} us")
    return 0


def draw_trace(trace: np.ndarray, png: Path, title: str, note: str) -> Path:
    """Delay code and both taps of a training trace against time, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    time_us = trace["time_ns"] / 1000.0
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7.0, 4.6), dpi=90,
                                      gridspec_kw={"height_ratios": [3, 2]})
    top.step(time_us, trace["code"], where="post", color="tab:blue", lw=0.9)
    top.set_ylabel("delay code")
    top.set_ylim(-5, 260)
    bottom.step(time_us, trace["vref0"], where="post", color="tab:red", lw=0.9, label="S0 tap (vref0)")
    bottom.step(time_us, trace["vref1"], where="post", color="tab:green", lw=0.9, ls="--", label="S1 tap (vref1)")
    bottom.set_ylabel("reference code")
    bottom.set_xlabel("time after reset release (us)")
    bottom.set_ylim(-1, 32)
    bottom.legend(loc="center left", fontsize=8)
    steps = [("crossings (1010)", STEP_CROSSINGS), ("eye (PRBS7)", STEP_EYE), ("trim", STEP_TRIM),
             ("edges", STEP_EDGES), ("framing", STEP_FRAME)]
    for k, (label, step) in enumerate(steps):
        at = time_us[trace["step"] == step]
        if len(at):
            top.axvline(at[0], color="0.7", lw=0.6)
            top.text(at[0], 250 - 18 * (k % 2), " " + label, fontsize=7, va="top", color="0.3")
    top.set_title(title, fontsize=9)
    fig.text(0.01, 0.005, note, fontsize=7, color="0.4")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    plt.close(fig)
    return Path(png)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m wendqs.logic",
                                     description="The logic bench: prints failures and x_outputs.")
    parser.add_argument("--sweep", action="store_true", help="code-0 phase over 1 UI in 10 ps steps")
    parser.add_argument("--plot", metavar="PNG", help="draw the training trace at ss")
    parser.add_argument("--only", metavar="TEXT", help="run only the cases whose name contains TEXT")
    parser.add_argument("--workers", type=int, default=4, metavar="N",
                        help="simulations at once, each on a core of the pool (1: one after another)")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error(f"--workers {args.workers}: needs at least 1")
    # Failed cases are a figure (failures = N), and only a build or a simulation
    # that fails (SimulationError) ends the command with a non-zero status
    if args.sweep:
        sweep(workers=args.workers)
        return 0
    if args.plot:
        return plot_trace(Path(args.plot))
    cases = bench_cases()
    if args.only:
        cases = [c for c in cases if args.only in c.name]
        if not cases:
            raise SystemExit(f"no case name contains {args.only!r}")
    # Take the bench's cores together for its two minutes: case by case, each
    # short run would wait its turn in the pool's queue behind the long ones
    with cores.take(args.workers, whole=True) as got:
        bench(cases, workers=got, held=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
