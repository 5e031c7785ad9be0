"""Tests of wendqs.logic's tables, reference and judging (no simulator)."""
import math
import threading
from dataclasses import replace

import numpy as np
import pytest

from wendqs import logic
from wendqs.logic import (CASES, CODES, LEVEL_LINES, MID_TAP, TAPS, UI_PS, Tables, clean_codes,
                          clock_decisions, crossing_codes, crossings_agree, expected_trim,
                          eye_interval, load_channel, load_map, longest_run, read_tables,
                          read_trace, reference, sampling_instants, synthetic_tables, write_tables)

MAPS = CASES / "maps"
BAD = CASES / "logic"


@pytest.fixture(scope="module")
def channel():
    return load_channel()


@pytest.fixture(scope="module")
def symmetric(channel):
    """The channel with equal rising and falling edges."""
    ch = {k: dict(v) for k, v in channel.items()}
    ch["route"] = {r: dict(v, fall_over_rise=1.0) for r, v in channel["route"].items()}
    return ch


def uniform_tables(channel, step_ps=5.0, first_ps=2502.0, duty_ps=0.0, corner="tt", **params) -> Tables:
    """Tables with equal steps: S0 decides at first_ps + step_ps * code."""
    lvl, vref, _ = logic.level_table(channel, corner, "long")
    s0 = first_ps + step_ps * np.arange(CODES)
    p = dict(channel["params"], noise_mv=0.0, jitter_ps=0.0, xtalk_mv=0.0, offset0_mv=0.0, offset1_mv=0.0)
    p.update(params)
    return Tables(s0_ps=s0, s1_ps=s0 + UI_PS + duty_ps, lvl_mv=lvl, vref_mv=vref,
                  offset0_mv=p["offset0_mv"], offset1_mv=p["offset1_mv"], noise_mv=p["noise_mv"],
                  jitter_ps=p["jitter_ps"], xtalk_mv=p["xtalk_mv"], seed=1)


# ---------------------------------------------------------------- maps

@pytest.mark.parametrize("corner, insertion, span, largest, duty", [
    ("ss", 2318.0, 1425.8, 20.8, 10.9),
    ("tt", 2125.0, 1391.7, 17.3, 33.2),
    ("ff", 1883.0, 1244.3, 18.7, 23.9),
])
def test_maps_carry_the_datasheet_figures(corner, insertion, span, largest, duty):
    m = load_map(MAPS / f"{corner}.toml")
    assert m.insertion_ps == insertion and m.duty_error_ps == duty
    assert m.steps_ps.shape == (CODES - 1,)
    assert m.steps_ps.sum() == pytest.approx(span, abs=1e-6)
    assert m.steps_ps.max() == pytest.approx(largest)
    assert int(np.argmax(m.steps_ps)) == m.step_max_code
    assert m.steps_ps.min() > 0
    # not uniform: the smallest step is well under the mean
    assert m.steps_ps.min() < 0.6 * m.steps_ps.mean()


@pytest.mark.parametrize("name, message", [
    ("map_missing_range.toml", "range_ps"),
    ("map_15_weights.toml", "16 positive"),
    ("map_step_max_too_small.toml", "not below step_max_ps"),
    ("map_step_code_255.toml", "is not a step"),
])
def test_garbled_maps_are_refused(name, message):
    with pytest.raises(ValueError, match=message):
        load_map(BAD / name)


def test_instants_phase_and_duty():
    m = load_map(MAPS / "tt.toml")
    s0, s1 = sampling_instants(m, 123.0)
    assert s0[0] % UI_PS == pytest.approx(123.0)
    assert np.allclose(s1 - s0, UI_PS + 33.2)
    assert s0[-1] - s0[0] == pytest.approx(1391.7)
    with pytest.raises(ValueError):
        sampling_instants(m, 500.0)
    with pytest.raises(ValueError):
        sampling_instants(m, -1.0)


# ---------------------------------------------------------------- levels

@pytest.mark.parametrize("corner, route, slew, mid, step", [
    ("ss", "long", 11.4, 855.0, 12.3),
    ("tt", "long", 15.5, 900.0, 12.95),
    ("ff", "long", 21.1, 945.0, 13.6),
    ("tt", "short", 17.0, 900.0, 12.95),
])
def test_levels_meet_the_slowest_slew_and_vref_taps(channel, corner, route, slew, mid, step):
    lvl, vref, info = logic.level_table(channel, corner, route)
    assert lvl.shape == (LEVEL_LINES,) and vref.shape == (TAPS,)
    assert info["slew_mv_per_ps"] == pytest.approx(slew, rel=0.01)
    assert vref[MID_TAP] == pytest.approx(mid)
    assert np.allclose(np.diff(vref), step)
    # a long run of ones sits at the top, of zeros at the bottom, about VDD/2
    ones = lvl[15 * UI_PS:16 * UI_PS]
    zeros = lvl[0:UI_PS]
    assert ones.min() > mid + 0.45 * info["swing_mv"]
    assert zeros.max() < mid - 0.45 * info["swing_mv"]


def test_levels_rise_on_a_rising_bit_and_fall_on_a_falling_one(channel):
    lvl, _, info = logic.level_table(channel, "tt", "long")
    rising = lvl[0b0011 * UI_PS:0b0100 * UI_PS]     # b[m-1] = 0, b[m] = 1, b[m+1] = 1
    falling = lvl[0b1100 * UI_PS:0b1101 * UI_PS]    # b[m-1] = 1, b[m] = 0
    assert np.all(np.diff(rising[:200]) > 0)
    assert np.all(np.diff(falling[:200]) < 0)
    # both cross VDD/2 within a few ps of the bit boundary (the mean crossing)
    t_rise = np.argmax(rising > info["mid_mv"])
    t_fall = np.argmax(falling < info["mid_mv"])
    assert t_rise < 8 and t_fall < 8


# ---------------------------------------------------------------- table files

def test_tables_round_trip(tmp_path, channel):
    t = synthetic_tables(load_map(MAPS / "ss.toml"), channel, "long", 77.0)
    write_tables(tmp_path, t)
    back = read_tables(tmp_path)
    assert np.allclose(back.s0_ps, t.s0_ps, atol=1e-4)
    assert np.allclose(back.lvl_mv, t.lvl_mv, atol=1e-4)
    assert (back.offset0_mv, back.noise_mv, back.seed) == (t.offset0_mv, t.noise_mv, t.seed)


def _garble(folder, name, text):
    (folder / name).write_text(text)


@pytest.mark.parametrize("name, change, error", [
    ("lvl_mv.txt", None, FileNotFoundError),
    ("s0_ps.txt", lambda s: "\n".join(s.split("\n")[:255]) + "\n", ValueError),
    ("vref_mv.txt", lambda s: s.replace(s.split("\n")[3], "9x1.0"), ValueError),
    ("s1_ps.txt", lambda s: "\n".join(reversed(s.strip().split("\n"))) + "\n", ValueError),
    ("s0_ps.txt", lambda s: s.replace(s.split("\n")[100], str(float(s.split("\n")[100]) + 500.0)), ValueError),
    ("vref_mv.txt", lambda s: "\n".join(reversed(s.strip().split("\n"))) + "\n", ValueError),
    ("params.txt", lambda s: s.replace("\n1\n", "\n1.5\n"), ValueError),
    ("params.txt", lambda s: s.replace(s.split("\n")[2], "-1.0"), ValueError),
    ("s0_ps.txt", lambda s: s.replace(s.split("\n")[9], "nan"), ValueError),
])
def test_garbled_tables_are_refused(tmp_path, channel, name, change, error):
    t = synthetic_tables(load_map(MAPS / "tt.toml"), channel, "long", 10.0)
    write_tables(tmp_path, t)
    path = tmp_path / name
    if change is None:
        path.unlink()
    else:
        path.write_text(change(path.read_text()))
    with pytest.raises(error):
        read_tables(tmp_path)


def test_a_small_step_back_is_read(tmp_path, channel):
    # the ff delay line steps back 1.6 ps once; the format allows it
    t = synthetic_tables(load_map(MAPS / "ff.toml"), channel, "long", 10.0)
    t.s0_ps[64] = t.s0_ps[63] - 1.6
    write_tables(tmp_path, t)
    assert read_tables(tmp_path).s0_ps[64] == pytest.approx(t.s0_ps[63] - 1.6)


def test_trace_reader_refuses_a_short_line(tmp_path):
    good = "# header\n1.0 3 0 16 16 2 0 0 0 16 0 0\n"
    (tmp_path / "t.txt").write_text(good)
    assert read_trace(tmp_path / "t.txt")["ones0"][0] == 16
    (tmp_path / "t.txt").write_text(good + "2.0 3 1 16 16 2 0 0 0 16\n")
    with pytest.raises(ValueError, match=":3:"):
        read_trace(tmp_path / "t.txt")
    (tmp_path / "t.txt").write_text("# header only\n")
    with pytest.raises(ValueError, match="no training points"):
        read_trace(tmp_path / "t.txt")


# ---------------------------------------------------------------- reference

def test_crossings_of_equal_steps(symmetric):
    # S0 at 2502 + 5 c meets the boundaries 3000 and 3500 at codes 99.6 and 199.6;
    # S1, 510 ps later, at 97.6 and 197.6
    t = uniform_tables(symmetric, duty_ps=10.0)
    assert crossing_codes(clock_decisions(t, 0, latency=0)) == [100, 200]
    assert crossing_codes(clock_decisions(t, 1, latency=0)) == [98, 198]
    # the latency flips which way 1010 crosses, not where
    assert crossing_codes(clock_decisions(t, 0, latency=1)) == [100, 200]
    assert list(clock_decisions(t, 0, 0)[[50, 150]]) != list(clock_decisions(t, 0, 1)[[50, 150]])


def test_clean_codes_fail_only_near_a_crossing(symmetric):
    t = uniform_tables(symmetric, jitter_ps=2.0, noise_mv=1.0, xtalk_mv=10.0)
    clean = clean_codes(t, 0, MID_TAP)
    assert clean[50] and clean[150]
    assert not clean[99] and not clean[100]
    assert clean[[90, 110]].all()


def test_eye_is_the_earliest_bounded_run_of_half_a_ui_to_a_ui():
    clean = np.ones(CODES, dtype=bool)
    clean[[3, 4, 5, 98, 99, 100, 101, 198, 199, 200]] = False
    crossings = [[5, 100, 200], [3, 98, 198]]
    bounds, run = eye_interval(crossings, clean, pitch=100)
    # [3, 5) is too short; [5, 98) holds a clean run of 92 codes
    assert bounds == (5, 98) and run == (6, 97)
    # code 0 bounds nothing (S4): with no crossing at 3 or 5 the eye starts at 100
    bounds, run = eye_interval([[100, 200], [98, 198]], clean, pitch=100)
    assert bounds == (100, 198) and run == (102, 197)
    # a run longer than the pitch is two eyes run together
    bounds, _ = eye_interval([[10, 200], [12, 215]], np.ones(CODES, dtype=bool), pitch=60)
    assert bounds is None
    assert longest_run(np.array([1, 1, 0, 1, 1, 1, 0], dtype=bool), 0, 6) == (3, 5)
    assert longest_run(np.zeros(4, dtype=bool), 0, 3) is None


def test_trim_cancels_the_offset_with_its_sign(channel):
    m = load_map(MAPS / "tt.toml")
    t = synthetic_tables(m, channel, "long", 200.0, noise_mv=1.0, xtalk_mv=0.0)
    code = crossing_codes(clock_decisions(t, 0, 0))[0]
    plus = expected_trim(replace(t, offset0_mv=25.0), 0, code, 0)
    minus = expected_trim(replace(t, offset0_mv=-25.0), 0, code, 0)
    assert plus is not None and minus is not None
    assert minus - plus == pytest.approx(50.0 / 12.95, abs=1.0)
    assert expected_trim(replace(t, offset0_mv=400.0), 0, code, 0) is None


def test_reference_trains_a_good_lane_and_finds_no_eye_in_a_flat_one(symmetric, channel):
    t = synthetic_tables(load_map(MAPS / "tt.toml"), channel, "long", 200.0)
    ref = reference(t, 0)
    assert ref.status == "TRAINED"
    assert ref.bounds[0] <= ref.run[0] < ref.run[1] < ref.bounds[1]
    assert ref.run[1] - ref.run[0] > 0.5 * ref.pitch
    # a lane whose instants never reach a crossing has no bounded eye
    flat = uniform_tables(symmetric, step_ps=0.5, first_ps=2700.0)
    assert reference(flat, 0).status == "NO_EYE"


def test_crossings_agree_within_a_code_and_only_at_the_ends_otherwise():
    assert crossings_agree([63, 155, 240], [63, 154, 240])
    assert not crossings_agree([63, 157, 240], [63, 154, 240])
    assert crossings_agree([1, 107, 208], [108, 208])
    assert not crossings_agree([60, 107, 208], [108, 208])
    assert not crossings_agree([107], [108, 208])


def test_phase_for_crossing_puts_the_instant_on_a_boundary():
    m = load_map(MAPS / "ff.toml")
    phase = logic.phase_for_crossing(m, 0, m.step_max_code + 0.5)
    s0, _ = sampling_instants(m, phase)
    k = m.step_max_code
    assert math.floor(s0[k] / UI_PS) != math.floor(s0[k + 1] / UI_PS)
    assert s0[k + 1] % UI_PS == pytest.approx(m.step_max_ps / 2, abs=1e-6)


# ---------------------------------------------------------------- running cases

def test_in_order_reports_in_item_order_when_later_items_finish_first():
    done = {k: threading.Event() for k in range(6)}
    finished = []
    lock = threading.Lock()

    # Hold item 0 until 1 and 2 are done, and item 1 until 2 is
    def work(k):
        for later in {0: (1, 2), 1: (2,)}.get(k, ()):
            assert done[later].wait(60), f"item {later} never ran beside item {k}"
        with lock:
            finished.append(k)
        done[k].set()
        return 10 * k

    reported = []

    def report(number, item, outcome):
        assert done[item].is_set() and all(done[k].is_set() for k in range(item))
        reported.append((number, item, outcome))

    logic.in_order(work, list(range(6)), 3, report)
    print(f"finished {finished}, reported {[r[1] for r in reported]}")
    assert finished.index(2) < finished.index(1) < finished.index(0)
    assert reported == [(k + 1, k, 10 * k) for k in range(6)]


@pytest.mark.parametrize("workers", [1, 3])
def test_in_order_stops_at_the_first_item_that_raises(workers):
    def work(k):
        if k == 2:
            raise logic.SimulationError("item 2 failed")
        return k

    reported = []
    with pytest.raises(logic.SimulationError, match="item 2"):
        logic.in_order(work, list(range(8)), workers, lambda n, k, out: reported.append(k))
    assert reported == [0, 1]


def test_in_order_with_one_worker_runs_in_the_calling_thread():
    threads = []
    logic.in_order(lambda k: threads.append(threading.get_ident()), list(range(4)), 1, lambda *a: None)
    assert threads == [threading.get_ident()] * 4
    with pytest.raises(ValueError, match="workers"):
        logic.in_order(lambda k: k, [1], 0, lambda *a: None)


def test_every_case_gets_a_folder_of_its_own():
    cases = logic.bench_cases()
    folders = logic.case_folders(cases)
    assert len(folders) == len(cases) == len(set(folders))
    # the two offset cases differ only in their signs
    offsets = [f for c, f in zip(cases, folders) if c.group == "offsets (R1)"]
    assert offsets == ["offsets_25_25_mv", "offsets_25_25_mv_2"]
    sweep = logic.sweep_cases()
    assert len(set(logic.case_folders(sweep))) == len(sweep) == 700
    twins = [logic.Case("a b", "g"), logic.Case("a-b", "g"), logic.Case("a_b_2", "g")]
    with pytest.raises(ValueError, match="share a folder"):
        logic.case_folders(twins)


@pytest.mark.parametrize("workers", ["0", "-2", "two"])
def test_workers_must_be_a_count_of_at_least_one(workers):
    with pytest.raises(SystemExit):
        logic.main(["--only", "no strobe", "--workers", workers])


# ---------------------------------------------------------------- retraining

def word_stream(first, count, t0_ns, step_ns=8.0):
    """count words of the bench's xorshift sequence, taken every step_ns from t0_ns."""
    out, word = [], first
    for k in range(count):
        out.append((t0_ns + k * step_ns, word))
        word ^= (word << 7) & 0xFFFF
        word ^= word >> 9
        word ^= (word << 8) & 0xFFFF
    return out


def retrain_log(lose=0, corrupt=None, pattern_words=5, latency_ns=64.0):
    """Words taken before a start at 2000 ns and after a 70 us window, and
    what came out: words from before the log, then the words taken, less the
    last `lose` before the window, with the pattern between."""
    stream = word_stream(0xACE1, 500, 0.0)
    older, taken_before, taken_after = stream[:50], stream[50:300], stream[300:]
    taken_after = [(t + 70000.0, w) for t, w in taken_after]
    taken = taken_before + taken_after
    received = [(t + latency_ns, w) for t, w in older]
    received += [(t + latency_ns, w) for t, w in taken_before[:len(taken_before) - lose]]
    end = received[-1][0]
    received += [(end + 8.0 * (k + 1), 0x5555) for k in range(pattern_words)]
    received += [(t + latency_ns, w) for t, w in taken_after]
    if corrupt is not None:
        t, w = received[corrupt]
        received[corrupt] = (t, w ^ 0x0400)
    return taken, received


def test_retrain_window_known_answer():
    taken, received = retrain_log()
    window, misses = logic.retrain_window(taken, received, 1000.0)
    assert misses == []
    assert window["words_before"] == 250 and window["words_after"] == 200
    assert window["words_between"] == 5
    assert window["tx_ready_low_us"] == pytest.approx(70.008)
    assert window["latency_ns"] == [pytest.approx(64.0), pytest.approx(64.0)]


def test_retrain_window_finds_words_lost_in_flight():
    taken, received = retrain_log(lose=3)
    window, misses = logic.retrain_window(taken, received, 1000.0)
    assert len(misses) == 1 and "3 of the 250 words taken before" in misses[0]


def test_retrain_window_finds_one_flipped_bit_on_either_side():
    taken, received = retrain_log(corrupt=120)
    _, misses = logic.retrain_window(taken, received, 1000.0)
    assert misses and "before the start" in misses[0]
    taken, received = retrain_log(corrupt=-20)
    _, misses = logic.retrain_window(taken, received, 1000.0)
    assert misses and "after the training" in misses[0]


def test_retrain_window_must_open_after_the_start():
    taken, received = retrain_log()
    _, misses = logic.retrain_window(taken, received, 5000.0)
    assert misses and "before the start" in misses[0]


def test_retrain_window_with_no_words_fails():
    _, misses = logic.retrain_window([], [], 0.0)
    assert misses


def test_word_log_reads_and_fails_on_garbled_lines(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("T 10.200 ace1\nR 74.200 ace1\n")
    assert logic.read_word_log(path) == ([(10.2, 0xACE1)], [(74.2, 0xACE1)])
    for text in ("T 10.2\n", "X 10.2 ace1\n", "R 10.2 zz\n", "T 10.2 1ace1\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            logic.read_word_log(path)
    with pytest.raises(FileNotFoundError):
        logic.read_word_log(tmp_path / "none.txt")


def test_drifted_code_moves_down_by_the_drift():
    dmap = logic.DelayMap(corner="tt", insertion_ps=2000.0, range_ps=1275.0, step_max_ps=5.0,
                          step_max_code=0, duty_error_ps=0.0, steps_ps=np.full(CODES - 1, 5.0))
    assert logic.drifted_code(dmap, 100, 50.0) == 90
    assert logic.drifted_code(dmap, 100, -50.0) == 110
    assert logic.drifted_code(dmap, 100, 0.0) == 100


# ---------------------------------------------------------------- short ranges

def measured_text(s0, s1, corner="ff") -> str:
    def values(x):
        return "[" + ", ".join(f"{v:.2f}" for v in x) + "]"
    return f'corner = "{corner}"\ncondition = "test"\ns0_ps = {values(s0)}\ns1_ps = {values(s1)}\n'


def test_measured_map_keeps_its_instants_and_phase(tmp_path):
    s0 = 2050.0 + 4.0 * np.arange(CODES)
    s0[129:] -= 3.0                      # a carry that steps back
    s1 = s0 + UI_PS - 7.0
    path = tmp_path / "m.toml"
    path.write_text(measured_text(s0, s1))
    m = load_map(path)
    assert m.own_phase_ps() == pytest.approx(50.0)
    assert m.range_ps == pytest.approx(4.0 * 255 - 3.0)
    assert m.step_max_ps == pytest.approx(4.0) and m.steps_ps.min() == pytest.approx(1.0)
    assert m.duty_ps(0) == pytest.approx(-7.0) and m.duty_error_ps == pytest.approx(-7.0)
    got0, got1 = sampling_instants(m, m.own_phase_ps())
    assert np.allclose(got0, s0) and np.allclose(got1, s1)
    # another phase moves both samplers alike
    got0, got1 = sampling_instants(m, 130.0)
    assert np.allclose(got0 - s0, 80.0) and np.allclose(got1 - s1, 80.0)
    with pytest.raises(ValueError, match="synthetic"):
        load_map(MAPS / "ff.toml").own_phase_ps()


@pytest.mark.parametrize("change, message", [
    (lambda s0, s1: (s0[:255], s1), "s0_ps needs 256"),
    (lambda s0, s1: (np.where(np.arange(CODES) == 100, s0 - 520.0, s0), s1), "does not rise"),
    (lambda s0, s1: (s0, s1 + UI_PS), "about a UI after S0"),
    (lambda s0, s1: (s0, np.where(np.arange(CODES) == 7, np.nan, s1)), "finite"),
])
def test_garbled_measured_maps_are_refused(tmp_path, change, message):
    s0 = 2050.0 + 4.0 * np.arange(CODES)
    path = tmp_path / "m.toml"
    path.write_text(measured_text(*change(s0, s0 + UI_PS)).replace("nan", "nan"))
    with pytest.raises(ValueError, match=message):
        load_map(path)


def test_the_generated_maps_load(tmp_path):
    from wendqs import spice, strobe_maps
    s0 = 2050.0 + 4.0 * np.arange(CODES)
    text = strobe_maps.map_text("ff_hot", spice.Corner("ff_hot", "ff", 1.89, 125, "low"), s0, s0 + 497.0, "abc1234")
    assert text.startswith("# Generated by python -m wendqs.strobe_maps")
    (tmp_path / "m.toml").write_text(text)
    m = load_map(tmp_path / "m.toml")
    assert m.condition == "ff_hot" and m.corner == "ff"
    assert np.allclose(m.s0_ps, s0) and m.duty_ps(255) == pytest.approx(-3.0)
    for name in ("lane_ff", "lane_ff_hot", "lane_ff_hot_low"):
        assert load_map(MAPS / f"{name}.toml").s0_ps.shape == (CODES,)


def test_a_pitch_is_a_ui_not_noise_at_one_crossing():
    assert logic._pitch([[181, 182, 183], [187]]) == 0
    assert logic._pitch([[36, 213], [41, 213]]) == 177
    assert logic._pitch([[41, 213], [36, 213]]) == 177
    assert logic._pitch([[100], []]) == 0
    assert logic._pitch([[10, 10 + logic.PITCH_MIN], []]) == logic.PITCH_MIN
    assert logic._pitch([[10, 9 + logic.PITCH_MIN], []]) == 0


def test_end_floor_is_the_larger_distance_a_lone_crossing_leaves():
    # the UI is more than the codes below the last crossing and from the first one to the end
    assert logic.end_floor([[100], [104]]) == 156
    assert logic.end_floor([[104], [100]]) == 156
    assert logic.end_floor([[200], [197]]) == 200
    assert logic.end_floor([[], []]) == 0


def test_eye_beyond_a_lone_crossing_takes_the_longer_end_first():
    clean = np.ones(CODES, dtype=bool)
    clean[95:110] = False
    # crossings 100 and 104: the upper end (104..255, 152 codes) is longer
    bounds, run = eye_interval([[100], [104]], clean, pitch=0)
    assert bounds == (104, CODES) and run == (110, 255)
    bounds, run = eye_interval([[104], [100]], clean, pitch=0)
    assert bounds == (104, CODES) and run == (110, 255)
    # crossings near the top: the lower end
    clean = np.ones(CODES, dtype=bool)
    clean[175:190] = False
    bounds, run = eye_interval([[181, 182, 183], [187]], clean, pitch=0)
    assert bounds == (0, 181) and run == (0, 174)
    # a run under half the floor (136 / 2 codes here) at the longer end: the other end
    clean = np.ones(CODES, dtype=bool)
    clean[115:200] = False
    bounds, run = eye_interval([[120], [124]], clean, pitch=0)
    assert bounds == (0, 120) and run == (0, 114)
    # no crossing, or no run long enough at either end: no eye
    assert eye_interval([[], []], np.ones(CODES, dtype=bool), pitch=0) == (None, None)
    clean[50:115] = False
    assert eye_interval([[120], [124]], clean, pitch=0) == (None, None)
    # with a pitch, the ends of the range bound nothing (S4)
    assert eye_interval([[181], [187]], np.ones(CODES, dtype=bool), pitch=100) == (None, None)


def test_crossings_on_a_map_that_steps_back():
    instants = 2000.0 + 4.0 * np.arange(CODES)
    instants[128:] -= 6.0                 # 127 -> 128 steps back by 2 ps
    near = 6.0
    # a boundary at 2507 ps is crossed at 127, 128 (back) and 130 (again)
    want = [127, 128, 130]
    for got in ([127], [130], [131]):
        assert logic.crossings_agree_stepping(got, want, instants, near), got
    assert not logic.crossings_agree_stepping([], want, instants, near)
    assert not logic.crossings_agree_stepping([140], want, instants, near)
    # a flip and a flip back (an even place) may be missed or seen
    assert logic.crossings_agree_stepping([], [127, 128], instants, near)
    assert logic.crossings_agree_stepping([127, 129], [127, 128], instants, near)
    # places a UI apart stay apart, and extras only at the ends
    assert logic.crossings_agree_stepping([3, 130], [3, 127, 128, 130], instants, near)
    assert not logic.crossings_agree_stepping([130], [60, 127, 128, 130], instants, near)
    assert logic.crossings_agree_stepping([1, 130], want, instants, near)
    with pytest.raises(ValueError, match="instants"):
        logic.crossings_agree_stepping([130], want, instants[:200], near)


def test_lone_crossing_phase_leaves_no_pitch(channel):
    hot = load_map(MAPS / "lane_ff_hot.toml")
    phase = logic.lone_crossing_phase(hot, "long", 0, channel)
    t = synthetic_tables(hot, channel, "long", phase)
    crossings = [crossing_codes(clock_decisions(t, s, 0)) for s in (0, 1)]
    assert logic._pitch(crossings) == 0 and any(crossings)
    # most of a UI at 1.31 UI of range, none at 2.04 UI
    assert 0.5 < len(logic.lone_phases(hot, "long", 0, channel)) * logic.LONE_STEP_PS / UI_PS < 0.8
    with pytest.raises(ValueError, match="no phase"):
        logic.lone_crossing_phase(load_map(MAPS / "lane_ff.toml"), "long", 0, channel)


def test_reference_trains_beyond_a_lone_crossing(channel):
    hot = load_map(MAPS / "lane_ff_hot.toml")
    t = synthetic_tables(hot, channel, "long", hot.own_phase_ps())
    ref = reference(t, 0)
    assert ref.pitch == 0 and ref.status == "TRAINED"
    assert ref.bounds[0] == 0 and ref.run[0] == 0
    assert ref.run[1] - ref.run[0] + 1 >= logic.end_floor(ref.crossings) // 2


def test_band_middle_takes_the_widest_run_and_wraps_round_the_ui():
    step = logic.LONE_STEP_PS
    assert logic.band_middle([10.0, 10.5, 11.0, 300.0, 300.5]) == pytest.approx(10.5)
    assert logic.band_middle([10.0, 10.5, 300.0, 300.5, 301.0]) == pytest.approx(300.5)
    # 499.5 and 0.0 .. 1.5 are one run from -0.5 to 1.5 ps (0.75 without the wrap)
    assert logic.band_middle([0.0, step, 1.0, 1.5, 200.0, 499.5]) == pytest.approx(0.5)
    assert logic.band_middle([42.0]) == pytest.approx(42.0)
    with pytest.raises(ValueError, match="no phases"):
        logic.band_middle([])
