"""Liberty view: committed files, measurements, writer."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wendqs import liberty, measure, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBS = {c: ROOT / "lib" / f"wendqs_{c}.lib" for c in spice.CORNERS}
VDD = 1.8


def ramp(t, t0, width, start, end):
    """A straight edge from start to end over [t0, t0 + width]."""
    return start + (end - start) * np.clip((t - t0) / width, 0, 1)


def problem_lines(text):
    return [ln for ln in text.splitlines() if "warning" in ln.lower() or "error" in ln.lower()]


# committed files

@pytest.mark.parametrize("corner", sorted(LIBS))
def test_committed_file_names_its_generator(corner):
    first = LIBS[corner].read_text().splitlines()[0]
    print(f"{corner}: {first}")
    assert liberty.GENERATOR in first and liberty.COMMAND in first


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_opensta_reads_committed_file_clean(corner, tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not installed"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {LIBS[corner]}\nreport_lib_cell wendqs_{corner}/{liberty.CELL}\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    text = run.stdout + run.stderr
    print(f"sta on {LIBS[corner].name}: exit {run.returncode}")
    assert run.returncode == 0, text
    assert not problem_lines(text), text
    assert f"Cell {liberty.CELL}" in text, text


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_yosys_reads_committed_file_clean(corner):
    assert shutil.which("yosys"), "Yosys is not installed"
    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {LIBS[corner]}"],
                         capture_output=True, text=True, timeout=120, env={"TMPDIR": "/tmp",
                                                                          "PATH": "/usr/local/bin:/usr/bin:/bin"})
    text = run.stdout + run.stderr
    print(f"yosys on {LIBS[corner].name}: exit {run.returncode}")
    assert run.returncode == 0, text
    assert not problem_lines(text), text
    assert "Imported 1 cell types" in text, text


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_committed_file_conditions_are_the_corner(corner):
    c = spice.CORNERS[corner]
    lib = liberty.parse(LIBS[corner].read_text())
    cond = lib.one("operating_conditions")
    assert float(cond.attrs["voltage"]) == pytest.approx(c.vdd)
    assert float(cond.attrs["temperature"]) == pytest.approx(c.temp)
    assert lib.attrs["default_operating_conditions"] == cond.args[0]
    assert float(lib.attrs["nom_voltage"]) == pytest.approx(c.vdd)
    assert float(lib.attrs["nom_temperature"]) == pytest.approx(c.temp)
    assert lib.attrs["nom_process"] == cond.attrs["process"]
    assert lib.attrs["time_unit"] == "1ns"
    assert lib.complex["capacitive_load_unit"] == [["1", "ff"]]
    cell = lib.one("cell", liberty.CELL)
    pins = {g.args[0] for g in cell.find("pin")}
    assert pins == ({"ck_p", "ck_n", "c4", "cw", "ck250"} | {f"d{i}" for i in range(8)}
                    | {f"q{i}" for i in range(8)})


# measurements on waveforms with known answers

def test_slew_is_taken_at_30_and_70_percent():
    t = np.linspace(0, 2e-9, 20001)
    v = ramp(t, 1e-9, 100e-12, 0, VDD)
    e = liberty.edge_in(t, v, VDD, 0.5e-9, 1.5e-9)
    print(f"ramp of 100 ps: 30-70 % slew {e.slew * 1e12:.3f} ps, 50 % at {e.time * 1e12:.3f} ps")
    assert e.sense == "rise"
    assert e.slew == pytest.approx(40e-12, abs=0.05e-12)     # 10-90 would give 80 ps
    assert e.time == pytest.approx(1.05e-9, abs=0.05e-12)
    down = liberty.edge_in(t, VDD - v, VDD, 0.5e-9, 1.5e-9)
    assert down.sense == "fall" and down.slew == pytest.approx(40e-12, abs=0.05e-12)


def test_charge_over_swing_reads_fF():
    t = np.linspace(0, 1e-9, 10001)
    c = 12.5e-15
    for start, end in ((0, VDD), (VDD, 0)):
        v = ramp(t, 0.2e-9, 0.2e-9, start, end)
        i = c * np.gradient(v, t)
        got = liberty.charge_capacitance_ff(t, i, v, 0.1e-9, 0.9e-9)
        print(f"12.5 fF, edge {start} -> {end} V: {got:.4f} fF")
        assert got == pytest.approx(12.5, abs=0.02)


def q_and_clock(rise_delay, fall_delay, extra_rise=None):
    """ck250 falls at 2, 6 (and 10) ns; q rises after the first and falls after the second."""
    t = np.linspace(0, 12e-9, 24001)
    ck = VDD - ramp(t, 1.975e-9, 50e-12, 0, VDD)
    ck = ck + ramp(t, 3.975e-9, 50e-12, 0, VDD) - ramp(t, 5.975e-9, 50e-12, 0, VDD)
    q = ramp(t, 2e-9 + rise_delay - 25e-12, 50e-12, 0, VDD)
    q = q - ramp(t, 6e-9 + fall_delay - 25e-12, 50e-12, 0, VDD)
    if extra_rise is not None:
        ck = ck + ramp(t, 7.975e-9, 50e-12, 0, VDD) - ramp(t, 9.975e-9, 50e-12, 0, VDD)
        q = q + ramp(t, 10e-9 + extra_rise - 25e-12, 50e-12, 0, VDD)
    return {"time": t, "v(ck250)": ck, "v(q0)": q}


def test_rise_and_fall_delays_land_in_their_fields():
    w = q_and_clock(120e-12, 80e-12)
    arc = liberty.clock_to_output(w, "v(ck250)", "v(q0)", VDD, 1e-9)
    print(f"rise {arc.cell_rise * 1e12:.2f} ps, fall {arc.cell_fall * 1e12:.2f} ps")
    assert arc.cell_rise == pytest.approx(120e-12, abs=0.1e-12)
    assert arc.cell_fall == pytest.approx(80e-12, abs=0.1e-12)
    assert arc.rise_transition == pytest.approx(20e-12, abs=0.1e-12)

    # and in the written file
    lib = small_library(q_arc=liberty._ns(arc))
    q0 = liberty.parse(liberty.write_library(lib)).one("cell", liberty.CELL).one("pin", "q0")
    timing = q0.one("timing")
    assert timing.attrs["related_pin"] == "ck250" and timing.attrs["timing_type"] == "falling_edge"
    rise = liberty.numbers(timing.one("cell_rise").complex["values"][0][0])
    fall = liberty.numbers(timing.one("cell_fall").complex["values"][0][0])
    assert rise[0] == pytest.approx(0.12, abs=1e-4) and fall[0] == pytest.approx(0.08, abs=1e-4)


@pytest.mark.parametrize("first, second", [(100e-12, 130e-12), (130e-12, 100e-12)])
def test_worst_delay_in_either_order(first, second):
    w = q_and_clock(first, 80e-12, extra_rise=second)
    arc = liberty.clock_to_output(w, "v(ck250)", "v(q0)", VDD, 1e-9)
    print(f"rises {first * 1e12:.0f} then {second * 1e12:.0f} ps: worst {arc.cell_rise * 1e12:.2f} ps")
    assert arc.cell_rise == pytest.approx(130e-12, abs=0.1e-12)
    assert liberty.worst([first, second], "x") == liberty.worst([second, first], "x") == 130e-12


def test_divided_clock_delays_from_the_launching_edge():
    t = np.linspace(0, 10e-9, 20001)
    ck = sum(ramp(t, n * 1e-9 - 25e-12, 50e-12, 0, VDD) - ramp(t, n * 1e-9 + 475e-12, 50e-12, 0, VDD)
             for n in range(1, 10))
    # c4-like output: rises 400 ps after the ck edges at 3 and 7 ns, falls 450 ps after 5 and 9 ns
    out = (ramp(t, 3.4e-9 - 25e-12, 50e-12, 0, VDD) - ramp(t, 5.45e-9 - 25e-12, 50e-12, 0, VDD)
           + ramp(t, 7.4e-9 - 25e-12, 50e-12, 0, VDD) - ramp(t, 9.45e-9 - 25e-12, 50e-12, 0, VDD))
    arc = liberty.divided_clock_arc({"time": t, "ck": ck, "c4": out}, "ck", "c4", VDD, 2, t_from=2.25e-9)
    print(f"rise {arc.cell_rise * 1e12:.2f} ps, fall {arc.cell_fall * 1e12:.2f} ps")
    assert arc.cell_rise == pytest.approx(400e-12, abs=0.1e-12)
    assert arc.cell_fall == pytest.approx(450e-12, abs=0.1e-12)


# bisection

def test_bisection_lands_on_the_passing_side():
    edge = {"setup_rise": 0.0493e-9, "setup_fall": -0.0123e-9, "hold_rise": -0.1371e-9,
            "hold_fall": 0.0217e-9}

    def simulate(probes, step):
        passed = {(p, k): probes[p][k] >= edge[k] + p * 1e-12 for p in range(8) for k in edge}
        offsets = {(p, k): probes[p][k] for p in range(8) for k in edge}
        return passed, offsets
    found = liberty.bisect(simulate, say=print)
    step = 0.5e-9 / 2 ** liberty.STEPS
    for (p, k), x in found.items():
        assert edge[k] + p * 1e-12 <= x < edge[k] + p * 1e-12 + step


def test_bisection_without_a_failing_probe_fails():
    def simulate(probes, step):
        keys = [(p, k) for p in range(8) for k in liberty.TESTS]
        return {key: True for key in keys}, {key: 0.0 for key in keys}
    with pytest.raises(liberty.LibertyError, match="holds no fail"):
        liberty.bisect(simulate, say=print)


# missing and garbled inputs

def test_garbled_waveform_is_refused():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "liberty_garbled_wrdata.txt")
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(CASES / "liberty_missing.txt")


def test_waveform_without_an_edge_fails():
    t = np.linspace(0, 1e-9, 101)
    flat = np.full_like(t, VDD)
    with pytest.raises(liberty.LibertyError):
        liberty.edge_in(t, flat, VDD, 0, 1e-9)
    with pytest.raises(liberty.LibertyError):
        liberty.charge_capacitance_ff(t, np.zeros_like(t), flat, 0.1e-9, 0.9e-9)
    w = {"time": t, "v(ck250)": flat, "v(q0)": flat}
    with pytest.raises(liberty.LibertyError):
        liberty.clock_to_output(w, "v(ck250)", "v(q0)", VDD, 0)
    with pytest.raises(KeyError):
        liberty.clock_to_output(q_and_clock(120e-12, 80e-12), "v(ck250)", "v(q1)", VDD, 0)


def test_unclosed_liberty_is_refused():
    with pytest.raises(liberty.LibertyError, match="not closed"):
        liberty.parse((CASES / "liberty_unclosed.lib").read_text())
    with pytest.raises(liberty.LibertyError):
        liberty.parse("cell (x) { }")


# writer

def small_library(q_arc=None):
    arc = q_arc or liberty.Arc(0.1, 0.2, 0.03, 0.04)
    clock = liberty.Arc(0.4, 0.45, 0.05, 0.06)
    k = {(p, t): 0.01 * (p + 1) + 0.001 * i for p in range(8) for i, t in enumerate(liberty.TESTS)}
    return liberty.Library(spice.CORNERS["ss"], (2.0, 40.0), {"ck_p": (7.5, 7.6), "ck_n": (6.2, 6.3)},
                           [(1.5 + p, 1.6 + p) for p in range(8)], k,
                           [[arc, arc] for _ in range(8)], {"c4": [clock, clock], "cw": [clock, clock]})


def test_written_library_parses_back():
    text = liberty.write_library(small_library())
    lib = liberty.parse(text)
    assert lib.args == ["wendqs_ss"]
    assert lib.attrs["time_unit"] == "1ns" and lib.attrs["voltage_unit"] == "1V"
    assert lib.attrs["current_unit"] == "1mA"
    assert lib.complex["capacitive_load_unit"] == [["1", "ff"]]
    for name in ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"):
        assert float(lib.attrs[name]) == 30
    for name in ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        assert float(lib.attrs[name]) == 70
    for name in ("input_threshold_pct_rise", "output_threshold_pct_fall"):
        assert float(lib.attrs[name]) == 50
    cond = lib.one("operating_conditions")
    assert float(cond.attrs["voltage"]) == 1.71 and float(cond.attrs["temperature"]) == 125
    template = lib.one("lu_table_template", "wendqs_load")
    assert liberty.numbers(template.complex["index_1"][0][0]) == [2.0, 40.0]

    cell = lib.one("cell", liberty.CELL)
    d3 = cell.one("pin", "d3")
    assert float(d3.attrs["rise_capacitance"]) == 4.5 and float(d3.attrs["fall_capacitance"]) == 4.6
    checks = {g.attrs["timing_type"]: g for g in d3.find("timing")}
    assert set(checks) == {"setup_rising", "hold_rising"}
    assert all(g.attrs["related_pin"] == "c4" for g in checks.values())
    got = {(kind, sense): float(checks[kind + "_rising"].one(sense + "_constraint").complex["values"][0][0])
           for kind in ("setup", "hold") for sense in ("rise", "fall")}
    assert got == {("setup", "rise"): 0.04, ("setup", "fall"): 0.041,
                   ("hold", "rise"): 0.042, ("hold", "fall"): 0.043}
    c4 = cell.one("pin", "c4").one("timing")
    assert c4.attrs["related_pin"] == "ck_p" and c4.attrs["timing_type"] == "rising_edge"
    assert liberty.numbers(c4.one("cell_fall").complex["values"][0][0]) == [0.45, 0.45]
    assert liberty.numbers(c4.one("fall_transition").complex["values"][0][0]) == [0.06, 0.06]
    q7 = cell.one("pin", "q7").one("timing")
    assert liberty.numbers(q7.one("rise_transition").complex["values"][0][0]) == [0.03, 0.03]
    assert not cell.one("pin", "ck250").find("timing")
