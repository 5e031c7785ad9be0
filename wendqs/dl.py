"""dl bench: the delay line over all 256 codes."""
from __future__ import annotations

import argparse
import os
import sys
import time

import numpy as np

from . import blocks, lane, spice

UI = lane.UI


class DlError(RuntimeError):
    """A figure of the delay line could not be made."""


def dl_figures(rise, fall, out_fall) -> dict[str, float]:
    """Figures of a whole map (seconds in, ps out); each array has one delay a
    code.  Steps, range and insertion come from the rise delay (in rising to
    out rising); the duty error is the line's own, in-fall-to-out-fall less
    the rise delay, at its worst code."""
    arrs = []
    for name, a in (("rise", rise), ("fall", fall), ("out_fall", out_fall)):
        a = np.asarray(a, float)
        if a.ndim != 1 or a.size != blocks.NCODES:
            raise DlError(f"{name}: {a.size} delays, expected {blocks.NCODES}")
        if not np.all(np.isfinite(a)):
            raise DlError(f"{name}: a delay is not finite")
        arrs.append(a)
    rise, fall, out_fall = arrs
    st = np.diff(rise)
    duty = out_fall - rise
    k = int(np.argmax(np.abs(duty)))
    return {
        "step_ps": float(st.max()) * 1e12,
        "min_step_ps": float(st.min()) * 1e12,
        "negative_steps": int(np.sum(st < 0)),
        "fall_step_ps": float(np.diff(fall).max()) * 1e12,
        "range_ps": float(rise[-1] - rise[0]) * 1e12,
        "range_ui": float(rise[-1] - rise[0]) / UI,
        "insertion_ps": float(rise[0]) * 1e12,
        "delay_255_ps": float(rise[-1]) * 1e12,
        "duty_err_ps": float(duty[k]) * 1e12,
        "duty_err_code": k,
    }


def main(argv=None) -> int:
    # the blocks bench's delay map with a clean strobe (no duty error, 40 ps
    # edges), so that the bench needs no run of the whole lane
    ap = argparse.ArgumentParser(description="wendqs dl bench: the delay line over all 256 codes")
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--workers", type=int, default=4)
    args = ap.parse_args(argv)
    t0, cpu0 = time.time(), os.times()
    try:
        setup = blocks.make_setup(args.corner, workers=args.workers)
        print(f"wendqs dl at corner {setup.corner} (vdd {setup.vdd} V, {blocks.corner_temp(setup)} C)")
        dmap = blocks.delay_map(setup, 0.0, ramps=blocks.DL_RAMPS, out_fall=True)
        figs = dl_figures(dmap.rise, dmap.fall, dmap.out_fall)
        cpu1 = os.times()
        figs["slice_overlap_ps"] = dmap.overlap * 1e12
        figs["bench_cpu_s"] = (cpu1.children_user + cpu1.children_system
                               - cpu0.children_user - cpu0.children_system)
        print("figures (the netlist that signoff gives: the delay line's extraction):")
        for k, v in figs.items():
            print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
        print(f"wall time {time.time() - t0:.0f} s")
        return 0
    except (DlError, blocks.BlocksError, lane.LaneError, ValueError, KeyError, OSError) as e:
        print(f"dl FAILED: {type(e).__name__}: {e}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
