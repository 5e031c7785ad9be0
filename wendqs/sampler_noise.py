"""Sampler input-referred noise."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.special import log_ndtr, ndtr

from . import measure, spice

ROOT = spice.ROOT
DECK = ROOT / "benches" / "sampler_noise.sp"
PAIR_DECK = ROOT / "benches" / "sampler_noise_pair.sp"
CELLS = ["sampler"]
SAMPLERS = ("s0", "s1")
TCK = 1e-9
CLOCK_DELAYS = (1.0e-9, 1.5e-9)   # tck0 and tck1 of the deck
CLOCK_HALF_RAMP = 30e-12          # from the pulse's start to its 50 % point
READ_AFTER = 0.95e-9
LEVEL_AFTER = 0.5e-9              # a new level ramps in this long after an edge, in reset
LEVEL_RAMP = 20e-12
NOISE_STEP = 2e-12
NOISE_BEFORE, NOISE_AFTER = 80e-12, 220e-12   # noise window about each clock edge
FLAT_BAND = (1e9, 1e10)           # where the pair's input-referred spectrum is read
RAMP_LEVELS = np.arange(-40e-3, 50.5e-3, 1e-3)
FIRST_SPAN = 1.5e-3               # first noisy pass: the threshold +- this
FIRST_LEVELS, FIRST_REPEATS = 13, 8
SECOND_SIGMAS = 2.5               # second pass: the first fit's mean +- this many sigma
SECOND_LEVELS, SECOND_REPEATS = 11, 16
SEED = 15


class NoiseError(RuntimeError):
    """The noise measurement could not run or could not be fitted."""


# --------------------------------------------------------------------------
# Probit fit


@dataclass(frozen=True)
class ProbitFit:
    mean: float        # input at which ones and zeros are equally likely
    sigma: float       # rms input-referred noise
    sigma_se: float    # its standard error from the fit's information
    decisions: int


def probit_fit(inputs, bits) -> ProbitFit:
    """Maximum-likelihood fit of P(1) = Phi((x - mean) / sigma) to decisions.

    The decisions must rise with the input (ones above zeros on average) and
    both values must occur at inputs that overlap, else the noise is not
    resolved and the fit fails.  The inputs must reach at least a sigma
    beyond the mean on each side.
    """
    x = measure._vector(inputs, "inputs", min_len=10)
    b = measure._bits(bits, "bits")
    if b.size != x.size:
        raise ValueError(f"{x.size} inputs for {b.size} decisions")
    ones, zeros = x[b == 1], x[b == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError(f"every decision is {'1' if zeros.size == 0 else '0'}: no transition")
    if ones.mean() <= zeros.mean():
        raise ValueError("the decisions fall as the input rises (polarity swapped)")
    if zeros.max() < ones.min():
        raise ValueError("the decisions never overlap: the noise is below the input step")
    span = x.max() - x.min()

    # fit mean and log sigma; scaled to the input span for the optimiser
    def nll(p):
        z = (x - p[0] * span) / (span * math.exp(p[1]))
        return -(np.sum(log_ndtr(z[b == 1])) + np.sum(log_ndtr(-z[b == 0])))

    overlap = (x >= ones.min()) & (x <= zeros.max())
    start = [float(np.mean(x[overlap])) / span, math.log(max(np.std(x[overlap]), 1e-3 * span) / span)]
    res = minimize(nll, start, method="Nelder-Mead",
                   options={"xatol": 1e-7, "fatol": 1e-9, "maxiter": 4000})
    if not res.success:
        raise ValueError(f"the probit fit did not converge: {res.message}")
    mean, sigma = res.x[0] * span, span * math.exp(res.x[1])
    if not x.min() + sigma <= mean <= x.max() - sigma:
        raise ValueError(f"the fitted mean {mean:.4g} with sigma {sigma:.4g} is not inside "
                         f"the inputs {x.min():.4g} .. {x.max():.4g}")

    # standard error of sigma from the Fisher information
    z = (x - mean) / sigma
    p = np.clip(ndtr(z), 1e-12, 1 - 1e-12)
    w = np.exp(-z * z) / (2 * math.pi) / (p * (1 - p)) / sigma ** 2
    info = np.array([[np.sum(w), np.sum(w * z)], [np.sum(w * z), np.sum(w * z * z)]])
    try:
        cov = np.linalg.inv(info)
    except np.linalg.LinAlgError:
        raise ValueError("the probit fit's information is singular") from None
    return ProbitFit(float(mean), float(sigma), float(math.sqrt(cov[1, 1])), int(x.size))


def rough_fit(levels, bits) -> tuple[float, float]:
    """Mean and sigma of a transition too sharp for the probit fit: the
    middle and a quarter of the gap between the highest level of all zeros
    and the lowest level of all ones, which must lie above it."""
    x = measure._vector(levels, "levels", min_len=2)
    b = measure._bits(bits, "bits")
    if b.size != x.size:
        raise ValueError(f"{x.size} levels for {b.size} decisions")
    share = {float(v): b[x == v].mean() for v in np.unique(x)}
    zeros = [v for v, p in share.items() if p == 0]
    ones = [v for v, p in share.items() if p == 1]
    if not zeros or not ones:
        raise ValueError("no level of all zeros or none of all ones")
    lo, hi = max(zeros), min(ones)
    if hi <= lo or any(p not in (0, 1) and not lo < v < hi for v, p in share.items()):
        raise ValueError("the decisions are not monotonic in the level")
    return 0.5 * (lo + hi), 0.25 * (hi - lo)


def worst_sigma(fits) -> float:
    """The larger noise of the samplers."""
    fits = list(fits)
    if not fits:
        raise ValueError("no fits")
    return max(f.sigma for f in fits)


def flat_density(freq, density, band=FLAT_BAND) -> float:
    """The white input-referred density (V/sqrt(Hz)): the median over band,
    which must hold at least three points within 20 % of that median."""
    f = measure._vector(freq, "freq", min_len=3)
    d = measure._vector(density, "density", min_len=3)
    if f.size != d.size:
        raise ValueError(f"{f.size} frequencies for {d.size} densities")
    if np.any(d <= 0):
        raise ValueError("a noise density is not positive")
    sel = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(sel) < 3:
        raise ValueError(f"fewer than three points between {band[0]:.3g} and {band[1]:.3g} Hz")
    med = float(np.median(d[sel]))
    if np.max(np.abs(d[sel] / med - 1)) > 0.2:
        raise ValueError("the input-referred spectrum is not flat over the band")
    return med


def read_spectrum(path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and inoise_spectrum from a wrdata file of a noise run."""
    lines = [ln.split() for ln in Path(path).read_text().splitlines() if ln.strip()]
    if not lines or lines[0][:2] != ["frequency", "inoise_spectrum"]:
        raise ValueError(f"{path}: expected columns frequency and inoise_spectrum")
    try:
        rows = np.array([[float(x) for x in ln] for ln in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if rows.ndim != 2 or rows.shape[0] < 3 or rows.shape[1] != 2:
        raise ValueError(f"{path}: expected two columns of at least three rows")
    return rows[:, 0], rows[:, 1]


def point_rms(density: float, step: float = NOISE_STEP) -> float:
    """rms of independent points every `step`, joined by lines, whose
    one-sided density at low frequency is `density` (V/sqrt(Hz))."""
    return measure._positive(density, "density") / math.sqrt(2 * measure._positive(step, "step"))


# --------------------------------------------------------------------------
# Decks


def input_pair(netlist: str) -> str:
    """The sampler's input pair and tail switch from its netlist, renamed to
    the nodes of the pair deck (in, cm, dp, dn, tl, ck, 0)."""
    m = re.search(r"(?ims)^\.subckt\s+sampler\s+(.*?)^\.ends", netlist)
    if not m:
        raise NoiseError("no .subckt sampler in the netlist")
    body = re.sub(r"\n\+", " ", m.group(1))
    lines = body.splitlines()
    ports = lines[0].split()
    if len(ports) < 7:
        raise NoiseError(f"the sampler has {len(ports)} ports, expected in ref ck q qb VDD VSS")
    pin = dict(zip(("in", "ref", "ck", "q", "qb", "vdd", "vss"), ports[:7]))
    devices = [ln.split() for ln in lines[1:] if ln[:1].upper() == "X" or ln[:1].upper() == "M"]
    pair = {g: [d for d in devices if len(d) > 5 and d[2] == pin[g]] for g in ("in", "ref")}
    if any(len(v) != 1 for v in pair.values()):
        raise NoiseError("the sampler has not exactly one device gated by each input")
    tail_node = pair["in"][0][3]
    if pair["ref"][0][3] != tail_node:
        raise NoiseError("the input pair does not share a source")
    tails = [d for d in devices if len(d) > 5 and d[1] == tail_node and d[2] == pin["ck"]]
    if len(tails) != 1:
        raise NoiseError("the sampler has not exactly one tail switch on the clock")
    out = []
    for dev, drain, gate in ((pair["in"][0], "dp", "in"), (pair["ref"][0], "dn", "cm")):
        out.append(" ".join([dev[0], drain, gate, "tl", "0"] + dev[5:]))
    t = tails[0]
    out.append(" ".join([t[0], "tl", "ck", "0" if t[3] == pin["vss"] else t[3], "0"] + t[5:]))
    return "\n".join(out) + "\n"


def edge_times(k: int, cycles: int) -> np.ndarray:
    """Nominal 50 % crossings of sampler k's clock."""
    return CLOCK_DELAYS[k] + CLOCK_HALF_RAMP + TCK * np.arange(cycles)


def input_points(edges, levels, noise=None) -> list[tuple[float, float]]:
    """PWL corners of one sampler's input about mid-supply: levels[i] held
    through decision i, and noise[i] (points NOISE_STEP apart, the first and
    last zero) added from NOISE_BEFORE ahead of edge i."""
    edges = measure._vector(edges, "edges")
    levels = measure._vector(levels, "levels")
    if levels.size != edges.size:
        raise ValueError(f"{edges.size} edges for {levels.size} levels")
    pts = [(0.0, float(levels[0]))]
    for i, (e, lv) in enumerate(zip(edges, levels)):
        if i and lv != levels[i - 1]:
            t0 = edges[i - 1] + LEVEL_AFTER
            pts += [(t0, float(levels[i - 1])), (t0 + LEVEL_RAMP, float(lv))]
        if noise is not None:
            n = np.asarray(noise[i], float)
            t = e - NOISE_BEFORE + NOISE_STEP * np.arange(n.size)
            pts += [(float(a), float(lv + v)) for a, v in zip(t, n)]
    return pts


def pwl_source(name: str, node: str, points) -> str:
    body = "\n".join(f"+ {t:.7g} {v:.7g}" for t, v in points)
    return f"{name} {node} cm PWL(\n{body} )\n"


def noise_draws(rng: np.random.Generator, cycles: int, rms: float) -> np.ndarray:
    n = int(round((NOISE_BEFORE + NOISE_AFTER) / NOISE_STEP)) + 1
    d = rng.normal(0.0, rms, (cycles, n))
    d[:, 0] = d[:, -1] = 0.0
    return d


@dataclass
class Context:
    corner: str
    vdd: float
    rundir: Path
    header: Path
    cells: list[Path]
    runs: int = 0


def run_pass(ctx: Context, name: str, levels, noise=None) -> list[list[int]]:
    """One transient: sampler k takes levels[k][i] (and noise[k][i]) at its
    decision i.  Returns each sampler's decisions."""
    cycles = len(levels[0])
    rundir = ctx.rundir / name
    rundir.mkdir(parents=True, exist_ok=True)
    src = ""
    for k in range(2):
        pts = input_points(edge_times(k, cycles), levels[k], None if noise is None else noise[k])
        src += pwl_source(f"Vin{k}", f"in{k}", pts)
    (rundir / "sampler_noise_input.sp").write_text(src)
    t_stop = CLOCK_DELAYS[1] + CLOCK_HALF_RAMP + (cycles - 1) * TCK + READ_AFTER + 20e-12
    deck = rundir / "sampler_noise.sp"
    deck.write_text(DECK.read_text().replace("$TSTOP", f"{t_stop:.6g}"))
    try:
        spice.run_deck(deck, ctx.corner, rundir, ctx.cells, ctx.header)
    except RuntimeError as e:
        raise NoiseError(str(e)) from None
    ctx.runs += 1
    w = measure.read_wrdata(rundir / "sampler_noise.dat")
    t = w["time"]
    out = []
    for k, (ck, q) in enumerate((("v(cks)", "v(q_s0)"), ("v(cksb)", "v(q_s1)"))):
        e = measure.crossings(t, w[ck], ctx.vdd / 2, "rise")
        e = e[e + READ_AFTER <= t[-1]]
        if e.size != cycles or np.max(np.abs(e - edge_times(k, cycles))) > 5e-12:
            raise NoiseError(f"{SAMPLERS[k]}: the clock edges are not where the noise was placed")
        try:
            out.append(measure.decisions(t, w[q], e, ctx.vdd, READ_AFTER))
        except ValueError as err:
            raise NoiseError(f"{SAMPLERS[k]}: {err}") from None
    return out


def pair_density(ctx: Context) -> float:
    """The input pair's white input-referred density at the corner."""
    rundir = ctx.rundir / "pair"
    rundir.mkdir(parents=True, exist_ok=True)
    text = "".join(c.read_text(errors="replace") for c in ctx.cells)
    (rundir / "input_pair.sp").write_text(input_pair(text))
    try:
        spice.run_deck(PAIR_DECK, ctx.corner, rundir, [rundir / "input_pair.sp"], ctx.header)
    except RuntimeError as e:
        raise NoiseError(str(e)) from None
    ctx.runs += 1
    try:
        return flat_density(*read_spectrum(rundir / "sampler_noise_pair.dat"))
    except (ValueError, OSError) as e:
        raise NoiseError(f"pair noise: {e}") from None


def shuffled(values, repeats: int, rng: np.random.Generator) -> np.ndarray:
    a = np.repeat(np.asarray(values, float), repeats)
    rng.shuffle(a)
    return a


def measure_noise(ctx: Context, seed: int = SEED, say=print) -> dict:
    """Each sampler's input-referred noise: the pair's density, a noiseless
    ramp for the threshold, then two noisy passes about it and one probit
    fit over both."""
    rng = np.random.default_rng(seed)
    density = pair_density(ctx)
    rms = point_rms(density)
    say(f"  input pair: {density * 1e9:.3f} nV/rtHz, points of {rms * 1e3:.3f} mV rms every "
        f"{NOISE_STEP * 1e12:.0f} ps")

    bits = run_pass(ctx, "ramp", [RAMP_LEVELS, RAMP_LEVELS])
    try:
        threshold = [measure.flip_threshold(RAMP_LEVELS, b) for b in bits]
    except ValueError as e:
        raise NoiseError(f"noiseless ramp: {e}") from None
    say("  thresholds without noise: " + ", ".join(f"{x * 1e3:+.2f} mV" for x in threshold))

    first = [shuffled(th + np.linspace(-FIRST_SPAN, FIRST_SPAN, FIRST_LEVELS), FIRST_REPEATS, rng)
             for th in threshold]
    draws = [noise_draws(rng, first[0].size, rms) for _ in range(2)]
    got1 = run_pass(ctx, "first", first, draws)
    # a transition within one or two levels is placed by its gap alone
    fits = []
    for k in range(2):
        try:
            f = probit_fit(first[k], got1[k])
            fits.append((f.mean, f.sigma))
        except ValueError:
            try:
                fits.append(rough_fit(first[k], got1[k]))
            except ValueError as e:
                raise NoiseError(f"{SAMPLERS[k]} first pass: {e}") from None
    say("  first pass: " + ", ".join(f"{SAMPLERS[k]} {f[1] * 1e3:.3f} mV" for k, f in enumerate(fits)))

    second = [shuffled(mean + sigma * np.linspace(-SECOND_SIGMAS, SECOND_SIGMAS, SECOND_LEVELS),
                       SECOND_REPEATS, rng) for mean, sigma in fits]
    draws = [noise_draws(rng, second[0].size, rms) for _ in range(2)]
    got2 = run_pass(ctx, "second", second, draws)
    final = []
    for k in range(2):
        try:
            final.append(probit_fit(np.concatenate([first[k], second[k]]), got1[k] + got2[k]))
        except ValueError as e:
            raise NoiseError(f"{SAMPLERS[k]}: {e}") from None
    figs = {"noise_pair_nv_rthz": density * 1e9}
    for k, f in enumerate(final):
        figs[f"{SAMPLERS[k]}_noise_mv_rms"] = f.sigma * 1e3
        figs[f"{SAMPLERS[k]}_noise_se_mv"] = f.sigma_se * 1e3
        figs[f"{SAMPLERS[k]}_noise_threshold_mv"] = f.mean * 1e3
        figs[f"{SAMPLERS[k]}_noise_decisions"] = f.decisions
    figs["noise_mv_rms"] = worst_sigma(final) * 1e3
    return figs


def cells_of(netlist: Path | None) -> list[Path]:
    if netlist is not None:
        return [Path(netlist)]
    return [ROOT / "build" / "xschem" / f"{c}.spice" for c in CELLS]


def input_noise(corner: str, rundir: Path, header: Path | None = None,
                netlist: Path | None = None, vdd: float | None = None,
                seed: int = SEED, say=print) -> tuple[float, dict]:
    """The samplers' input-referred noise at a corner, in V rms (the larger
    of S0 and S1), with every figure of the measurement."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    if header is None:
        if corner not in spice.CORNERS:
            raise NoiseError(f"corner {corner!r} needs a model header")
        header = rundir / "header.spice"
        header.write_text(spice.header(spice.CORNERS[corner]))
    if vdd is None:
        if corner not in spice.CORNERS:
            raise NoiseError(f"corner {corner!r} needs its supply")
        vdd = spice.CORNERS[corner].vdd
    cells = cells_of(netlist)
    for f in [Path(header), *cells]:
        if not f.is_file():
            raise NoiseError(f"missing {f}")
    ctx = Context(corner, float(vdd), rundir, Path(header), cells)
    figs = measure_noise(ctx, seed, say)
    figs["noise_runs"] = ctx.runs
    return figs["noise_mv_rms"] * 1e-3, figs
