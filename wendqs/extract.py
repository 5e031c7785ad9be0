"""Parallel fingers and MIM units of an extracted netlist merged into one device."""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m\d_\d$")
AREA_KEYS = ("ad", "as", "pd", "ps")


class ExtractError(Exception):
    pass


def _params(words: list[str], line: str) -> dict[str, str]:
    out = {}
    for w in words:
        if "=" not in w:
            raise ExtractError(f"unparsed parameter {w!r} in: {line}")
        k, v = w.split("=", 1)
        out[k.lower()] = v
    return out


def _single(words: list[str], line: str) -> dict[str, str]:
    """A device's parameters, with w and l, not yet multiplied."""
    p = _params(words, line)
    for k in ("w", "l"):
        if k not in p:
            raise ExtractError(f"no {k} in: {line}")
    if p.get("m", "1") not in ("1", "1.0"):
        raise ExtractError(f"already multiplied: {line}")
    return p


def merge(text: str) -> tuple[str, int, int]:
    """Merge MOS fingers that share gate, bulk, model, w and l and join the same two
    nets (either way round) into one instance with m = count, and MIM units of
    the same size between the same top and bottom plates likewise.  Junction
    areas and perimeters are averaged, so the sums stay exact.  Returns the
    netlist and the device counts before and after."""
    lines = text.splitlines()
    if not any(l.lower().startswith(".subckt") for l in lines):
        raise ExtractError("no .subckt in the extracted netlist")
    ends = next((i for i, l in enumerate(lines) if l.lower().startswith(".ends")), None)
    if ends is None:
        raise ExtractError("no .ends in the extracted netlist")

    # Collect the fingers; anything else stays where it is
    kept: list[str] = []
    groups: dict[tuple, list[dict[str, str]]] = {}
    first: dict[tuple, list[str]] = {}
    before = 0
    for i, line in enumerate(lines):
        words = line.split()
        if i < ends and words and words[0][0] in "Xx" and len(words) >= 6 and MOS.match(words[5]):
            before += 1
            p = _single(words[6:], line)
            d, g, s, b, model = words[1:6]
            key = (tuple(sorted((d, s))), g, b, model, p["w"], p["l"])
            groups.setdefault(key, []).append(p)
            first.setdefault(key, words[1:6])
        elif i < ends and words and words[0][0] in "Xx" and len(words) >= 4 and MIM.match(words[3]):
            before += 1
            p = _single(words[4:], line)
            top, bottom, model = words[1:4]
            key = ((top, bottom), model, p["w"], p["l"])
            groups.setdefault(key, []).append(p)
            first.setdefault(key, words[1:4])
        elif i == ends:
            kept.append("@MOS@")
            kept.append(line)
        else:
            kept.append(line)

    # One instance a group
    merged = []
    for n, (key, plist) in enumerate(groups.items()):
        if len(first[key]) == 3:
            top, bottom, model = first[key]
            merged.append(f"XC{n} {top} {bottom} {model} w={key[2]} l={key[3]} m={len(plist)}")
            continue
        d, g, s, b, model = first[key]
        extra = []
        for k in AREA_KEYS:
            vals = [float(p[k]) for p in plist if k in p]
            if vals:
                extra.append(f"{k}={sum(vals) / len(vals):.6g}")
        merged.append(f"XM{n} {d} {g} {s} {b} {model} w={key[4]} l={key[5]} "
                      + " ".join(extra) + f" m={len(plist)}")
    out = []
    for line in kept:
        if line == "@MOS@":
            out.extend(merged)
        else:
            out.append(line)
    return "\n".join(out) + "\n", before, len(merged)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("netlist", type=Path, help="Magic's flat extraction")
    ap.add_argument("out", type=Path)
    args = ap.parse_args(argv)
    if not args.netlist.is_file():
        print(f"error: no extracted netlist {args.netlist}", file=sys.stderr)
        return 1
    try:
        text, before, after = merge(args.netlist.read_text())
    except ExtractError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"{args.out}: {before} MOS fingers and MIM units merged into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
