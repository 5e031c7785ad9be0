"""Delay-code steps with the strobe running."""
from __future__ import annotations

import argparse
import os
import sys
import time

import numpy as np

from . import lane, measure

CODES = [70, 255, 70, 0, 255, 17, 200, 70]   # +185, -185, -70, +255, -238, +183, -130
SHORT_CYCLE = 3.9e-9


def analyse(w: dict, vdd: float, t_from: float) -> dict:
    """Pulse and period figures of the sampler clocks and ck250 after t_from."""
    t = w["time"]
    sel = t > t_from
    fig = {}
    for name, key in (("v(xrx.cks)", "cks"), ("v(xrx.cksb)", "cksb")):
        hi, lo = measure.pulse_widths(t[sel], w[name][sel], vdd / 2)
        if hi.size == 0 or lo.size == 0:
            raise lane.LaneError(f"{key}: no complete high or low pulse after {t_from:.3e} s")
        fig[f"{key}_high_min_ps"] = float(hi.min()) * 1e12
        fig[f"{key}_low_min_ps"] = float(lo.min()) * 1e12
    e = measure.crossings(t[sel], w["v(ck250)"][sel], vdd / 2, "rise")
    if e.size < 3:
        raise lane.LaneError(f"ck250: {e.size} rising edges after {t_from:.3e} s")
    p = np.diff(e)
    fig["ck250_period_min_ns"] = float(p.min()) * 1e9
    fig["ck250_period_max_ns"] = float(p.max()) * 1e9
    fig["ck250_short_cycles"] = int(np.count_nonzero(p < SHORT_CYCLE))
    return fig


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="delay-code changes with the strobe running")
    ap.add_argument("--corner", default="tt", choices=sorted(lane.spice.CORNERS))
    ap.add_argument("--stand-in", default="", help=argparse.SUPPRESS)
    ap.add_argument("--workers", type=int, default=1, help=argparse.SUPPRESS)
    args = ap.parse_args(argv)
    t0 = time.time()
    try:
        setup = lane.make_setup(args)
        setup.rundir = setup.rundir.parent / f"codestep.{setup.corner}"
        setup.rundir.mkdir(parents=True, exist_ok=True)
        print(f"wendqs code steps at corner {setup.corner} (vdd {setup.vdd} V), long route, "
              f"PRBS7, strobe running; codes {CODES}, {lane.MAP_SLOT*1e9:.1f} ns each")
        s, _ = lane.stepped_stim(setup.vdd, CODES)
        rd = lane.run(setup, "lane.sp", "codestep", s)
        w = measure.read_wrdata(rd / "lane.dat")
        # from the first code change on (the deserialiser is out of reset by then)
        fig = analyse(w, setup.vdd, lane.T_MAP0 + lane.MAP_SLOT - 1e-9)
        for k, v in fig.items():
            print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
        print(f"wall time {time.time() - t0:.0f} s")
        return 0
    except (lane.LaneError, ValueError, KeyError, OSError) as e:
        print(f"codestep FAILED: {type(e).__name__}: {e}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
