"""Liberty view: committed files, measurements, writer."""
import re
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
def test_user_netlist_links_every_port(corner, tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not installed"
    user = CASES / "liberty_lane_user.v"
    script = tmp_path / "link.tcl"
    script.write_text("\n".join([
        f"read_liberty {LIBS[corner]}", f"read_verilog {user}", "link_design liberty_lane_user",
        'puts "pins [llength [get_pins lane/*]]"', "exit"]) + "\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    text = run.stdout + run.stderr
    print(f"sta links {user.name} against {LIBS[corner].name}: exit {run.returncode}")
    print(text)
    assert run.returncode == 0, text
    assert not problem_lines(text), text
    assert f"pins {len(liberty.SIGNAL_PINS)}" in text, text


def test_user_netlist_connects_every_port_of_tx_and_rx():
    def ports(path, cell):
        text = (ROOT / path).read_text().replace("\n+", " ")
        head = next(ln for ln in text.splitlines() if ln.startswith(f".subckt {cell} "))
        return [x for x in head.split()[2:] if not x.startswith("VDD") and x != "VSS"]

    tx, rx = ports("spice/tx.sp", "tx"), ports("spice/rx.sp", "rx")
    lane = ports("spice/wendqs_lane.sp", "wendqs_lane")
    pads = {"dq", "dqs_t", "dqs_c"}
    renamed = ([p + "_tx" if p in pads else p for p in tx]
               + [p + "_rx" if p in pads or p == "rst" else p for p in rx])
    connected = re.findall(r"\.(\w+)\(", (CASES / "liberty_lane_user.v").read_text())
    print(f"tx {len(tx)} ports, rx {len(rx)}, macro {len(lane)}, user netlist {len(connected)}")
    assert len(tx) == 17 and len(rx) == 32
    assert renamed == lane == list(liberty.SIGNAL_PINS)
    assert sorted(connected) == sorted(lane)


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
    assert pins == set(liberty.SIGNAL_PINS)
    supplies = {g.args[0]: g.attrs["pg_type"] for g in cell.find("pg_pin")}
    assert supplies == {**{s: "primary_power" for s in liberty.SUPPLIES}, "VSS": "primary_ground"}
    assert float(cell.attrs["area"]) > liberty.DRAWN_DL_UM[0] * liberty.DRAWN_DL_UM[1]
    for pin in liberty.PADS:
        assert cell.one("pin", pin).attrs["is_analog"] == "true"
    for pin in liberty.SETTINGS:
        assert cell.one("pin", pin).attrs["direction"] == "input"
        assert float(cell.one("pin", pin).attrs["capacitance"]) > 1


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


# q on a stream of words (benches/liberty/deser_q.sp)

STREAM_OFFSET = 8


def stream_wave(bits, delay, words=6, offset=STREAM_OFFSET, glitch=None):
    """ck250 falling 300 ps after each word's last decision and rising 2 ns later; q<p> of
    word m is bits[offset + 8 m + p], changing delay(p, m, sense) after the fall (sense of
    the change); glitch = (p, m) adds a 60 ps pulse on q<p> 400 ps after word m's fall."""
    ui, t0 = liberty.Q_UI, liberty.Q_FIRST_DECISION
    falls = [t0 + ui * (offset + 8 * m + 7) + 0.3e-9 for m in range(words)]
    t = np.arange(0, falls[-1] + 3e-9, 1e-12)
    ck = np.full_like(t, VDD)
    for tf in falls:
        ck = ck - ramp(t, tf - 25e-12, 50e-12, 0, VDD) + ramp(t, tf + 2e-9 - 25e-12, 50e-12, 0, VDD)
    w = {"time": t, "v(ck250)": ck}
    for p in range(liberty.PINS):
        level = 1 - bits[offset + p]
        v = np.full_like(t, float(level * VDD))
        for m, tf in enumerate(falls):
            new = bits[offset + 8 * m + p]
            if new != level:
                tc = tf + delay(p, m, "rise" if new else "fall")
                v = v + (new - level) * ramp(t, tc - 25e-12, 50e-12, 0, VDD)
                level = new
        if glitch is not None and glitch[0] == p:
            tg = falls[glitch[1]] + 0.4e-9
            sign = 1 if level == 0 else -1
            v = v + sign * (ramp(t, tg, 20e-12, 0, VDD) - ramp(t, tg + 60e-12, 20e-12, 0, VDD))
        w[f"v(q{p})"] = v
    return w


def toggling_bits(n=80):
    """Words that alternate 11001100 / 00110011 from the offset: every q changes on every word."""
    a = [1, 1, 0, 0, 1, 1, 0, 0]
    return [1] * STREAM_OFFSET + [a[k % 8] ^ ((k // 8) & 1) for k in range(n - STREAM_OFFSET)]


def test_stream_words_find_the_offset_and_refuse_a_wrong_word():
    bits = liberty.prbs.prbs7(liberty.Q_BITS)
    w = stream_wave(bits, lambda p, m, s: 100e-12)
    falls, offset = liberty.stream_words(w, VDD, bits)
    assert offset == STREAM_OFFSET and len(falls) == 6
    assert falls[0] == pytest.approx(liberty.Q_FIRST_DECISION + 15 * liberty.Q_UI + 0.3e-9, abs=1e-12)
    wrong = list(bits)
    wrong[STREAM_OFFSET + 8 * 3 + 5] ^= 1
    with pytest.raises(liberty.LibertyError, match="match the stream"):
        liberty.stream_words(w, VDD, wrong)
    with pytest.raises(liberty.LibertyError, match="whole words"):
        liberty.stream_words(stream_wave(bits, lambda p, m, s: 100e-12, words=3), VDD, bits)


def test_stream_delays_land_in_their_fields_and_pins():
    def delay(p, m, sense):
        if p == 7:
            return 210e-12 if sense == "rise" else 130e-12
        return 120e-12 if sense == "rise" else 80e-12
    bits = toggling_bits()
    arcs, first = liberty.stream_arcs(stream_wave(bits, delay), VDD, bits)
    print("q0 %.2f / %.2f ps, q7 %.2f / %.2f ps" % (arcs[0].cell_rise * 1e12, arcs[0].cell_fall * 1e12,
                                                   arcs[7].cell_rise * 1e12, arcs[7].cell_fall * 1e12))
    assert arcs[0].cell_rise == pytest.approx(120e-12, abs=0.1e-12)
    assert arcs[0].cell_fall == pytest.approx(80e-12, abs=0.1e-12)
    assert arcs[7].cell_rise == pytest.approx(210e-12, abs=0.1e-12)
    assert arcs[7].cell_fall == pytest.approx(130e-12, abs=0.1e-12)
    assert arcs[0].rise_transition == pytest.approx(20e-12, abs=0.1e-12)

    # and in the written file
    lib = small_library(q_arc=liberty._ns(arcs[7]))
    q0 = liberty.parse(liberty.write_library(lib)).one("cell", liberty.CELL).one("pin", "q0")
    timing = q0.one("timing")
    assert timing.attrs["related_pin"] == "ck250" and timing.attrs["timing_type"] == "falling_edge"
    rise = liberty.numbers(timing.one("cell_rise").complex["values"][0][0])
    fall = liberty.numbers(timing.one("cell_fall").complex["values"][0][0])
    assert rise[0] == pytest.approx(0.21, abs=1e-4) and fall[0] == pytest.approx(0.13, abs=1e-4)


@pytest.mark.parametrize("first, second", [(150e-12, 200e-12), (200e-12, 150e-12)])
def test_stream_worst_delay_in_either_order(first, second):
    bits = toggling_bits()
    arcs, _ = liberty.stream_arcs(stream_wave(bits, lambda p, m, s: first if m < 3 else second), VDD, bits)
    print(f"words 0-2 at {first * 1e12:.0f} ps, 3-5 at {second * 1e12:.0f} ps: "
          f"worst {arcs[4].cell_rise * 1e12:.2f} ps")
    assert arcs[4].cell_rise == pytest.approx(200e-12, abs=0.1e-12)
    assert arcs[4].cell_fall == pytest.approx(200e-12, abs=0.1e-12)
    assert liberty.worst([first, second], "x") == liberty.worst([second, first], "x") == 200e-12


def test_stream_takes_the_last_crossing_and_the_earliest():
    # word 1's q2 rises at 100 ps, then pulses down from 400 to 460 ps: settled at its last rise
    bits = toggling_bits()
    arcs, first = liberty.stream_arcs(stream_wave(bits, lambda p, m, s: 100e-12, glitch=(2, 1)), VDD, bits)
    print(f"q2 rise {arcs[2].cell_rise * 1e12:.2f} ps, fall {arcs[2].cell_fall * 1e12:.2f} ps")
    assert bits[STREAM_OFFSET + 8 + 2] == 1
    assert arcs[2].cell_rise == pytest.approx(470e-12, abs=0.5e-12)
    assert arcs[2].cell_fall == pytest.approx(100e-12, abs=0.1e-12)
    assert arcs[3].cell_rise == pytest.approx(100e-12, abs=0.1e-12)
    assert first == pytest.approx(100e-12, abs=0.1e-12)
    early = stream_wave(bits, lambda p, m, s: -30e-12 if (p, m) == (6, 4) else 100e-12)
    assert liberty.stream_arcs(early, VDD, bits)[1] == pytest.approx(-30e-12, abs=0.1e-12)


def test_stream_pin_that_never_rises_fails():
    bits = toggling_bits()
    flat = list(bits)
    for k in range(STREAM_OFFSET + 3, len(flat), 8):
        flat[k] = 0
    with pytest.raises(liberty.LibertyError, match="q3 from ck250 rising"):
        liberty.stream_arcs(stream_wave(flat, lambda p, m, s: 100e-12), VDD, flat)
    w = stream_wave(bits, lambda p, m, s: 100e-12)
    del w["v(q5)"]
    with pytest.raises(KeyError):
        liberty.stream_arcs(w, VDD, bits)


def pwl_points(text, name):
    line = next(ln for ln in text.splitlines() if ln.startswith(name + " "))
    body = line[line.index("PWL(") + 4:line.rindex(")")].split()
    return [(float(a[:-1]) * 1e-12, float(b)) for a, b in zip(body[::2], body[1::2])]


def test_stream_stim_levels_and_edges():
    drive = liberty.StreamDrive(swing=0.25, tap_offset=-0.02, ck_ramp=40e-12, ckb_ramp=150e-12, ckb_lead=5e-12)
    bits = [0, 1, 1, 0]
    stop = liberty.Q_FIRST_DECISION + 3 * liberty.Q_UI
    text = liberty.stream_stim(VDD, 40, drive, bits=bits, stop=stop)
    print(text)
    tap = VDD / 2 - 0.02
    pts = pwl_points(text, "Vdq")
    assert pts[0] == (0.0, pytest.approx(tap - 0.25, abs=1e-4))
    # the 0 -> 1 edge centred between the decisions at 1.0 and 1.5 ns, the 1 -> 0 one at 2.25 ns
    assert pts[1][0] == pytest.approx(1.25e-9 - 40e-12, abs=1e-15)
    assert pts[2] == (pytest.approx(1.25e-9 + 40e-12, abs=1e-15), pytest.approx(tap + 0.25, abs=1e-4))
    assert pts[3][0] == pytest.approx(2.25e-9 - 40e-12, abs=1e-15) and len(pts) == 5
    assert f"Vtap0 tap0_s 0 {tap:.4f}" in text and f"Vtap1 tap1_s 0 {tap:.4f}" in text
    assert ".param load=40f" in text and ".tran 10p 2.500n" in text
    # cks's 50 % at 1.0 ns, cksb's 5 ps ahead of it
    assert "Vck ck_s 0 PULSE(0 {vdd} 980.000p 40.000p 40.000p 460.000p 1n)" in text
    assert "Vckb ckb_s 0 PULSE({vdd} 0 920.000p 150.000p 150.000p 350.000p 1n)" in text
    rail = liberty.stream_stim(VDD, 5, liberty.LANE_DRIVE, bits=bits, stop=stop)
    assert {x for _, x in pwl_points(rail, "Vdq")} == {0.0, VDD}


def test_stream_stim_refuses_what_cannot_run():
    bits = [0, 1, 1, 0]
    stop = liberty.Q_FIRST_DECISION + 3 * liberty.Q_UI
    wide = liberty.StreamDrive(swing=1.0, tap_offset=0.0, ck_ramp=40e-12, ckb_ramp=40e-12, ckb_lead=0.0)
    with pytest.raises(liberty.LibertyError, match="does not cross"):
        liberty.stream_stim(VDD, 40, wide, bits=bits, stop=stop)
    with pytest.raises(liberty.LibertyError, match="not 0 or 1"):
        liberty.stream_stim(VDD, 40, liberty.VIEW_DRIVE, bits=[0, 2, 1, 0], stop=stop)
    with pytest.raises(liberty.LibertyError, match="run ends"):
        liberty.stream_stim(VDD, 40, liberty.VIEW_DRIVE, bits=bits, stop=stop + 1e-9)
    slow = liberty.StreamDrive(swing=0.25, tap_offset=0.0, ck_ramp=40e-12, ckb_ramp=300e-12, ckb_lead=0.0)
    with pytest.raises(liberty.LibertyError, match="quarter period"):
        liberty.stream_stim(VDD, 40, slow, bits=bits, stop=stop)
    assert len(liberty.prbs.prbs7(liberty.Q_BITS)) == liberty.Q_BITS
    assert liberty.Q_FIRST_DECISION + (liberty.Q_BITS - 1) * liberty.Q_UI == pytest.approx(liberty.Q_STOP)


def test_view_q_delays_read_at_one_load():
    text = liberty.write_library(small_library())
    got = liberty.library_q_delays(text, 40.0)
    assert got == [(pytest.approx(0.1e-9), pytest.approx(0.2e-9))] * liberty.PINS
    with pytest.raises(liberty.LibertyError, match="not a point"):
        liberty.library_q_delays(text, 15.0)
    with pytest.raises(liberty.LibertyError):
        liberty.library_q_delays(text.replace("pin (q6)", "pin (qx)"), 40.0)


@pytest.mark.parametrize("late", [2, 6])
def test_view_margin_is_the_least_in_either_order(late):
    view = [(200e-12, 180e-12)] * liberty.PINS
    measured = [liberty.Arc(150e-12, 170e-12, 20e-12, 20e-12) for _ in range(liberty.PINS)]
    other = 8 - late
    measured[late] = liberty.Arc(230e-12, 170e-12, 20e-12, 20e-12)      # 30 ps beyond the view
    measured[other] = liberty.Arc(150e-12, 190e-12, 20e-12, 20e-12)     # 10 ps beyond
    margin, where = liberty.view_margin(view, measured)
    print(f"least margin {margin * 1e12:.1f} ps at {where}")
    assert margin == pytest.approx(-30e-12) and where == f"q{late} rise"
    fine = [liberty.Arc(150e-12, 170e-12, 20e-12, 20e-12)] * liberty.PINS
    assert liberty.view_margin(view, fine)[0] == pytest.approx(10e-12)
    with pytest.raises(liberty.LibertyError):
        liberty.view_margin(view[:7], measured)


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


# settings' capacitance

def settings_waves(rise_ff, fall_ff, order=("rise", "fall"), drop=None):
    """Every setting ramped in its own slot as the stim does, drawing C dv/dt, with
    rise_ff on its rising edge and fall_ff on its falling one."""
    t = np.linspace(0, liberty.SETTING_FIRST + len(liberty.SETTINGS) * liberty.SETTING_SLOT, 90001)
    w = {"time": t}
    for k, pin in enumerate(liberty.SETTINGS):
        first = liberty.SETTING_FIRST + k * liberty.SETTING_SLOT - liberty.DATA_RAMP / 2
        second = first + liberty.SETTING_SLOT / 2
        up = ramp(t, first, liberty.DATA_RAMP, 0, VDD)
        v = up - ramp(t, second, liberty.DATA_RAMP, 0, VDD)
        if order == ("fall", "rise"):
            v = VDD - v
        slope = np.gradient(v, t)
        c = np.where(slope > 0, rise_ff[pin], fall_ff[pin]) * 1e-15
        w[f"v({pin})"] = v
        w[f"i(v{pin})"] = -c * slope
    if drop:
        del w[drop]
    return w


def test_settings_capacitance_known_answer_in_fF():
    rise = {pin: 20.0 + k for k, pin in enumerate(liberty.SETTINGS)}
    fall = {pin: 268.0 - k for k, pin in enumerate(liberty.SETTINGS)}
    caps = liberty.settings_capacitance(settings_waves(rise, fall), VDD)
    for pin in ("rst", "dl7", "s0c0", "s1c4"):
        print(f"{pin}: rise {caps[pin][0]:.3f} fF (set {rise[pin]}), fall {caps[pin][1]:.3f} fF "
              f"(set {fall[pin]})")
    assert set(caps) == set(liberty.SETTINGS)
    for pin in liberty.SETTINGS:
        assert caps[pin][0] == pytest.approx(rise[pin], rel=0.01)
        assert caps[pin][1] == pytest.approx(fall[pin], rel=0.01)


def test_settings_out_of_order_or_missing_fail():
    rise = {pin: 20.0 for pin in liberty.SETTINGS}
    with pytest.raises(liberty.LibertyError, match="rise and then a fall"):
        liberty.settings_capacitance(settings_waves(rise, rise, order=("fall", "rise")), VDD)
    with pytest.raises(KeyError):
        liberty.settings_capacitance(settings_waves(rise, rise, drop="i(vs1c2)"), VDD)
    w = settings_waves(rise, rise)
    w["v(dl3)"] = np.zeros_like(w["time"])
    with pytest.raises(liberty.LibertyError, match="dl3: no edge"):
        liberty.settings_capacitance(w, VDD)


def test_settings_stim_puts_one_edge_in_each_slot():
    stim = liberty.settings_stim()
    sources = [ln for ln in stim.splitlines() if ln.startswith("V")]
    print(sources[0])
    assert [ln.split()[0] for ln in sources] == [f"V{pin}" for pin in liberty.SETTINGS]
    times = [float(x[:-1]) for x in sources[4].split("PWL(")[1].split()[0::2]]
    rise = liberty.SETTING_FIRST + 4 * liberty.SETTING_SLOT
    assert times[1:] == pytest.approx([x * 1e12 for x in (
        rise - 50e-12, rise + 50e-12, rise + liberty.SETTING_SLOT / 2 - 50e-12,
        rise + liberty.SETTING_SLOT / 2 + 50e-12)])


@pytest.mark.parametrize("first, second", [(100.0, 130.0), (130.0, 100.0)])
def test_settings_error_is_the_worst_of_either_order(first, second):
    measured = {pin: (100.0, 100.0) for pin in liberty.SETTINGS}
    library = dict(measured)
    library["dl0"] = (first, 100.0)
    library["s1c4"] = (100.0, second)
    pct, where = liberty.settings_error_pct(library, measured)
    print(f"file dl0 rise {first}, s1c4 fall {second} against 100 fF: {pct:.1f} % at {where}")
    assert pct == pytest.approx(30.0)
    assert where == ("s1c4 fall" if second > first else "dl0 rise")


def test_settings_error_needs_every_setting():
    measured = {pin: (100.0, 100.0) for pin in liberty.SETTINGS}
    library = {pin: v for pin, v in measured.items() if pin != "en_rx"}
    with pytest.raises(liberty.LibertyError, match="en_rx"):
        liberty.settings_error_pct(library, measured)
    with pytest.raises(liberty.LibertyError):
        liberty.settings_error_pct(measured, {**measured, "rst": (0.0, 5.0)})


def test_library_settings_read_back_and_refuse_a_missing_pin():
    text = liberty.write_library(small_library())
    caps = liberty.library_settings(text)
    assert caps["rst"] == (10.0, 10.5) and caps["s1c4"] == (31.0, 31.5)
    cut = re.sub(r"pin \(en_rx\) \{[^}]*\}", "", text)
    with pytest.raises(liberty.LibertyError, match="0 groups pin"):
        liberty.library_settings(cut)


# area

def test_device_area_through_subcircuits():
    netlist = "\n".join([
        ".subckt unit a b VDD VSS",
        "XM1 a b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=2",
        "XC1 VSS b sky130_fd_pr__cap_mim_m3_1 W=2 L=3 MF=1 m=1",
        ".ends unit",
        ".subckt top a b VDD VSS",
        "Xu a b VDD VSS unit m=4",
        "XR1 a b VSS sky130_fd_pr__res_high_po W=2 L=5 mult=1 m=3",
        "XM2 a b VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=2 ad=1",
        "+ as='int((nf+2)/2) * W/nf * 0.29' m=1",
        ".ends top"])
    a = liberty.device_area(netlist, "top")
    # unit: 2 x 1 x (0.15 + 0.58) + 6 = 7.46; four of them, and 4 x (0.5 + 0.58)
    print(f"active {a.active_um2:.3f} um2, resistors {a.resistor_um2:.3f} um2")
    assert a.active_um2 == pytest.approx(4 * 7.46 + 4.32)
    assert a.resistor_um2 == pytest.approx(30.0)
    with pytest.raises(liberty.LibertyError, match="no subcircuit"):
        liberty.device_area(netlist, "nokit_cell")
    with pytest.raises(liberty.LibertyError, match="not a number"):
        liberty.device_area(netlist.replace("W=4", "W=wide"), "top")
    with pytest.raises(liberty.LibertyError, match="no subcircuit nokit_unit"):
        liberty.device_area(netlist.replace("VSS unit m=4", "VSS nokit_unit m=4"), "top")


def test_macro_area_counts_the_drawn_line_once():
    a = liberty.macro_area()
    print(f"macro {a.total_um2:.0f} um2: drawn {a.drawn_um2:.0f}, fill {a.fill:.3f}, "
          f"leaves {a.leaves.active_um2:.0f} + {a.leaves.resistor_um2:.0f} um2")
    assert 0.05 < a.fill < 0.5
    assert a.total_um2 == pytest.approx(a.drawn_um2 + a.leaves.active_um2 / a.fill
                                        + a.leaves.resistor_um2 / liberty.RESISTOR_FILL)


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
    w = {"time": t, "v(ck250)": flat, **{f"v(q{p})": flat for p in range(liberty.PINS)}}
    with pytest.raises(liberty.LibertyError):
        liberty.stream_arcs(w, VDD, toggling_bits())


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
                           [[arc, arc] for _ in range(8)], {"c4": [clock, clock], "cw": [clock, clock]},
                           {pin: (10.0 + n, 10.5 + n) for n, pin in enumerate(liberty.SETTINGS)},
                           liberty.Area(90000.0, 26738.3, 0.186, liberty.DeviceArea(5700.0, 15000.0)),
                           {"q_earliest_ns": -0.0612})


def test_library_without_the_earliest_q_is_refused():
    lib = small_library()
    lib.notes = {}
    with pytest.raises(liberty.LibertyError, match="earliest q"):
        liberty.write_library(lib)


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
    assert float(cell.attrs["q_earliest_delay"]) == -0.0612
    assert lib.complex["define"] == [["q_earliest_delay", "cell", "float"]]
    q7 = cell.one("pin", "q7").one("timing")
    assert liberty.numbers(q7.one("rise_transition").complex["values"][0][0]) == [0.03, 0.03]
    assert not cell.one("pin", "ck250").find("timing")


def test_q_stream_check_needs_signoff_and_the_corner_file(monkeypatch, tmp_path):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(liberty.LibertyError, match="is not set"):
        liberty.check_q_stream()
    for name, value in (("SIGNOFF_CORNER", "ss"), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_HEADER", tmp_path / "h.spice"), ("SIGNOFF_NETLIST", tmp_path / "n.sp")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(liberty, "ROOT", tmp_path)
    with pytest.raises(liberty.LibertyError, match="no Liberty file"):
        liberty.check_q_stream()
