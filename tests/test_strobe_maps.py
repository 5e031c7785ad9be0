"""Tests of wendqs.strobe_maps (no simulator)."""
import pytest

from wendqs import blocks, lanedeck, strobe_maps


def test_every_crossing_of_supply_and_temperature_once():
    conditions = strobe_maps.RANGE_CONDITIONS
    assert len(conditions) == 12 and len({c.name for c in conditions}) == 12
    seen = {(c.process, c.vdd, c.temp) for c in conditions}
    assert seen == {(p, v, t) for p in ("tt", "ss", "ff") for v in (1.71, 1.89) for t in (-40, 125)}
    rescap = {c.process: c.rescap for c in conditions}
    assert rescap == {"tt": "typical", "ss": "high", "ff": "low"}
    hot = strobe_maps.CONDITIONS["ff_hot"]
    assert (hot.process, hot.vdd, hot.temp, hot.rescap) == ("ff", 1.89, 125, "low")


def test_setup_carries_the_condition(tmp_path, monkeypatch):
    monkeypatch.setattr(strobe_maps.spice, "cell_netlist", lambda cell: _cell(tmp_path, cell))
    monkeypatch.setattr(strobe_maps.spice, "pdk_root", lambda: tmp_path)
    setup = strobe_maps.make_setup(strobe_maps.CONDITIONS["ff_hot_low"], tmp_path / "run", 2)
    assert (setup.corner, setup.vdd, setup.temp, setup.workers) == ("ff_hot_low", 1.71, 125, 2)
    text = setup.header.read_text()
    assert ".temp 125" in text and ".param vdd=1.71" in text and "parameters_fet_ff" in text
    assert setup.netlist.read_text().count(".subckt") == len(lanedeck.CELLS)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert blocks.corner_temp(setup) == 125
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert blocks.corner_temp(setup) == -40


def _cell(folder, cell):
    path = folder / f"{cell}.spice"
    path.write_text(f".subckt {cell} a b\n.ends\n")
    return path


@pytest.mark.parametrize("dead", [1, 123, 174, 255])
def test_first_dead_code_by_bisection(monkeypatch, dead):
    asked = []

    def passes(setup, code):
        asked.append(code)
        return code < dead
    monkeypatch.setattr(strobe_maps, "passes", passes)
    assert strobe_maps.first_dead_code(None) == dead
    assert len(asked) <= 10


def test_first_dead_code_when_code_0_or_none_dies(monkeypatch):
    monkeypatch.setattr(strobe_maps, "passes", lambda setup, code: False)
    assert strobe_maps.first_dead_code(None) is None
    monkeypatch.setattr(strobe_maps, "passes", lambda setup, code: True)
    setup = lanedeck.Setup("x", 1.8, None, None, None)
    with pytest.raises(blocks.BlocksError, match="passes the strobe alone"):
        strobe_maps.first_dead_code(setup)
