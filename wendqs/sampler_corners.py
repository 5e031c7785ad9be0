"""The samplers at the kit's SF and FS corners."""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import blocks, lanedeck, spice

ROOT = spice.ROOT
RUNS = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "sampler_corners")
MAX_RUNS = 2
SEEDS = tuple(range(1, 6))
# the strobe search reaches this far from the deck's delays, which suit tt:
# at fs_hot the samplers sample about 12 ps later (the aperture's 50 % point)
PARK_REACH = 30e-12

# Skewed transistors at the slow and the fast corner's supply and
# temperature; the passives stay typical, as neither skew moves them
CONDITIONS = {c.name: c for c in (
    spice.Corner("sf_hot", "sf", 1.71, 125, "typical"),
    spice.Corner("sf_cold", "sf", 1.89, -40, "typical"),
    spice.Corner("fs_hot", "fs", 1.71, 125, "typical"),
    spice.Corner("fs_cold", "fs", 1.89, -40, "typical"),
)}

TRIM_FIGURES = ("s0_code_trimmed", "s1_code_trimmed", "s0_offset_untrimmed_mv", "s1_offset_untrimmed_mv",
                "offset_trimmed_mv", "s0_crossing_retried", "s1_crossing_retried", "cpu_s")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def header(corner: spice.Corner, seed: int) -> str:
    """The corner's models, with the kit's mismatch switched on for a seed."""
    text = spice.header(corner, seed=seed or 1)
    if not seed:
        return text
    if ".param MC_MM_SWITCH=0" not in text:
        raise RuntimeError("the model header has no mismatch switch")
    return text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")


def printed(text: str) -> dict:
    """The "name = number" lines of a bench's output; a name printed twice fails."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if not m:
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            continue
        if m.group(1) in out:
            raise ValueError(f"{m.group(1)} printed twice")
        out[m.group(1)] = v
    return out


def trim_run(corner: spice.Corner, seed: int) -> dict:
    """The sampler bench's trim on one mismatch sample, in its own process."""
    rundir = RUNS / corner.name / f"seed{seed}"
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "header.spice").write_text(header(corner, seed))
    env = dict(os.environ, SIGNOFF_CORNER=corner.name, SIGNOFF_VDD=str(corner.vdd),
               SIGNOFF_HEADER=str(rundir / "header.spice"), SIGNOFF_SEED=str(seed),
               SIGNOFF_DIR=str(rundir))
    env.pop("SIGNOFF_NETLIST", None)
    t0 = time.time()
    proc = subprocess.run([sys.executable, "-m", "wendqs.sampler", "--noise", "none",
                           "--park-reach", f"{PARK_REACH * 1e12:g}"], cwd=ROOT, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (rundir / "bench.log").write_text(proc.stdout)
    result = {"corner": corner.name, "seed": seed, "wall_s": time.time() - t0}
    errors = [ln.strip() for ln in proc.stdout.splitlines() if ln.startswith("Error:")]
    if proc.returncode != 0 or errors:
        result["error"] = errors[-1] if errors else f"the bench exited with {proc.returncode}"
        return result
    figs = printed(proc.stdout)
    missing = [k for k in TRIM_FIGURES if k not in figs]
    if missing:
        result["error"] = f"no {', '.join(missing)} in the bench's output"
        return result
    result.update({k: figs[k] for k in TRIM_FIGURES})
    return result


def block_figures(corner: spice.Corner) -> dict:
    """The blocks bench's sampler figures on matched devices: aperture, its
    50 % point, each sampler's systematic offset and the input noise."""
    setup = lanedeck.condition_setup(corner, RUNS / corner.name / "blocks", 1)
    t0 = time.time()
    result = {"corner": corner.name}
    try:
        smp = blocks.sampler_figures(setup)
    except (blocks.BlocksError, RuntimeError, ValueError) as e:
        result["error"] = str(e)
    else:
        result.update(aperture_ps=smp.aperture * 1e12, aperture_f50_ps=smp.f50 * 1e12,
                      offset_s0_mv=smp.offset_s0 * 1e3, offset_s1_mv=smp.offset_s1 * 1e3,
                      noise_mv_rms=smp.noise * 1e3)
    result["wall_s"] = time.time() - t0
    return result


def summary(trims: list[dict], figures: list[dict]) -> str:
    """One table of the blocks' figures and one of the trims, in Markdown."""
    lines = ["| condition | aperture (ps) | 50 % point (ps) | offset S0 / S1 (mV) | noise (mV rms) |",
             "|---|---|---|---|---|"]
    for f in figures:
        if "error" in f:
            lines.append(f"| {f['corner']} | failed: {f['error']} | | | |")
        else:
            lines.append(f"| {f['corner']} | {f['aperture_ps']:.1f} | {f['aperture_f50_ps']:.1f} | "
                         f"{f['offset_s0_mv']:.2f} / {f['offset_s1_mv']:.2f} | {f['noise_mv_rms']:.3f} |")
    lines += ["", "| condition | seed | codes S0 / S1 | own offset S0 / S1 (mV) | trimmed, worse (mV) | CPU s |",
              "|---|---|---|---|---|---|"]
    for t in trims:
        if "error" in t:
            lines.append(f"| {t['corner']} | {t['seed']} | failed: {t['error']} | | | |")
        else:
            lines.append(f"| {t['corner']} | {t['seed']} | {t['s0_code_trimmed']:.0f} / {t['s1_code_trimmed']:.0f} | "
                         f"{t['s0_offset_untrimmed_mv']:.1f} / {t['s1_offset_untrimmed_mv']:.1f} | "
                         f"{t['offset_trimmed_mv']:.1f} | {t['cpu_s']:.0f} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the samplers at the kit's sf and fs corners")
    ap.add_argument("--conditions", default=",".join(CONDITIONS))
    ap.add_argument("--seeds", type=int, default=len(SEEDS), help="mismatch samples a condition")
    ap.add_argument("--trim-only", action="store_true", help="leave out the blocks bench's sampler figures")
    args = ap.parse_args(argv)
    names = [c for c in args.conditions.split(",") if c]
    bad = [c for c in names if c not in CONDITIONS]
    if bad or not names:
        print(f"unknown conditions {bad}; choose among {', '.join(CONDITIONS)}")
        return 2
    conditions = [CONDITIONS[c] for c in names]
    seeds = range(1, args.seeds + 1)
    RUNS.mkdir(parents=True, exist_ok=True)
    cpu0 = os.times()
    t0 = time.time()
    for c in conditions:
        print(f"{c.name}: {c.process} models, {c.vdd} V, {c.temp} C, passives {c.rescap}")
    print(f"{len(conditions)} conditions, {len(seeds)} mismatch samples each, {MAX_RUNS} runs at once")

    def one(job):
        kind, corner, seed = job
        r = block_figures(corner) if kind == "blocks" else trim_run(corner, seed)
        what = "sampler figures" if kind == "blocks" else f"seed {seed} trim"
        print(f"  {corner.name} {what}: " + (f"FAILED: {r['error']}" if "error" in r else
              ", ".join(f"{k} {v:.4g}" for k, v in r.items() if isinstance(v, float))), flush=True)
        return kind, r

    jobs = [] if args.trim_only else [("blocks", c, 0) for c in conditions]
    jobs += [("trim", c, s) for c in conditions for s in seeds]
    with ThreadPoolExecutor(MAX_RUNS) as ex:
        done = list(ex.map(one, jobs))
    figures = [r for k, r in done if k == "blocks"]
    trims = [r for k, r in done if k == "trim"]
    cpu1 = os.times()
    cpu = cpu1.children_user + cpu1.children_system - cpu0.children_user - cpu0.children_system

    text = summary(trims, figures)
    (RUNS / "summary.md").write_text(text)
    (RUNS / "results.json").write_text(json.dumps({"figures": figures, "trims": trims}, indent=1) + "\n")
    print(text)
    for c in conditions:
        ok = [t for t in trims if t["corner"] == c.name and "error" not in t]
        print(f"{c.name}_samples_trimmed = {len(ok)}")
        if ok:
            print(f"{c.name}_offset_trimmed_mv = {max(t['offset_trimmed_mv'] for t in ok):.6g}")
        for f in figures:
            if f["corner"] == c.name and "error" not in f:
                for k in ("aperture_ps", "offset_s0_mv", "offset_s1_mv", "noise_mv_rms"):
                    print(f"{c.name}_{k} = {f[k]:.6g}")
    failed = sum("error" in r for _, r in done)
    print(f"cpu_s = {cpu:.0f}")
    print(f"wall_s = {time.time() - t0:.0f}")
    print(f"written to {RUNS / 'summary.md'}")
    if failed:
        print(f"sampler-corners: {failed} of {len(done)} runs failed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
