"""Merging parallel fingers of an extracted netlist."""
import re
from pathlib import Path

import pytest

from wendqs import extract

CASES = Path(__file__).parent / "cases"


def devices(text):
    return [l.split() for l in text.splitlines() if l.startswith("XM")]


def test_fingers_merge_either_way_round():
    text, before, after = extract.merge((CASES / "extract_fingers.spice").read_text())
    assert (before, after) == (8, 5)
    p = [d for d in devices(text) if "pfet" in d[5]]
    assert len(p) == 1 and "m=3" in p[0]
    # ad averaged over the three fingers: (0.725 + 0.4 + 0.4) / 3
    ad = float(re.search(r"ad=(\S+)", " ".join(p[0])).group(1))
    assert ad == pytest.approx((0.725 + 0.4 + 0.4) / 3, rel=1e-4)


def test_other_widths_stay_apart():
    text, _, _ = extract.merge((CASES / "extract_fingers.spice").read_text())
    n = sorted(d for d in devices(text) if "nfet" in d[5])
    assert len(n) == 2 and all("m=1" in d for d in n)


def test_capacitors_and_order_kept():
    text, _, _ = extract.merge((CASES / "extract_fingers.spice").read_text())
    lines = text.splitlines()
    assert "Cw0 y VSS 2.5e-15" in lines and "Cw1 a y 0.3e-15" in lines
    mims = [l.split() for l in lines if "cap_mim" in l]
    # the two y-over-VSS units merge; the one with its plates the other way round stays
    assert sorted((m[1], m[2], m[-1]) for m in mims) == [("VSS", "y", "m=1"), ("y", "VSS", "m=2")]
    assert lines[-1] == ".ends" and max(i for i, l in enumerate(lines) if l.startswith("XM")) < len(lines) - 1


def test_garbled_parameter_fails():
    bad = (CASES / "extract_fingers.spice").read_text().replace("w=5 l=0.15", "w=5 0.15", 1)
    with pytest.raises(extract.ExtractError, match="unparsed"):
        extract.merge(bad)


def test_missing_ends_fails():
    bad = (CASES / "extract_fingers.spice").read_text().replace(".ends", "")
    with pytest.raises(extract.ExtractError, match=".ends"):
        extract.merge(bad)


def test_missing_file_fails(tmp_path):
    assert extract.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
