"""Plots for the docs."""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import blocks, lane, logic, measure, model

ROOT = Path(__file__).resolve().parent.parent
CORNER = "ss"
ROUTE = "long"
PNGS = {
    "eye": "lane_eye_ss.png",
    "delay": "dl_delay_vs_code_ss.png",
    "trace": "training_trace_ss.png",
    "margin": "margin_scan_ss.png",
}
# what each bench simulates under signoff, where the delay line is extracted
SOURCES = {
    "eye": "transistors: schematic blocks, extracted delay line",
    "delay": "the extracted delay line alone",
    "trace": "model: RTL in Icarus on the behavioural lane built from the blocks bench's runs "
             "(extracted delay line)",
    "margin": "blocks bench's runs with the extracted delay line",
}


class PlotError(RuntimeError):
    """An input of a plot is missing or unreadable."""


def eye_plot(dat: Path, out: Path, corner: str, run_name: str, t_from: float = 30e-9,
             source: str = "schematic") -> dict:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    w = measure.read_wrdata(dat)
    t = w["time"]
    sel = t > t_from
    if not np.any(sel):
        raise ValueError(f"{dat}: no samples after {t_from} s")
    v = w["v(xrx.dq_in)"][sel]
    ts = t[sel]
    thr = float(np.mean(w["v(xrx.vref0)"][sel]))
    t0 = lane.T_EDGE0 + np.ceil((t_from - lane.T_EDGE0) / lane.UI) * lane.UI
    e = measure.eye(ts, v, lane.UI, t0, thr)
    # centre the eye in the picture: fold from half a UI before its centre
    ref = t0 + e["centre_phase_s"] - lane.UI
    ph = np.mod(ts - ref, 2 * lane.UI)
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    # break the trace where the fold wraps
    cut = np.where(np.diff(ph) < 0)[0] + 1
    for seg_t, seg_v in zip(np.split(ph, cut), np.split(v, cut)):
        ax.plot(seg_t * 1e12, seg_v, color="tab:blue", lw=0.5, alpha=0.6)
    ax.axhline(thr, color="tab:red", lw=0.8, ls="--", label=f"vref {thr*1e3:.0f} mV")
    ax.set_xlim(0, 2 * lane.UI * 1e12)
    ax.set_xlabel("time in two UIs (ps)")
    ax.set_ylabel("sampler input (V)")
    title = (f"lane eye at the sampler input, long route, {corner}: "
             f"width {e['width_ui']:.3f} UI, height {e['height_v']*1e3:.0f} mV\n{source}, {run_name}")
    ax.set_title(title, fontsize=8)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return {**e, "title": title}


# --------------------------------------------------------------------------
# Plots of one run at ss


def bench_folders(base: Path, sim: bool) -> dict[str, Path]:
    """Each bench's folder at ss under base: `signoff run` writes
    build/signoff/wendqs/spec/BENCH/CORNER, `signoff sim` its own
    build/signoff/wendqs.sim.BENCH/spec/BENCH/CORNER."""
    out = {}
    for bench in ("lane", "dl", "blocks"):
        top = f"wendqs.sim.{bench}" if sim else "wendqs"
        out[bench] = Path(base) / "build" / "signoff" / top / "spec" / bench / CORNER
    return out


def dl_map_tables(folder: Path) -> list[Path]:
    return sorted(Path(folder).glob("dl_map_[0-9]*/dlmap.txt"))


def missing_inputs(folders: dict[str, Path]) -> list[str]:
    """The inputs of the four plots that are not there, as paths."""
    need = [folders["lane"] / "lane" / "lane.dat",
            folders["blocks"] / "blocks.json",
            folders["blocks"] / "training.json",
            folders["blocks"] / f"train_{ROUTE}" / "trace.txt"]
    missing = [str(p) for p in need if not p.is_file()]
    if not dl_map_tables(folders["dl"]):
        missing.append(str(folders["dl"] / "dl_map_*" / "dlmap.txt"))
    return missing


def run_commit(clone: Path) -> str:
    """The short hash of the clone's checked-out commit, marked where the
    clone's tracked files differ from it."""
    clone = Path(clone).resolve()
    if not clone.is_dir():
        raise PlotError(f"no folder {clone}")

    def git(*args):
        return subprocess.run(["git", "-C", str(clone), *args], capture_output=True, text=True)

    top = git("rev-parse", "--show-toplevel")
    if top.returncode or Path(top.stdout.strip()).resolve() != clone:
        raise PlotError(f"{clone} is not the top of a git clone, so the plots could not name its commit")
    head = git("rev-parse", "--short=7", "HEAD")
    if head.returncode or not head.stdout.strip():
        raise PlotError(f"{clone}: no commit checked out ({head.stderr.strip()})")
    dirty = git("diff", "--quiet", "HEAD").returncode
    return head.stdout.strip() + ("+changes" if dirty else "")


def read_delay_map(folder: Path) -> blocks.DelayMap:
    """The whole map of the dl bench's slices (rise and fall, every code once)."""
    parts = []
    for table in dl_map_tables(folder):
        codes = blocks.read_table(table, ["code", "rise", "fall"])["code"]
        parts.append(blocks.parse_dl_map(table, int(codes[0]), int(codes[-1])))
    if not parts:
        raise PlotError(f"no dl_map_*/dlmap.txt under {folder}")
    return blocks.join_map(parts, sparse=False)


def delay_plot(dmap: blocks.DelayMap, out: Path, corner: str, run_name: str,
               source: str = SOURCES["delay"]) -> dict:
    """Rise and fall delay against code, the sparse map's model over them,
    and the model's error below."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    full = np.column_stack([dmap.rise, dmap.fall])
    sparse = blocks.sparse_fill({c: full[c] for c in blocks.sparse_codes()}, 2)
    error = sparse - full
    k, col = np.unravel_index(int(np.argmax(np.abs(error))), error.shape)
    code = np.arange(blocks.NCODES)
    steps = np.diff(dmap.rise)
    figures = {
        "model_err_ps": float(error[k, col]) * 1e12,
        "model_err_code": int(k),
        "model_err_edge": ("rise", "fall")[col],
        "step_ps": float(steps.max()) * 1e12,
        "range_ps": float(dmap.rise[-1] - dmap.rise[0]) * 1e12,
    }

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=90,
                                      gridspec_kw={"height_ratios": [3, 2]})
    for j, (name, colour) in enumerate((("rise", "tab:blue"), ("fall", "tab:orange"))):
        top.plot(code, full[:, j] * 1e9, color=colour, lw=0.9, label=f"{name} delay")
        top.plot(code, sparse[:, j] * 1e9, color="black", lw=0.6, ls="--",
                 label="sparse map's model" if j == 0 else None)
        bottom.plot(code, error[:, j] * 1e12, color=colour, lw=0.8, label=name)
    top.set_ylabel("delay (ns)")
    top.legend(fontsize=7, loc="upper left")
    bottom.axhline(0, color="black", lw=0.5)
    bottom.set_ylabel("model - run (ps)")
    bottom.set_xlabel("delay code")
    bottom.set_xlim(0, blocks.NCODES - 1)
    bottom.legend(fontsize=7, loc="upper right", ncol=2)
    title = (f"delay against code, {corner}, dl bench: largest step {figures['step_ps']:.1f} ps, "
             f"model error {figures['model_err_ps']:+.1f} ps ({figures['model_err_edge']}, "
             f"code {figures['model_err_code']})\n{source}, {run_name}")
    top.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return {**figures, "title": title}


def trained_codes(path: Path, route: str = ROUTE) -> dict:
    """The route's entry of a blocks bench's training.json."""
    data = json.loads(Path(path).read_text())
    entry = data.get(route) if isinstance(data, dict) else None
    if not isinstance(entry, dict):
        raise PlotError(f"{path}: no {route} route")
    for key in ("status", "dl_code", "vref0", "vref1"):
        if key not in entry:
            raise PlotError(f"{path}: the {route} route has no {key}")
    for key in ("dl_code", "vref0", "vref1"):
        if isinstance(entry[key], bool) or not isinstance(entry[key], int):
            raise PlotError(f"{path}: {route} {key} is {entry[key]!r}, not a code")
    return entry


def run_plots(folders: dict[str, Path], outdir: Path, run_name: str, hint: str = "") -> dict[str, dict]:
    """The eye, delay against code, training trace and margin scan at ss from
    the lane, dl and blocks benches' folders.  Every input is checked before
    the first plot is drawn, so a missing one leaves the old plots alone."""
    missing = missing_inputs(folders)
    if missing:
        raise PlotError(f"missing inputs{hint}:\n  " + "\n  ".join(missing))

    # read every input
    blocks_dir = folders["blocks"]
    dmap = read_delay_map(folders["dl"])
    figs = model.load_figures(blocks_dir / "blocks.json")
    if figs.corner != CORNER:
        raise PlotError(f"{blocks_dir / 'blocks.json'}: corner {figs.corner}, expected {CORNER}")
    trained = trained_codes(blocks_dir / "training.json")
    trace = logic.read_trace(blocks_dir / f"train_{ROUTE}" / "trace.txt")

    # draw the four
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    done = {}
    done["eye"] = eye_plot(folders["lane"] / "lane" / "lane.dat", outdir / PNGS["eye"], CORNER,
                           run_name, source=SOURCES["eye"])
    done["delay"] = delay_plot(dmap, outdir / PNGS["delay"], CORNER, run_name)
    title = (f"Training trace, {CORNER}, {ROUTE} route, blocks bench, {run_name}: {trained['status']}, "
             f"code {trained['dl_code']}, taps {trained['vref0']}/{trained['vref1']}")
    logic.draw_trace(trace, outdir / PNGS["trace"], title, SOURCES["trace"])
    done["trace"] = {"title": title, "note": SOURCES["trace"], "points": int(trace.size)}
    margin_name = f"{run_name}, {SOURCES['margin']}"
    model.plot_margin_scan(figs, ROUTE, outdir / PNGS["margin"], margin_name, trained["vref0"],
                           trained["vref1"], trained["dl_code"])
    done["margin"] = {"title": f"model, {margin_name}"}
    return done


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="plots of the project's runs")
    sub = ap.add_subparsers(dest="what", required=True)
    p = sub.add_parser("eye")
    p.add_argument("run_folder", type=Path, help="the lane bench's run folder (holds lane/lane.dat)")
    p.add_argument("out", type=Path)
    p.add_argument("--corner", default="tt")
    p.add_argument("--run-name", default=None, help="how the title names the run (default: its folder)")
    p = sub.add_parser("ci", help="the four plots at ss from the build folder of a CI clone")
    p.add_argument("clone", type=Path, help="a clone in which .ci/run has run")
    p.add_argument("outdir", type=Path)
    p = sub.add_parser("sim", help="the four plots at ss from this tree's signoff sim folders")
    p.add_argument("outdir", type=Path)
    args = ap.parse_args(argv)

    if args.what == "eye":
        e = eye_plot(args.run_folder / "lane" / "lane.dat", args.out, args.corner,
                     args.run_name or str(args.run_folder))
        print(f"wrote {args.out}: eye width {e['width_ui']:.3f} UI, height {e['height_v']*1e3:.0f} mV")
        return 0

    try:
        if args.what == "ci":
            run_name = f"CI run of {run_commit(args.clone)}"
            folders = bench_folders(args.clone, sim=False)
            hint = " (has .ci/run finished in that clone?)"
        else:
            run_name = f"signoff sim at {run_commit(ROOT)}"
            folders = bench_folders(ROOT, sim=True)
            hint = f" (run signoff sim on lane, dl and blocks with --corner {CORNER} first)"
        print(f"plots at {CORNER} from {run_name}")
        done = run_plots(folders, args.outdir, run_name, hint)
    except (PlotError, OSError, ValueError, blocks.BlocksError, model.FiguresError) as e:
        print(f"plots: {e}", file=sys.stderr)
        return 1
    for what, info in done.items():
        png = Path(args.outdir) / PNGS[what]
        summary = " / ".join(info["title"].splitlines())
        print(f"wrote {png} ({png.stat().st_size // 1024} kB): {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
