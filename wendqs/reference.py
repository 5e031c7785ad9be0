"""Reference deck: the machine's speed."""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

from . import cores, spice

ROOT = spice.ROOT
DECK = ROOT / "benches" / "reference.sp"
OUT = ROOT / "build" / "reference.json"
# the ring's period at tt; outside this range the deck did not run as written
PERIOD_NS = (4.0, 8.0)


class ReferenceError(RuntimeError):
    """The reference deck could not be run or read."""


def child_cpu(before: os.times_result, after: os.times_result) -> float:
    """CPU seconds of the children waited for between two os.times()."""
    return (after.children_user + after.children_system) - (
        before.children_user + before.children_system)


def read_period(log: str) -> float:
    """The ring's period in ns from the deck's log ("period = 5.65e-09")."""
    found = re.findall(r"^\s*period\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if len(found) != 1:
        raise ReferenceError(f"the log gives {len(found)} periods, not one")
    period = float(found[0]) * 1e9
    if not PERIOD_NS[0] <= period <= PERIOD_NS[1]:
        raise ReferenceError(f"ring period {period:.3f} ns, outside {PERIOD_NS} ns")
    return period


def in_units(total_cpu_s: float, reference_cpu_s: float) -> float:
    """A CPU time in units of the reference deck."""
    if reference_cpu_s <= 0 or total_cpu_s < 0:
        raise ReferenceError(f"no unit from {total_cpu_s} CPU s over {reference_cpu_s}")
    return total_cpu_s / reference_cpu_s


def run(rundir: Path) -> dict:
    """Run the deck at tt with the whole pool held, so that no other run of
    the project shares the machine with it."""
    with cores.take(cores.count(), whole=True):
        wall0 = time.time()
        cpu0 = os.times()
        spice.run_deck(DECK, "tt", rundir, cells=[], take_core=False)
        cpu1 = os.times()
        wall = time.time() - wall0
    period = read_period((rundir / "run.log").read_text(errors="replace"))
    return {"cpu_s": round(child_cpu(cpu0, cpu1), 2), "wall_s": round(wall, 2),
            "period_ns": round(period, 4), "deck": str(DECK.relative_to(ROOT))}


def load(path: Path) -> dict:
    try:
        got = json.loads(Path(path).read_text())
        cpu = float(got["cpu_s"])
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise ReferenceError(f"no reference figure in {path}: {e}") from e
    if cpu <= 0:
        raise ReferenceError(f"reference deck took {cpu} CPU s in {path}")
    return got


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="the reference deck, timed alone")
    sub = ap.add_subparsers(dest="what", required=True)
    r = sub.add_parser("run", help="run the deck and write its figures")
    r.add_argument("--out", type=Path, default=OUT)
    u = sub.add_parser("units", help="a CPU time in reference-deck units")
    u.add_argument("cpu_s", type=float)
    u.add_argument("--figures", type=Path, default=OUT)
    args = ap.parse_args(argv)
    try:
        if args.what == "run":
            print(f"reference deck {DECK.relative_to(ROOT)} at tt, alone on the pool", flush=True)
            got = run(args.out.parent / "reference")
            args.out.parent.mkdir(parents=True, exist_ok=True)
            args.out.write_text(json.dumps(got, indent=1) + "\n")
            print(f"reference deck: {got['cpu_s']:.1f} CPU s, {got['wall_s']:.1f} s wall, "
                  f"ring period {got['period_ns']:.3f} ns")
        else:
            got = load(args.figures)
            print(f"{in_units(args.cpu_s, got['cpu_s']):.1f} reference decks "
                  f"(one took {got['cpu_s']:.1f} CPU s alone on this machine)")
        return 0
    except (ReferenceError, RuntimeError, OSError) as e:
        print(f"reference FAILED: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
