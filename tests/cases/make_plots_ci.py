"""Small CI build folder for the plot tests."""
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent.parent))

from test_model import figures_dict  # noqa: E402
from wendqs import blocks, lane, prbs  # noqa: E402

SPEC = HERE / "plots_ci" / "build" / "signoff" / "wendqs" / "spec"
UI = lane.UI
LOW, HIGH, VREF = 0.2, 1.6, 0.9
RAMP = 100e-12
SKEW = 20e-12          # rising crossings late, falling early: 0.92 UI of eye
BUMP_CODE, BUMP = 100, 3e-12    # rise: the sparse model 3 ps low at code 100
DIP_CODE, DIP = 37, 2e-12       # fall: 2 ps high at code 37


def lane_dat(folder: Path) -> None:
    # bit n holds from T_EDGE0 + n UI + 100 ps; only the breakpoints of the
    # piecewise-linear input are written, and none from 1 to 30.05 ns, ahead
    # of the plot's window
    bits = prbs.prbs7(120)
    rows = [(0.0, LOW), (1e-9, LOW), (30.05e-9, LOW)]
    level = LOW
    for n, bit in enumerate(bits):
        edge = lane.T_EDGE0 + n * UI + 100e-12
        if edge < 30.5e-9:
            continue
        target = HIGH if bit else LOW
        if target == level:
            continue
        cross = edge + (SKEW if target > level else -SKEW)
        rows += [(cross - RAMP / 2, level), (cross + RAMP / 2, target)]
        level = target
    rows.append((rows[-1][0] + 2 * UI, level))
    text = " time v(xrx.dq_in) v(xrx.vref0)\n"
    text += "".join(f" {t:.6e} {v:.4f} {VREF:.4f}\n" for t, v in rows)
    (folder / "lane").mkdir(parents=True, exist_ok=True)
    (folder / "lane" / "lane.dat").write_text(text)


def dl_tables(folder: Path) -> None:
    code = np.arange(blocks.NCODES)
    rise = 1.2e-9 + code * 9e-12
    rise[BUMP_CODE] += BUMP
    fall = 1.21e-9 + code * 9e-12
    fall[DIP_CODE] -= DIP
    for k, (first, last) in enumerate(blocks.slice_bounds(blocks.DL_SLICES)):
        lines = [" code code rise fall"]
        for c in range(first, last + 1):
            lines.append(f" {c:.10e} {c:.10e} {rise[c]:.10e} {fall[c]:.10e}")
        (folder / f"dl_map_{k}").mkdir(parents=True, exist_ok=True)
        (folder / f"dl_map_{k}" / "dlmap.txt").write_text("\n".join(lines) + "\n")


def rounded(x):
    if isinstance(x, float):
        return float(f"{x:.5g}")
    if isinstance(x, list):
        return [rounded(v) for v in x]
    if isinstance(x, dict):
        return {k: rounded(v) for k, v in x.items()}
    return x


def blocks_run(folder: Path) -> None:
    figs = figures_dict(step=20e-12)
    figs["corner"] = "ss"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "blocks.json").write_text(json.dumps(rounded(figs), separators=(",", ":")) + "\n")
    trained = {r: {"status": "TRAINED", "dl_code": 87, "vref0": 15, "vref1": 17, "train_time_us": 6.2,
                   "trace": f"/ci/clone/build/signoff/wendqs/spec/blocks/ss/train_{r}/trace.txt"}
               for r in ("long", "short")}
    (folder / "training.json").write_text(json.dumps(trained, indent=1) + "\n")
    rows = ["# time_ns step code vref0 vref1 pattern slip err0 err1 ones0 ones1 frame"]
    t = 300.0
    for step, codes in ((3, range(0, 256, 16)), (7, range(60, 120, 6)), (11, (87,) * 8),
                        (14, (87, 87)), (17, (87,)), (19, (87,))):
        for j, c in enumerate(codes):
            tap = 16 if step < 11 else 15 + (j % 3)
            rows.append(f"{t:.1f} {step} {c} {tap} {tap + 1 if step >= 11 else 16} 1 0 0 0 100 100 0")
            t += 90.0
    (folder / "train_long").mkdir(parents=True, exist_ok=True)
    (folder / "train_long" / "trace.txt").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    lane_dat(SPEC / "lane" / "ss")
    dl_tables(SPEC / "dl" / "ss")
    blocks_run(SPEC / "blocks" / "ss")
    print(f"wrote {SPEC}")
