"""Retraining interval"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

VDD = 1.8


class RetrainError(ValueError):
    pass


@dataclass(frozen=True)
class Rates:
    vdd_pct_per_s: float
    temp_c_per_s: float


# The drift rates of the DDR3 SDRAM data sheets' example for the interval
# between ZQ calibrations: 15 mV/s of supply and 1 C/s of die temperature
RATES = Rates(vdd_pct_per_s=100.0 * 0.015 / VDD, temp_c_per_s=1.0)


def interval_s(drift_vdd_pct: float, drift_temp_c: float, rates: Rates = RATES) -> float:
    """Longest time between trainings before the margin is spent.

    drift_vdd_pct and drift_temp_c each spend the whole margin alone.  Both
    drifts run at once at their rates, in the direction where their delays
    add, so the fractions of the margin that they spend a second add:

        interval = 1 / (rate_vdd / drift_vdd + rate_temp / drift_temp)

    A drift that never spends the margin (inf) adds nothing.
    """
    for name, value in (("drift_vdd_pct", drift_vdd_pct), ("drift_temp_c", drift_temp_c)):
        if not isinstance(value, (int, float)) or math.isnan(value) or value <= 0:
            raise RetrainError(f"{name} is {value!r}, needs a positive number")
    for name, value in (("supply rate", rates.vdd_pct_per_s), ("temperature rate", rates.temp_c_per_s)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise RetrainError(f"{name} is {value!r}, needs a finite number, 0 or more")
    spent_per_s = rates.vdd_pct_per_s / drift_vdd_pct + rates.temp_c_per_s / drift_temp_c
    if spent_per_s == 0:
        raise RetrainError("neither drift ever spends the margin")
    return 1.0 / spent_per_s


def intervals(drifts: dict[str, tuple[float, float]], rates: Rates = RATES) -> dict[str, float]:
    """The interval at each corner from its (drift_vdd_pct, drift_temp_c)."""
    if not drifts:
        raise RetrainError("no corner given")
    return {corner: interval_s(v, t, rates) for corner, (v, t) in drifts.items()}


def worst(by_corner: dict[str, float]) -> tuple[str, float]:
    """The corner with the shortest interval, and that interval."""
    if not by_corner:
        raise RetrainError("no corner given")
    corner = min(by_corner, key=by_corner.get)
    return corner, by_corner[corner]


FIGURE = re.compile(r"^(drift_vdd_pct|drift_temp_c)\s*=\s*(\S+)\s*$")


def read_drifts(text: str, where: str = "blocks output") -> tuple[float, float]:
    """drift_vdd_pct and drift_temp_c from the blocks bench's printed figures."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise RetrainError(f"{where}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise RetrainError(f"{where}: {name} = {value!r} is not a number") from None
    missing = [n for n in ("drift_vdd_pct", "drift_temp_c") if n not in found]
    if missing:
        raise RetrainError(f"{where}: no {' or '.join(missing)}")
    return found["drift_vdd_pct"], found["drift_temp_c"]


def _corner_drifts(item: str) -> tuple[str, tuple[float, float]]:
    corner, sep, value = item.partition("=")
    if not sep or not corner or not value:
        raise RetrainError(f"{item!r}: needs CORNER=FILE or CORNER=PCT,C")
    parts = value.split(",")
    if len(parts) == 2:
        try:
            return corner, (float(parts[0]), float(parts[1]))
        except ValueError:
            pass
    path = Path(value)
    if not path.is_file():
        raise RetrainError(f"{item!r}: {value} is neither PCT,C nor a file")
    return corner, read_drifts(path.read_text(), str(path))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="retraining interval from the blocks bench's drift figures")
    ap.add_argument("corners", nargs="+", metavar="CORNER=FILE|CORNER=PCT,C",
                    help="the blocks bench's output at a corner, or its drift_vdd_pct and drift_temp_c")
    ap.add_argument("--mv-per-s", type=float, default=RATES.vdd_pct_per_s * VDD * 10.0,
                    help="supply drift rate (mV/s)")
    ap.add_argument("--c-per-s", type=float, default=RATES.temp_c_per_s, help="temperature drift rate (C/s)")
    args = ap.parse_args(argv)
    try:
        rates = Rates(vdd_pct_per_s=args.mv_per_s / (VDD * 10.0), temp_c_per_s=args.c_per_s)
        drifts = dict(_corner_drifts(item) for item in args.corners)
        print(f"rates: {args.mv_per_s:g} mV/s ({rates.vdd_pct_per_s:.4g} % of {VDD} V a second) "
              f"and {args.c_per_s:g} C/s at once")
        by_corner = intervals(drifts, rates)
        for corner, value in by_corner.items():
            print(f"{corner}: drift_vdd_pct {drifts[corner][0]:g}, drift_temp_c {drifts[corner][1]:g}, "
                  f"interval {value:.3g} s")
        corner, value = worst(by_corner)
        print(f"worst corner = {corner}")
        print(f"retrain_interval_s = {value:.4g}")
        return 0
    except (RetrainError, OSError) as e:
        print(f"retrain FAILED: {e}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
