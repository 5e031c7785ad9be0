"""Tests of the RTL: both front ends, single blocks in Icarus, one training."""
import os
import re
import shutil
import subprocess
import sys
import threading

import numpy as np
import pytest

from wendqs import cores, logic
from wendqs.logic import CASES, RTL, SimulationError, load_channel, load_map, synthetic_tables, write_tables
from wendqs.prbs import prbs7, words_from_bits

HARNESS = CASES / "logic"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed: the RTL check cannot run")
    return path


def run(cmd, cwd=None, env=None):
    with cores.core():
        done = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def icarus(tmp_path, top_files, plusargs=()):
    vvp = tmp_path / "sim.vvp"
    code, out = run([tool("iverilog"), "-g2012", "-Wall", "-o", str(vvp)] + [str(f) for f in top_files])
    assert code == 0 and not out.strip(), out
    code, out = run([tool("vvp"), "-n", str(vvp)] + list(plusargs))
    assert code == 0, out
    return out


# ---------------------------------------------------------------- front ends

def test_rtl_is_clean_in_icarus(tmp_path):
    sources = sorted(RTL.glob("*.sv"))
    assert len(sources) >= 10
    code, out = run([tool("iverilog"), "-g2012", "-Wall", "-s", "wendqs_logic", "-o", str(tmp_path / "a.vvp")]
                    + [str(s) for s in sources])
    assert code == 0, out
    assert out.strip() == "", f"Icarus complains:\n{out}"


def test_rtl_is_clean_in_yosys_slang():
    sources = " ".join(str(s) for s in sorted(RTL.glob("*.sv")))
    script = (f"read_slang {sources} --top wendqs_logic; hierarchy -check -top wendqs_logic; "
              "proc; check -assert")
    env = dict(os.environ, TMPDIR="/tmp")
    code, out = run([tool("yosys"), "-p", script], env=env)
    assert code == 0, out[-3000:]
    assert "Build succeeded: 0 errors, 0 warnings" in out, out[-3000:]
    assert not re.search(r"^Warning:", out, re.M), out[-3000:]


def test_each_rtl_file_holds_one_module_with_a_timescale():
    for path in sorted(RTL.glob("*.sv")):
        text = path.read_text()
        modules = re.findall(r"^\s*module\s+(\w+)", text, re.M)
        assert modules == [path.stem], f"{path.name}: modules {modules}"
        assert "`timescale" in text.split("module")[0], f"{path.name}: no timescale before the module"


def test_reference_uses_the_lane_models_data_grid():
    text = (logic.TB / "lane_model.sv").read_text()
    m = re.search(r"localparam integer PIPE_BITS = (\d+);", text)
    assert m and int(m[1]) == logic.PIPE_BITS
    assert "forever #2000 clk250 = ~clk250;" in text     # first rise at bit 4 of the grid
    assert logic.FIRST_RISE_BIT == 2000 // logic.UI_PS


# ---------------------------------------------------------------- blocks

def prbs15(n):
    s, out = 0x7FFF, []
    for _ in range(n):
        b = ((s >> 14) ^ (s >> 13)) & 1
        s = ((s << 1) | b) & 0x7FFF
        out.append(b)
    return out


def test_pattern_words_match_the_python_orders(tmp_path):
    out = icarus(tmp_path, [HARNESS / "prbs_tb.sv", RTL / "prbs.sv"])
    rows = [line.split()[2:] for line in out.splitlines() if line.startswith("word")]
    assert len(rows) == 12
    assert [int(r[0], 16) for r in rows] == words_from_bits(prbs7(16 * 12))
    assert [int(r[1], 16) for r in rows] == words_from_bits(prbs15(16 * 12))
    # 1010 and 0101 in time order, and the framing word, bit 0 first
    assert {r[2] for r in rows} == {"5555"}
    assert {r[3] for r in rows} == {"aaaa"}
    assert {r[4] for r in rows} == {"00ff"}


def checker(tmp_path, bits):
    path = tmp_path / "bits.txt"
    path.write_text("".join(f"{b}\n" for b in bits))
    out = icarus(tmp_path, [HARNESS / "check_tb.sv", RTL / "prbs7_check.sv"],
                 [f"+bits={path}", f"+n={len(bits)}"])
    m = re.search(r"errors (\d+) ones (\d+) counted (\d+)", out)
    assert m, out
    return int(m[1]), int(m[2]), int(m[3])


def test_checker_on_one_samplers_bits(tmp_path):
    # S0's bits of the stream (every second bit) are PRBS7 again
    stream = prbs7(2 * 400)[0::2]
    errors, ones, counted = checker(tmp_path, stream)
    assert counted == 392
    assert errors == 0
    assert ones == sum(stream[8:400])


def test_checker_counts_a_flipped_bit_three_times(tmp_path):
    stream = prbs7(2 * 400)[1::2]
    stream[200] ^= 1
    errors, _, _ = checker(tmp_path, stream)
    assert errors == 3


@pytest.mark.parametrize("value", [0, 1])
def test_checker_counts_every_bit_of_a_stuck_stream(tmp_path, value):
    errors, ones, counted = checker(tmp_path, [value] * 400)
    assert errors == counted
    assert ones == value * counted


def test_gearboxes_lock_at_one_slip_for_every_bit_delay(tmp_path):
    out = icarus(tmp_path, [HARNESS / "gearbox_tb.sv", RTL / "gearbox_tx.sv", RTL / "gearbox_rx.sv"])
    table = {}
    for m in re.finditer(r"delay (\d+) slip (\d+) consistent (\d+) of (\d+)", out):
        table[int(m[1]), int(m[2])] = (int(m[3]), int(m[4]))
    assert len(table) == 256
    for delay in range(16):
        good = [s for s in range(16) if table[delay, s][0] == table[delay, s][1] > 30]
        assert good == [(delay + 8) % 16], f"delay {delay}: slips {good}"
        # a slip one bit off still meets the xorshift's linear successor now and then
        assert all(table[delay, s][0] < table[delay, s][1] // 4 for s in range(16) if s not in good)


# ---------------------------------------------------------------- training

@pytest.fixture(scope="module")
def tt_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tt_tables")
    write_tables(folder, synthetic_tables(load_map(CASES / "maps" / "tt.toml"), load_channel(), "long", 200.0))
    return folder


def test_train_returns_a_trained_lane_near_the_true_centre(tt_tables, tmp_path):
    r = logic.train(tt_tables, tmp_path, "long", seed=5)
    for key in ("status", "dl_code", "vref0", "vref1", "train_time_us", "crossings_s0",
                "crossings_s1", "eye", "trace"):
        assert key in r
    assert r["status"] == "TRAINED"
    ref = logic.reference(logic.read_tables(tt_tables), 0,
                          crossings=[r["crossings_s0"], r["crossings_s1"]], vrefs=[r["vref0"], r["vref1"]])
    assert abs(r["dl_code"] - ref.centre) <= 1.0
    assert 50.0 < r["train_time_us"] < 100.0
    assert r["words"]["bad"] == 0 and r["words"]["good"] > 100
    # the settle: the settings reach the lane 8 ns after their registers, the
    # counters are released 72 ns after the registers, the count opens 20 to
    # 24 ns later, and the checkers' history reaches back 14 ns from there to
    # its oldest decision: 70 to 74 ns at the lane
    settle = r["settle"]
    assert settle["windows"] > 300 and settle["violations"] == 0 and settle["moved"] == 0
    assert 70.0 < settle["least_ns"] <= 74.0
    assert logic.settle_misses(r) == []
    trace = logic.read_trace(r["trace"])
    assert len(trace) > 300
    assert set(np.unique(trace["step"])) >= {3, 7, 11, 14, 17, 19}
    # the seed reaches the lane through the copy of the tables
    assert (tmp_path / "tables" / "params.txt").read_text().split()[-1] == "5"


def settle_in(tables, workdir, plusargs=(), rtl=None, monkeypatch=None):
    """The settle record of one training on the bench, with plusargs."""
    if rtl is not None:
        monkeypatch.setattr(logic, "RTL", rtl)
    folder = workdir / "tables"
    shutil.copytree(tables, folder)
    result = logic._simulate(logic.Simulator(workdir / "sim"), folder, workdir, "long", list(plusargs))
    assert result["finished"] and result["status"] == "TRAINED", result["status"]
    return result


@pytest.fixture(scope="module")
def settle_base(tt_tables, tmp_path_factory):
    return settle_in(tt_tables, tmp_path_factory.mktemp("settle_base"))


def test_settle_counts_from_the_settings_at_the_lane(tt_tables, settle_base, tmp_path):
    # the settings at the lane with no delay after their registers: the
    # decisions are the same, each 8 ns further from the change
    r = settle_in(tt_tables, tmp_path, ["+settings_ps=0"])
    base = settle_base["settle"]
    print(f"least settle {base['least_ns']:.3f} ns with 8 ns to the lane, {r['settle']['least_ns']:.3f} ns with 0")
    assert r["settle"]["least_ns"] - base["least_ns"] == pytest.approx(8.0, abs=0.01)
    assert r["settle"]["windows"] == base["windows"]


def test_settle_check_catches_a_count_opened_too_early(tt_tables, settle_base, tmp_path, monkeypatch):
    # tests/cases/logic/settle_early.patch (a deliberate test bug) applied to
    # a copy of rtl/: the counters are released one cw cycle sooner
    copy = tmp_path / "rtl"
    shutil.copytree(RTL, copy)
    patch = HARNESS / "settle_early.patch"
    code, out = run([tool("patch"), "-p1", "-d", str(tmp_path), "-i", str(patch)])
    assert code == 0, out
    r = settle_in(tt_tables, tmp_path / "run", rtl=copy, monkeypatch=monkeypatch)
    base = settle_base["settle"]["least_ns"]
    print(f"least settle {r['settle']['least_ns']:.3f} ns with the patch, {base:.3f} ns without")
    assert r["settle"]["least_ns"] == pytest.approx(base - 8.0, abs=0.01)
    assert r["settle"]["violations"] > 200
    misses = logic.settle_misses(r)
    assert len(misses) == 1 and "within 64 ns" in misses[0]


@pytest.mark.parametrize("settle, expected, missed", [
    ({"violations": 0, "windows": 500, "moved": 0, "least_ns": 66.0}, True, False),
    ({"violations": 0, "windows": 500, "moved": 0, "least_ns": 64.0}, True, False),
    ({"violations": 3, "windows": 500, "moved": 0, "least_ns": 60.0}, True, True),
    ({"violations": 0, "windows": 500, "moved": 0, "least_ns": 63.9}, True, True),   # a count and its least disagree
    ({"violations": 0, "windows": 500, "moved": 1, "least_ns": 70.0}, True, True),   # a setting moved inside a count
    ({"violations": 0, "windows": 0, "moved": 0, "least_ns": 1e9}, True, True),
    ({"violations": 0, "windows": 0, "moved": 0, "least_ns": 1e9}, False, False),    # no strobe: no count can open
])
def test_settle_misses_known_records(settle, expected, missed):
    assert bool(logic.settle_misses({"settle": settle}, windows_expected=expected)) == missed


@pytest.mark.parametrize("result", [{}, {"settle": None}, {"settle": {"violations": 0, "windows": 3, "moved": 0}},
                                    {"settle": {"violations": 0, "windows": 3, "least_ns": 70.0}}])
def test_settle_misses_refuses_a_missing_record(result):
    with pytest.raises(ValueError, match="settle"):
        logic.settle_misses(result)


def record(least, windows=10):
    return {"settle": {"violations": 0, "windows": windows, "moved": 0, "least_ns": least}}


@pytest.mark.parametrize("values", [(70.0, 65.5), (65.5, 70.0)])
def test_settle_min_takes_the_least_in_either_order(values):
    assert logic.settle_min([record(v) for v in values]) == 65.5


def test_settle_min_skips_cases_without_a_count():
    assert logic.settle_min([record(1e9, windows=0), record(66.0)]) == 66.0
    assert logic.settle_min([record(1e9, windows=0)]) is None
    with pytest.raises(KeyError):
        logic.settle_min([{"settle": {"windows": 3}}])


def test_train_refuses_a_folder_with_a_table_missing(tt_tables, tmp_path):
    broken = tmp_path / "broken"
    shutil.copytree(tt_tables, broken)
    (broken / "vref_mv.txt").unlink()
    with pytest.raises(FileNotFoundError):
        logic.train(broken, tmp_path / "run", "long")


def test_train_raises_when_the_simulation_stops(tt_tables, tmp_path):
    # decisions 20 ns after their strobe edge: the lane model stops the run
    late = tmp_path / "late"
    shutil.copytree(tt_tables, late)
    for name in ("s0_ps.txt", "s1_ps.txt"):
        values = [float(x) + 20000.0 for x in (late / name).read_text().split()]
        (late / name).write_text("".join(f"{v:.4f}\n" for v in values))
    with pytest.raises(SimulationError):
        logic.train(late, tmp_path / "run", "long")


def test_train_refuses_an_unknown_route(tt_tables, tmp_path):
    with pytest.raises(ValueError, match="route"):
        logic.train(tt_tables, tmp_path, "medium")


# ---------------------------------------------------------------- runner

BURN = "import time\nwhile time.process_time() < {:.2f}: pass"


def test_runner_counts_the_cpu_of_its_children(tmp_path):
    runner = logic._icarus_class()()
    runner.env = dict(os.environ)
    with cores.core():
        runner._execute_cmds([[sys.executable, "-c", BURN.format(0.6)]], tmp_path)
        first = runner.cpu_s
        runner._execute_cmds([[sys.executable, "-c", BURN.format(0.3)]], tmp_path)
    print(f"children's CPU: {first:.2f} s, then {runner.cpu_s - first:.2f} s")
    assert 0.6 <= first < 0.9
    assert 0.3 <= runner.cpu_s - first < 0.6
    with pytest.raises(RuntimeError, match="return code: 3"):
        runner._execute_cmds([[sys.executable, "-c", "raise SystemExit(3)"]], tmp_path)
    with pytest.raises(FileNotFoundError):
        runner._execute_cmds([[str(tmp_path / "no_such_tool")]], tmp_path)


def test_threads_share_one_build_and_keep_their_own_runners(tmp_path, monkeypatch):
    sim = logic.Simulator(tmp_path / "sim")
    builds = []
    build = sim._build
    monkeypatch.setattr(sim, "_build", lambda runner, top: builds.append(top) or build(runner, top))
    got = {}

    def one(k):
        try:
            reset = sim.run("wendqs_logic", "reset_outputs", {}, tmp_path / f"reset{k}")
            got[k] = (reset, id(sim._own_runners()["wendqs_logic"]), sim.cpu_seconds())
        except Exception as err:
            got[k] = err

    threads = [threading.Thread(target=one, args=(k,)) for k in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    print(f"builds {builds}, CPU a thread {[round(got[k][2], 2) for k in got if isinstance(got[k], tuple)]}")
    assert all(isinstance(got[k], tuple) for k in range(3)), got
    assert builds == ["wendqs_logic"]
    assert len({got[k][1] for k in range(3)}) == 3
    for reset, _, cpu in got.values():
        assert reset["checked"] and reset["x_outputs"] == []
        assert cpu > 0.1


def _figures_aside(text):
    """The bench's output less its worker count and CPU and wall figures."""
    text = re.sub(r", \d+ at a time", "", text)
    text = re.sub(r", \d+\.\d CPU s$", "", text, flags=re.M)
    return [line for line in text.splitlines() if not re.match(r"(wall_s|cpu_s) = ", line)]


def test_bench_prints_the_same_serially_and_side_by_side(tmp_path, capsys, monkeypatch):
    # Build away from build/logic, where a bench may be running
    monkeypatch.setattr(logic, "BUILD", tmp_path)
    cases = [c for c in logic.bench_cases() if c.group == "failures" and "strobe" in c.name]
    assert len(cases) == 2
    outputs = {}
    for workers in (1, 2):
        failures = logic.bench(cases, tmp_path / f"workers{workers}", workers=workers)
        text = capsys.readouterr().out
        assert re.search(r"^wall_s = \d+\.\d$", text, re.M) and re.search(r"^cpu_s = \d+\.\d$", text, re.M)
        outputs[workers] = (failures, _figures_aside(text))
    with capsys.disabled():
        print("\n".join(outputs[2][1]))
    assert outputs[1] == outputs[2]
    assert outputs[1][0] == 0
    cases_seen = [re.match(r"\[ ?(\d)/2\] PASS (\w+)", line) for line in outputs[1][1] if line.startswith("[")]
    assert [(m[1], m[2]) for m in cases_seen] == [("1", "no"), ("2", "strobe")]
