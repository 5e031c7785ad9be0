"""Lane waveform measurements."""
from __future__ import annotations

import math
import numbers
import os
from collections.abc import Mapping, Sequence

import numpy as np

# Units are those that ngspice writes (s, V, A); centring comes back in ps and
# energy in pJ per bit.  Waveforms are `wrdata` files written with
# wr_singlescale and wr_vecnames.  Every function checks its inputs and raises
# rather than guess.

EDGES = ("rise", "fall", "both")


# --------------------------------------------------------------------------
# Input checks


def _real(x, name: str) -> float:
    if isinstance(x, bool) or not isinstance(x, numbers.Real):
        raise TypeError(f"{name} must be a real number, got {type(x).__name__}")
    x = float(x)
    if not math.isfinite(x):
        raise ValueError(f"{name} must be finite, got {x}")
    return x


def _positive(x, name: str) -> float:
    x = _real(x, name)
    if x <= 0:
        raise ValueError(f"{name} must be > 0, got {x}")
    return x


def _count(n, name: str, minimum: int = 0) -> int:
    if isinstance(n, bool) or not isinstance(n, numbers.Integral):
        raise TypeError(f"{name} must be an int, got {type(n).__name__}")
    n = int(n)
    if n < minimum:
        raise ValueError(f"{name} must be >= {minimum}, got {n}")
    return n


def _vector(x, name: str, min_len: int = 1) -> np.ndarray:
    a = np.asarray(x, dtype=float)
    if a.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {a.shape}")
    if a.size < min_len:
        raise ValueError(f"{name} needs at least {min_len} values, got {a.size}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} has a non-finite value")
    return a


def _time(t, name: str = "t") -> np.ndarray:
    t = _vector(t, name, min_len=2)
    if np.any(np.diff(t) <= 0):
        i = int(np.argmax(np.diff(t) <= 0))
        raise ValueError(f"{name} is not strictly increasing at index {i + 1} "
                         f"({t[i]!r} then {t[i + 1]!r})")
    return t


def _waveform(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = _time(t)
    v = _vector(v, "v", min_len=2)
    if v.size != t.size:
        raise ValueError(f"t and v differ in length ({t.size} and {v.size})")
    return t, v


def _bits(bits, name: str) -> np.ndarray:
    a = np.asarray(bits)
    if a.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional list of bits")
    if a.size and (a.dtype.kind not in "iu" or np.any((a != 0) & (a != 1))):
        raise ValueError(f"{name} must hold only the integers 0 and 1")
    return a.astype(np.int8)


# --------------------------------------------------------------------------
# Reading ngspice output


def read_wrdata(path: str | os.PathLike) -> dict[str, np.ndarray]:
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns {vector name: numpy array}, in the file's column order, with the
    names exactly as the header spells them ("time", "v(dq_in)", "i(vdd)").

    Raises FileNotFoundError on a missing file, ValueError on an empty file,
    a file with no data rows (fewer than two), a header that is missing (its
    first field is a number), doesn't start with "time" or repeats a name
    (wr_singlescale not set), a row whose field count differs from the
    header's (a truncated line), a field that is not a finite number, a blank
    line inside the data (a second plot or sweep), or a time column that is not
    strictly increasing.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no wrdata file at {path}")
    with open(path, encoding="ascii", errors="strict") as f:
        lines = f.read().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")
    names = lines[0].split()
    if not names:
        raise ValueError(f"{path}: line 1 is blank, expected a header of vector names")
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: no header line (set wr_vecnames before wrdata)")
    if names[0] != "time":
        raise ValueError(f"{path}: first column is {names[0]!r}, expected 'time'")
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise ValueError(f"{path}: repeated column names {dup} (set wr_singlescale before wrdata)")
    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise ValueError(f"{path}:{lineno}: blank line inside the data (a second plot?)")
        if len(fields) != len(names):
            raise ValueError(f"{path}:{lineno}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise ValueError(f"{path}:{lineno}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise ValueError(f"{path}:{lineno}: non-finite field in {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, need at least 2")
    data = np.array(rows, dtype=float)
    dt = np.diff(data[:, 0])
    if np.any(dt <= 0):
        i = int(np.argmax(dt <= 0))
        raise ValueError(f"{path}:{i + 3}: time does not increase "
                         f"({data[i, 0]!r} then {data[i + 1, 0]!r})")
    return {n: data[:, k].copy() for k, n in enumerate(names)}


# --------------------------------------------------------------------------
# Crossings and bits


def crossings(t, v, level: float, edge: str = "rise") -> np.ndarray:
    """Times where v crosses level, by linear interpolation between samples.

    A sample is high when v >= level.  A rising crossing lies between samples
    i and i+1 with v[i] < level <= v[i+1], a falling one with
    v[i] >= level > v[i+1]; its time is where the straight line between the
    two samples meets level.  edge is "rise", "fall" or "both"; the result is
    sorted in time.  A signal that only touches level from below counts a
    rise and a fall at the same instant.
    """
    t, v = _waveform(t, v)
    level = _real(level, "level")
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    hi = v >= level
    up = ~hi[:-1] & hi[1:]
    dn = hi[:-1] & ~hi[1:]
    pick = {"rise": up, "fall": dn, "both": up | dn}[edge]
    i = np.nonzero(pick)[0]
    frac = (level - v[i]) / (v[i + 1] - v[i])
    return t[i] + frac * (t[i + 1] - t[i])


def crossing_slew(t, v, level: float, span: float) -> np.ndarray:
    """Slew of v where it crosses level, in V/s, one value per crossing.

    Each crossing (rising and falling, in time order) is found as in
    crossings(); its slew is the magnitude of the chord of v over span
    centred on it, |v(x + span/2) - v(x - span/2)| / span.  Every chord must
    lie inside the waveform, and there must be at least one crossing.
    """
    t, v = _waveform(t, v)
    level = _real(level, "level")
    span = _positive(span, "span")
    x = crossings(t, v, level, "both")
    x = x[(x - span / 2 >= t[0]) & (x + span / 2 <= t[-1])]
    if x.size == 0:
        raise ValueError(f"v never crosses {level!r} a half span inside the waveform")
    a = np.interp(x - span / 2, t, v)
    b = np.interp(x + span / 2, t, v)
    return np.abs(b - a) / span


def pulse_widths(t, v, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Widths of the complete high and low pulses of v about level, in s.

    A high pulse runs from a rising crossing to the next falling one, a low
    pulse from a falling crossing to the next rising one (crossings as in
    crossings()); the partial pulses at either end are left out.  Returns
    (highs, lows) in time order; a waveform with no complete pulse fails.
    """
    t, v = _waveform(t, v)
    level = _real(level, "level")
    up = crossings(t, v, level, "rise")
    dn = crossings(t, v, level, "fall")
    highs = [d[0] - u for u in up if (d := dn[dn > u]).size]
    lows = [u[0] - d for d in dn if (u := up[up > d]).size]
    if not highs and not lows:
        raise ValueError(f"v has no complete pulse about {level!r}")
    return np.array(highs), np.array(lows)


def sample_bits(t, v, times, threshold: float) -> list[int]:
    """Bits of v at the given instants: 1 where v > threshold, else 0.

    v is interpolated linearly between samples at each instant; every
    instant must lie within [t[0], t[-1]].
    """
    t, v = _waveform(t, v)
    times = _vector(times, "times", min_len=0)
    threshold = _real(threshold, "threshold")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(f"sampling instants [{times.min()!r}, {times.max()!r}] "
                         f"reach outside the waveform [{t[0]!r}, {t[-1]!r}]")
    return [int(x) for x in (np.interp(times, t, v) > threshold)]


# --------------------------------------------------------------------------
# Bit and word comparison


def compare_at(sent, received, latency: int, min_compared: int = 1) -> tuple[int, int]:
    """Compare received[k + latency] with sent[k] for every k both lists hold.

    Returns (errors, compared).  Raises when fewer than min_compared bits are
    compared.
    """
    s = _bits(sent, "sent")
    r = _bits(received, "received")
    latency = _count(latency, "latency")
    min_compared = _count(min_compared, "min_compared", 1)
    n = min(s.size, r.size - latency)
    if n < min_compared:
        raise ValueError(f"{max(n, 0)} bits compared at latency {latency}, "
                         f"need at least {min_compared}")
    return int(np.count_nonzero(s[:n] != r[latency:latency + n])), int(n)


def align(sent, received, max_latency: int, min_compared: int = 127) -> tuple[int, int, int]:
    """Find the latency of received against sent, then count its errors.

    received[k + L] is taken to carry sent[k].  Every latency L in
    0..max_latency is scored over the same span, the first
    n = min(len(sent), len(received) - max_latency) sent bits, and the one
    with the fewest errors wins (the smallest L on a tie: with a periodic
    pattern keep max_latency below its period).  The errors are then counted
    at that latency over every bit both lists hold.

    Returns (latency, errors, compared).  Raises when the search span n is
    shorter than min_compared (127 by default: one PRBS7 period).
    """
    s = _bits(sent, "sent")
    r = _bits(received, "received")
    max_latency = _count(max_latency, "max_latency")
    min_compared = _count(min_compared, "min_compared", 1)
    n = min(s.size, r.size - max_latency)
    if n < min_compared:
        raise ValueError(f"{max(n, 0)} bits compared at every latency up to {max_latency}, "
                         f"need at least {min_compared}")
    errs = [int(np.count_nonzero(s[:n] != r[lat:lat + n])) for lat in range(max_latency + 1)]
    best = int(np.argmin(errs))
    errors, compared = compare_at(s, r, best, min_compared)
    return best, errors, compared


def _word_value(w, name: str) -> tuple[int, int | None]:
    """A word as (value, width): an int is its own value (width None), a
    sequence of bits has element 0 as bit 0."""
    if isinstance(w, bool):
        raise TypeError(f"{name} is a bool, not a word")
    if isinstance(w, numbers.Integral):
        if w < 0:
            raise ValueError(f"{name} = {w} is negative")
        return int(w), None
    if isinstance(w, (str, bytes)) or not isinstance(w, (Sequence, np.ndarray)):
        raise TypeError(f"{name} must be an int or a sequence of bits, got {type(w).__name__}")
    b = _bits(w, name)
    if b.size == 0:
        raise ValueError(f"{name} is empty")
    return sum(int(x) << i for i, x in enumerate(b)), b.size


def words_compare(sent_words, received_words, latency_words: int, min_compared: int = 1) -> int:
    """Word errors at a fixed latency: received_words[k + latency_words] against sent_words[k].

    A word is either a non-negative int or a sequence of bits (element 0 =
    bit 0 = the first bit in time, as deser's q0 and prbs.bytes_from_bits
    give); every bit-list word must have the same width.  Returns the count of
    words that differ in any bit.  Raises when fewer than min_compared words
    are compared.
    """
    latency_words = _count(latency_words, "latency_words")
    min_compared = _count(min_compared, "min_compared", 1)
    sw = [_word_value(w, f"sent_words[{k}]") for k, w in enumerate(sent_words)]
    rw = [_word_value(w, f"received_words[{k}]") for k, w in enumerate(received_words)]
    widths = {wd for _, wd in sw + rw if wd is not None}
    if len(widths) > 1:
        raise ValueError(f"bit-list words of different widths {sorted(widths)}")
    n = min(len(sw), len(rw) - latency_words)
    if n < min_compared:
        raise ValueError(f"{max(n, 0)} words compared at latency {latency_words}, "
                         f"need at least {min_compared}")
    return sum(1 for k in range(n) if sw[k][0] != rw[k + latency_words][0])


# --------------------------------------------------------------------------
# Eye


def open_gap(phases, ui: float) -> tuple[float, float]:
    """The open eye between crossing phases on a circle of one UI.

    phases: crossing phases in [0, ui) (at least two).  The largest gap
    between phase-adjacent crossings, the gap across the fold at 0/ui
    included, is the open eye.  Returns (width, centre): the gap's length and
    the phase of its middle, in [0, ui), both in the phases' unit.
    """
    ui = _positive(ui, "ui")
    ph = np.sort(_vector(phases, "phases", 2))
    if ph[0] < 0 or ph[-1] >= ui:
        raise ValueError(f"phases must lie in [0, {ui!r}), got {ph[0]!r} .. {ph[-1]!r}")
    gaps = np.append(np.diff(ph), ui - ph[-1] + ph[0])  # gaps[j]: from ph[j] to the next phase
    j = int(np.argmax(gaps))
    width = float(gaps[j])
    return width, float(np.mod(ph[j] + width / 2, ui))


def eye(t, v, ui: float, t0: float, threshold: float, t_stop: float | None = None) -> dict:
    """Eye width, height and centre of v at threshold, folded on ui from t0.

    Window: t0 <= time <= t_stop (t_stop defaults to the last sample); it
    must hold at least one UI.  Phase of an instant x: (x - t0) mod ui, in
    [0, ui).

    Width: every crossing of threshold (rising and falling, crossings()) in
    the window gets its phase.  On the circle of one UI, the crossings form
    one cluster and the open eye is the largest gap between phase-adjacent
    crossings (the gap across the fold at 0/ui included, so a cluster that
    straddles the fold is still one cluster).  width = that gap = ui minus
    the spread of the crossing phases.  At least two crossings are needed.

    Centre: the middle of that gap, which is the phase opposite the middle of
    the crossing cluster.

    Height: in every UI k of the window, v is interpolated at exactly
    t0 + k*ui + centre.  Those samples above threshold (v > threshold, as
    sample_bits decides) and those at or below it form the two rails;
    height = min(above) - max(below).  Both groups must be non-empty.  The
    samples are classed by their own value, so the height is the inner
    opening between the rails and is never negative: a wrong bit shows in
    the bit comparison, not here.

    Returns a dict:
      width_ui, width_s      eye width in UI and in seconds
      height_v               eye height in volts
      centre_phase_ui,
      centre_phase_s         centre phase after t0, in [0, 1) UI and in seconds
      spread_s               spread of the crossing phases (ui - width_s)
      n_crossings            crossings folded
      n_samples              UIs sampled for the height
    """
    t, v = _waveform(t, v)
    ui = _positive(ui, "ui")
    t0 = _real(t0, "t0")
    threshold = _real(threshold, "threshold")
    t_stop = t[-1] if t_stop is None else _real(t_stop, "t_stop")
    if t0 < t[0] or t_stop > t[-1]:
        raise ValueError(f"window [{t0!r}, {t_stop!r}] reaches outside the waveform "
                         f"[{t[0]!r}, {t[-1]!r}]")
    if t_stop - t0 < ui:
        raise ValueError(f"window [{t0!r}, {t_stop!r}] is shorter than one UI ({ui!r})")

    tc = crossings(t, v, threshold, "both")
    tc = tc[(tc >= t0) & (tc <= t_stop)]
    if tc.size < 2:
        raise ValueError(f"{tc.size} crossings of {threshold} V in the window: no eye to measure")
    width, centre = open_gap(np.mod(tc - t0, ui), ui)

    k = np.arange(0, int(np.floor((t_stop - t0 - centre) / ui)) + 1)
    ts = t0 + centre + k * ui
    ts = ts[ts <= t_stop]
    vs = np.interp(ts, t, v)
    above = vs[vs > threshold]
    below = vs[vs <= threshold]
    if above.size == 0 or below.size == 0:
        raise ValueError(f"at the eye centre every sample is {'above' if above.size else 'at or below'} "
                         f"{threshold} V: no eye height")
    return {
        "width_ui": width / ui,
        "width_s": width,
        "height_v": float(above.min() - below.max()),
        "centre_phase_ui": centre / ui,
        "centre_phase_s": centre,
        "spread_s": ui - width,
        "n_crossings": int(tc.size),
        "n_samples": int(ts.size),
    }


# --------------------------------------------------------------------------
# Strobe centring


def centring_offsets(sample_times, crossing_times, ui: float) -> np.ndarray:
    """Signed offset (seconds) of each sampling instant from its bit's middle.

    For a sampling instant x, tp is the last data crossing at or before x and
    tn the first after it; n = round((tn - tp)/ui) >= 1 bits lie between
    them and x falls in bit m = floor((x - tp)/ui) of them (clamped to
    0..n-1).  The bit's middle is the mean of its left edge tp + m*ui and its
    right edge tn - (n-1-m)*ui; for a lone bit (n = 1) that is exactly
    (tp + tn)/2.  offset = x - middle: positive when the sample comes late
    (after the middle), negative when early.  Instants before the first or
    after the last crossing have no surrounding pair and are skipped.
    Crossings closer than half a UI (a runt) raise.
    """
    ui = _positive(ui, "ui")
    x = _vector(sample_times, "sample_times", min_len=1)
    c = _vector(crossing_times, "crossing_times", min_len=2)
    if np.any(np.diff(c) <= 0):
        raise ValueError("crossing_times must be strictly increasing")
    if np.any(np.diff(c) < ui / 2):
        raise ValueError("two data crossings lie closer than half a UI: a runt or a wrong ui")
    idx = np.searchsorted(c, x, side="right")
    ok = (idx > 0) & (idx < c.size)
    x, idx = x[ok], idx[ok]
    tp, tn = c[idx - 1], c[idx]
    n = np.maximum(np.rint((tn - tp) / ui), 1)
    m = np.clip(np.floor((x - tp) / ui), 0, n - 1)
    middle = ((tp + m * ui) + (tn - (n - 1 - m) * ui)) / 2
    return x - middle


def centring(sample_times, crossing_times, ui: float) -> float:
    """Mean signed offset, in ps, of the sampling instants from their bits' middles.

    Positive = sampling late (after the middle between the surrounding data
    crossings), negative = early; see centring_offsets for the definition.
    sample_times, crossing_times and ui are in seconds.  Raises when no
    sampling instant lies between two crossings.
    """
    off = centring_offsets(sample_times, crossing_times, ui)
    if off.size == 0:
        raise ValueError("no sampling instant lies between two data crossings")
    return float(np.mean(off) * 1e12)


def worst_centring(errs) -> float:
    """The centring error of largest magnitude, with its sign kept.

    errs: one signed centring error per sampler (any unit).  On a tie in
    magnitude between opposite signs the positive one is returned, so the
    answer never depends on the order of the samplers.
    """
    e = _vector(errs, "errs", min_len=1)
    mag = np.abs(e)
    worst = e[mag == mag.max()]
    return float(worst.max())


# --------------------------------------------------------------------------
# Energy


def energy_by_supply_pj_per_bit(t, currents_by_supply: Mapping, vdd, weights: Mapping,
                                nbits: int, t_start: float, t_stop: float) -> dict[str, float]:
    """Weighted energy per bit of each supply, in pJ.

    For each supply s:  E_s = w_s * vdd_s * integral(i_s dt, t_start..t_stop) / nbits,
    by the trapezoid rule on the waveform's own points, with i_s interpolated
    linearly at the window's ends.

    currents_by_supply: {name: current array on t}, positive when current is
      drawn from the supply (ngspice's i(Vsupply) is the negative of that).
    vdd: one supply voltage for all, or {name: volts} with the same names.
    weights: {name: w} with the same names, 0 < w <= 1: 1 for the DQ's own
      blocks, 1/8 for blocks shared by the eight DQ of a strobe (the strobe
      pair, its receiver and delay line, clocks shared across DQ).
    nbits: the DQ bits sent in the window.
    The window must lie inside the data.  A supply whose net charge in the
    window is negative by more than 1 % of its total absolute charge raises
    (a current of the wrong sign).
    """
    t = _time(t)
    nbits = _count(nbits, "nbits", 1)
    t_start = _real(t_start, "t_start")
    t_stop = _real(t_stop, "t_stop")
    if not t_start < t_stop:
        raise ValueError(f"t_start {t_start!r} must be before t_stop {t_stop!r}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window [{t_start!r}, {t_stop!r}] reaches outside the data "
                         f"[{t[0]!r}, {t[-1]!r}]")
    if not isinstance(currents_by_supply, Mapping) or not currents_by_supply:
        raise ValueError("currents_by_supply must be a non-empty mapping of name to current")
    names = list(currents_by_supply)
    if not isinstance(weights, Mapping) or set(weights) != set(names):
        raise ValueError(f"weights must name exactly the supplies {sorted(names)}")
    if isinstance(vdd, Mapping):
        if set(vdd) != set(names):
            raise ValueError(f"vdd must name exactly the supplies {sorted(names)}")
        volts = {s: _positive(vdd[s], f"vdd[{s!r}]") for s in names}
    else:
        v = _positive(vdd, "vdd")
        volts = {s: v for s in names}

    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inside], [t_stop]))
    out = {}
    for s in names:
        w = _real(weights[s], f"weights[{s!r}]")
        if not 0 < w <= 1:
            raise ValueError(f"weights[{s!r}] = {w} is not in (0, 1]")
        i = _vector(currents_by_supply[s], f"currents_by_supply[{s!r}]", min_len=2)
        if i.size != t.size:
            raise ValueError(f"current of {s!r} has {i.size} points, t has {t.size}")
        ig = np.interp(grid, t, i)
        q = float(np.trapezoid(ig, grid))
        qabs = float(np.trapezoid(np.abs(ig), grid))
        if q < -0.01 * qabs:
            raise ValueError(f"supply {s!r} delivers a net negative charge ({q:.3e} C): "
                             "pass the current drawn from it (-i(V) in ngspice)")
        out[s] = w * volts[s] * q / nbits * 1e12
    return out


def energy_pj_per_bit(t, currents_by_supply: Mapping, vdd, weights: Mapping,
                      nbits: int, t_start: float, t_stop: float) -> float:
    """Energy per DQ bit in pJ: sum over supplies of w_s * vdd_s * integral(i_s dt) / nbits.

    See energy_by_supply_pj_per_bit for the definitions, weights and checks.
    """
    return float(sum(energy_by_supply_pj_per_bit(t, currents_by_supply, vdd, weights,
                                                 nbits, t_start, t_stop).values()))


# --------------------------------------------------------------------------
# Clock edge wander


def edge_wander(t, v, level: float, period: float, t_start: float, t_stop: float,
                min_edges: int = 16) -> dict:
    """Wander of a clock's rising crossings of level against an ideal clock.

    The ideal clock is the straight line fitted by least squares to the edge
    times against their count, so a constant frequency error is removed with
    the phase.  Only edges inside [t_start, t_stop] count; each must follow
    the one before by 0.75 to 1.25 period (a missed edge or a runt raises).
    Returns pp_s and rms_s of the residuals, the fitted period_s and n_edges.
    """
    t, v = _waveform(t, v)
    level = _real(level, "level")
    period = _positive(period, "period")
    t_start = _real(t_start, "t_start")
    t_stop = _real(t_stop, "t_stop")
    min_edges = _count(min_edges, "min_edges", 3)
    if not t_start < t_stop:
        raise ValueError(f"t_start {t_start!r} must be before t_stop {t_stop!r}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window [{t_start!r}, {t_stop!r}] reaches outside the waveform "
                         f"[{t[0]!r}, {t[-1]!r}]")

    # take the rising edges in the window
    x = crossings(t, v, level, "rise")
    x = x[(x >= t_start) & (x <= t_stop)]
    if x.size < min_edges:
        raise ValueError(f"{x.size} rising edges in the window, need at least {min_edges}")
    gaps = np.diff(x) / period
    if np.any((gaps < 0.75) | (gaps > 1.25)):
        i = int(np.argmax((gaps < 0.75) | (gaps > 1.25)))
        raise ValueError(f"edge {i + 1} at {x[i + 1]!r} s follows the one before by "
                         f"{gaps[i]:.3f} periods: a missed edge or a runt")

    # remove the fitted line
    k = np.arange(x.size, dtype=float)
    slope, offset = np.polyfit(k, x, 1)
    r = x - (offset + slope * k)
    return {"pp_s": float(r.max() - r.min()), "rms_s": float(np.sqrt(np.mean(r ** 2))),
            "period_s": float(slope), "n_edges": int(x.size)}


# --------------------------------------------------------------------------
# Eye crossing level and edge alignment


def _circle_mean(phases: np.ndarray, period: float) -> float:
    a = 2 * np.pi * phases / period
    return float(np.arctan2(np.mean(np.sin(a)), np.mean(np.cos(a))) / (2 * np.pi) * period)


def _wrapped(x, period: float):
    return np.mod(np.asarray(x, float) + period / 2, period) - period / 2


def crossing_level(t, v, ui: float, t_start: float, t_stop: float, lo: float, hi: float,
                   tol: float = 1e-4) -> float:
    """The level at which an eye's rising and falling edges cross, in V.

    At a level L every rising and every falling crossing in [t_start, t_stop]
    gets its phase on the circle of one UI, taken about the mean phase of all
    crossings of the middle of lo and hi.  Rising phases grow with L and
    falling ones shrink, so the mean rising phase less the mean falling one
    changes sign once between lo and hi; the level where it is zero is found
    by bisection to tol.  A bracket with no sign change raises.
    """
    t, v = _waveform(t, v)
    ui = _positive(ui, "ui")
    t_start = _real(t_start, "t_start")
    t_stop = _real(t_stop, "t_stop")
    lo = _real(lo, "lo")
    hi = _real(hi, "hi")
    tol = _positive(tol, "tol")
    if not lo < hi:
        raise ValueError(f"lo {lo!r} must be below hi {hi!r}")
    if not t_start < t_stop:
        raise ValueError(f"t_start {t_start!r} must be before t_stop {t_stop!r}")
    sel = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(sel) < 2:
        raise ValueError("fewer than two samples in the window")
    t, v = t[sel], v[sel]

    # centre the phases on the crossings of the middle level
    mid = crossings(t, v, 0.5 * (lo + hi), "both")
    if mid.size < 2:
        raise ValueError(f"{mid.size} crossings of {0.5 * (lo + hi)!r} V in the window")
    centre = _circle_mean(np.mod(mid - t_start, ui), ui)

    def skew(level):
        out = []
        for edge in ("rise", "fall"):
            x = crossings(t, v, level, edge)
            if x.size == 0:
                raise ValueError(f"no {edge} crossing of {level!r} V in the window")
            out.append(float(np.mean(_wrapped(x - t_start - centre, ui))))
        return out[0] - out[1]

    # bisect on the rise-fall phase difference
    a, b = skew(lo), skew(hi)
    if not (a < 0 < b):
        raise ValueError(f"the edges do not cross between {lo!r} and {hi!r} V "
                         f"(rise less fall {a:.4g} s there and {b:.4g} s)")
    while hi - lo > tol:
        m = 0.5 * (lo + hi)
        if skew(m) < 0:
            lo = m
        else:
            hi = m
    return 0.5 * (lo + hi)


def edge_offset(times, reference, period: float) -> float:
    """Mean phase of times less the mean phase of reference, on a circle of
    period, wrapped into [-period/2, period/2): how far one signal's edges
    sit from another's, whatever whole periods lie between them."""
    period = _positive(period, "period")
    x = _vector(times, "times", 1)
    r = _vector(reference, "reference", 1)
    return float(_wrapped(_circle_mean(np.mod(x, period), period)
                          - _circle_mean(np.mod(r, period), period), period))


def extremes(t, v, t_start: float, t_stop: float) -> tuple[float, float]:
    """Lowest and highest sample of v in [t_start, t_stop], with v
    interpolated at the window's ends."""
    t, v = _waveform(t, v)
    t_start = _real(t_start, "t_start")
    t_stop = _real(t_stop, "t_stop")
    if not t_start < t_stop:
        raise ValueError(f"t_start {t_start!r} must be before t_stop {t_stop!r}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window [{t_start!r}, {t_stop!r}] reaches outside the waveform "
                         f"[{t[0]!r}, {t[-1]!r}]")
    inside = v[(t > t_start) & (t < t_stop)]
    ends = np.interp([t_start, t_stop], t, v)
    both = np.concatenate((inside, ends))
    return float(both.min()), float(both.max())


def decisions(t, q, edges, vdd: float, read_after: float) -> list[int]:
    """Each decision of a sampler, read on q at read_after past each strobe edge.

    q must have left the band vdd/4..3vdd/4 by then: a sampler still
    undecided at the read instant fails the measurement rather than count as
    either bit.
    """
    t, q = _waveform(t, q)
    edges = _vector(edges, "edges")
    vdd = _positive(vdd, "vdd")
    times = edges + _positive(read_after, "read_after")
    if times.max() > t[-1] or times.min() < t[0]:
        raise ValueError("a read instant lies outside the waveform")
    level = np.interp(times, t, q)
    bad = np.abs(level - vdd / 2) < vdd / 4
    if np.any(bad):
        i = int(np.argmax(bad))
        raise ValueError(f"sampler undecided at {times[i]!r} s (q = {level[i]:.3f} V)")
    return [int(x) for x in level > vdd / 2]


def flip_threshold(offsets, bits) -> float:
    """The input offset at which a sampler's decisions turn from 0 to 1.

    offsets are the effective input offsets of its decisions (what the bench
    added to the input less the reference's own displacement), bits the
    decisions.  They must be separable, every 1 above every 0; the threshold
    is the midpoint of the closest pair across the flip.
    """
    e = _vector(offsets, "offsets", min_len=2)
    b = _bits(bits, "bits")
    if b.size != e.size:
        raise ValueError(f"{e.size} offsets for {b.size} decisions")
    ones, zeros = e[b == 1], e[b == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError(f"the decisions never flip over {e.min():.4g} .. {e.max():.4g} "
                         f"(all {'ones' if zeros.size == 0 else 'zeros'})")
    if zeros.max() >= ones.min():
        raise ValueError(f"the decisions are not monotonic in the offset: a 0 at "
                         f"{zeros.max():.4g} and a 1 at {ones.min():.4g}")
    return float(0.5 * (zeros.max() + ones.min()))
