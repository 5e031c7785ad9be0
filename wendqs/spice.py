"""ngspice runner at the PVT corners."""
from __future__ import annotations

import argparse
import contextlib
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import cores

ROOT = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rescap: str  # "typical", "high" or "low": resistors and capacitors move together


# The corners of the specification (signoff/wendqs.limits.toml).
CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 27, "typical"),
    "ss": Corner("ss", "ss", 1.71, 125, "high"),
    "ff": Corner("ff", "ff", 1.89, -40, "low"),
}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise RuntimeError(f"no sky130A combined models under {root}")
    return Path(root)


def header(corner: Corner, seed: int = 1) -> str:
    """The corner's model header, as the kit's combined set is meant to be loaded."""
    comb = pdk_root() / "sky130A" / "libs.tech" / "combined"
    p = corner.process
    rc = f"res_{corner.rescap}__cap_{corner.rescap}"
    lines = [
        f"* corner {corner.name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    cont = comb / "continuous"
    nom = {"typical": "nom"}.get(corner.rescap, corner.rescap)
    for f in (f"parameters_fet_{p}.spice", f"parameters_res_{nom}.spice",
              f"parameters_cap_{nom}.spice", "models_global.spice",
              "models_fet.spice", "models_bjt.spice", "models_diodes.spice",
              "models_resistors.spice", "models_capacitors.spice"):
        lines.append(f".include {cont / f}")
    lines += [
        f".include {comb / 'corners' / (p + '.spice')}",
        f".include {comb / 'corners' / p / 'specialized_cells.spice'}",
        f".include {comb / 'rescap' / (rc + '.spice')}",
        f".include {comb / 'rescap' / (rc + '__lin.spice')}",
        f".option seed={seed}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit() -> str:
    """ngspice start-up lines: one thread, the kit's compatibility mode, and the
    project's root on the source path so that decks include files relative to it."""
    return "\n".join([
        "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
        "set ngbehavior=hsa", f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n"


ERROR_MARKS = ("error", "fatal", "simulation(s) aborted", "timestep too small",
               "no such command", "unable to open input file", "undefined parameter",
               "could not find a valid modelname")


def log_errors(text: str) -> list[str]:
    """Lines of an ngspice log that void the run."""
    bad = []
    for ln in text.splitlines():
        low = ln.strip().lower()
        if any(low.startswith(m) for m in ("error", "fatal")) or any(
                m in low for m in ERROR_MARKS[2:]) or ("failed" in low and "meas" in low):
            bad.append(ln.strip())
    return bad


def compose(deck_text: str, header_path: Path, cells: list[Path]) -> str:
    """Title line, then the header and cells, then the rest of the deck."""
    lines = deck_text.replace("$ROOT", str(ROOT)).splitlines()
    if not lines:
        raise ValueError("empty deck")
    out = [lines[0], f".include {header_path}"]
    out += [f".include {c}" for c in cells]
    out += lines[1:]
    return "\n".join(out) + "\n"


# Leaves that are not simulated from xschem's netlist: the drawn delay line's
# capacitance extraction with parallel fingers merged (`make extract`; its
# hand-written schematic spice/delay_line.sp serves LVS)
HAND_WRITTEN = {"delay_line": ROOT / "build" / "extracted" / "delay_line.merged.spice"}


def cell_netlist(cell: str) -> Path:
    """One leaf's schematic netlist."""
    return HAND_WRITTEN.get(cell, ROOT / "build" / "xschem" / f"{cell}.spice")


def cell_netlists() -> list[Path]:
    """Every leaf's schematic netlist."""
    return sorted((ROOT / "build" / "xschem").glob("*.spice")) + sorted(HAND_WRITTEN.values())


def run_deck(deck: Path | str, corner: str = "tt", rundir: Path | None = None,
             cells: list[Path] | None = None, header_file: Path | None = None,
             netlist_file: Path | None = None, timeout: float | None = None,
             take_core: bool = True) -> Path:
    """Run one deck at one corner; return its run folder.  Raises on any ngspice error.
    A corner outside CORNERS (the kit's sf or fs) runs only with its header_file.

    header_file and netlist_file, when given, replace the generated header and the
    leaves' schematic netlists (signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST).
    Without take_core the run takes no core of the pool: its caller holds them.
    """
    deck = Path(deck)
    if header_file is None and corner not in CORNERS:
        raise ValueError(f"corner {corner!r} is not one of {', '.join(CORNERS)}: give its model header")
    if rundir is None:
        rundir = ROOT / "build" / "runs" / f"{deck.stem}.{corner}"
    rundir.mkdir(parents=True, exist_ok=True)
    if header_file is None:
        header_file = rundir / "header.spice"
        header_file.write_text(header(CORNERS[corner]))
    if netlist_file is not None:
        cells = [Path(netlist_file)]
    elif cells is None:
        cells = cell_netlists()
    text = compose(deck.read_text(), Path(header_file), [Path(x) for x in cells])
    run = rundir / "run.sp"
    run.write_text(text)
    (rundir / ".spiceinit").write_text(spiceinit())
    log = rundir / "run.log"
    held = cores.core() if take_core else contextlib.nullcontext()
    with open(log, "w") as fh, held:
        env = dict(os.environ, SPICE_USERINIT_DIR=str(rundir), PDK="sky130A")
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=rundir, stdout=fh,
                              stderr=subprocess.STDOUT, timeout=timeout, env=env)
    bad = log_errors(log.read_text(errors="replace"))
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck} at {corner} (see {log}): "
                           + "; ".join(bad[:3]))
    return rundir


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--rundir")
    args = ap.parse_args(argv)
    rd = run_deck(args.deck, args.corner, Path(args.rundir) if args.rundir else None)
    sys.stdout.write((rd / "run.log").read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
