"""Plots for the docs."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from . import lane, measure


def eye_plot(dat: Path, out: Path, corner: str, run_name: str, t_from: float = 30e-9) -> dict:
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
    ax.set_title(f"lane eye at the sampler input, long route, {corner}\n"
                 f"schematic, {run_name}: "
                 f"width {e['width_ui']:.3f} UI, height {e['height_v']*1e3:.0f} mV", fontsize=8)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return e


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="plots of the project's runs")
    sub = ap.add_subparsers(dest="what", required=True)
    p = sub.add_parser("eye")
    p.add_argument("run_folder", type=Path, help="the lane bench's run folder (holds lane/lane.dat)")
    p.add_argument("out", type=Path)
    p.add_argument("--corner", default="tt")
    p.add_argument("--run-name", default=None, help="how the title names the run (default: its folder)")
    args = ap.parse_args(argv)
    e = eye_plot(args.run_folder / "lane" / "lane.dat", args.out, args.corner,
                 args.run_name or str(args.run_folder))
    print(f"wrote {args.out}: eye width {e['width_ui']:.3f} UI, height {e['height_v']*1e3:.0f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
