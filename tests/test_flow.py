"""Tests of the flow bench."""
import contextlib
import json
import os
import re
import shutil
import subprocess

import pytest

from wendqs import flow
from wendqs.flow import CASES_DIR, FlowError, Layout

SS = CASES_DIR / "flow_lane_sample.lib"
FF = CASES_DIR / "flow_lane_sample_ff.lib"


# ---------------------------------------------------------------- Liberty

def test_ss_sample_known_values():
    view = flow.read_lane(SS)
    assert view.library == "wendqs_lane_ss"
    assert max(view.setup_ns.values()) == pytest.approx(0.200)
    assert max(view.setup_ns, key=view.setup_ns.get) == "d1"
    assert view.hold_ns["d1"] == pytest.approx(0.050)
    assert view.clock_to_q_ns["q0"] == pytest.approx((0.390, 0.630))
    assert view.clock_to_q_ns["q7"] == pytest.approx((0.425, 0.665))
    assert view.cw_lag_ns == pytest.approx((0.210, 0.220))


def test_ff_sample_known_values():
    view = flow.read_lane(FF)
    assert max(view.setup_ns.values()) == pytest.approx(0.114)
    assert view.hold_ns["d3"] == pytest.approx(0.070)
    assert max(view.hold_ns, key=view.hold_ns.get) == "d3"
    assert view.clock_to_q_ns["q0"] == pytest.approx((0.180, 0.300))
    assert view.cw_lag_ns == pytest.approx((0.130, 0.135))


@pytest.mark.parametrize("order", [(SS, FF), (FF, SS)])
def test_worst_of_both_corners_in_either_order(order):
    timing = flow.port_timing([flow.read_lane(p) for p in order])
    assert timing.setup_ns == pytest.approx(0.200) and timing.setup_from == SS.name
    assert timing.hold_ns == pytest.approx(0.070) and timing.hold_from == FF.name
    assert timing.clock_to_q_max_ns == pytest.approx(0.665) and timing.max_from == SS.name
    assert timing.clock_to_q_min_ns == pytest.approx(0.180) and timing.min_from == FF.name
    assert (timing.cw_lag_min_ns, timing.cw_lag_max_ns) == pytest.approx((0.130, 0.220))


@pytest.mark.parametrize("first", ["ss", "ff"])
def test_earliest_q_crossing_bounds_the_least_input_delay(tmp_path, first):
    ff = tmp_path / "ff_early.lib"
    ff.write_text(FF.read_text().replace("q_earliest_delay : 0.190;", "q_earliest_delay : 0.150;"))
    views = [flow.read_lane(SS), flow.read_lane(ff)]
    if first == "ff":
        views.reverse()
    timing = flow.port_timing(views)
    print(f"{first} first: least q input delay {timing.clock_to_q_min_ns:.4f} ns from {timing.min_from}")
    assert timing.clock_to_q_min_ns == pytest.approx(0.150) and timing.min_from == ff.name
    assert timing.clock_to_q_max_ns == pytest.approx(0.665)
    assert flow.read_lane(SS).q_earliest_ns == pytest.approx(0.370)


def test_io_sdc_signs_and_edges():
    timing = flow.port_timing([flow.read_lane(SS), flow.read_lane(FF)])
    lines = [l for l in flow.io_sdc(timing, [SS, FF]).splitlines() if l and not l.startswith("#")]
    assert lines == [
        "set_output_delay -clock clk250 -max 0.2000 [get_ports {d[*]}]",
        "set_output_delay -clock clk250 -min -0.0700 [get_ports {d[*]}]",
        "set_input_delay -clock ck250 -clock_fall -max 0.6650 [get_ports {q[*]}]",
        "set_input_delay -clock ck250 -clock_fall -min 0.1800 [get_ports {q[*]}]",
        "set_clock_latency -source -min 0.1300 [get_clocks cw]",
        "set_clock_latency -source -max 0.2200 [get_clocks cw]",
    ]


def test_macro_pins_leave_the_word_side_alone(tmp_path):
    committed = flow.ROOT / "lib" / "wendqs_ss.lib"
    text = committed.read_text()
    cell = text[text.index("  cell (wendqs_lane) {"):]
    added = r"    (pg_pin|pin) \((VDD\w*|VSS|rst\w*|en_\w+|dl\d|s\dc\d|dq\w*)\) \{.*?\n    \}"
    extra = [m.group(0) for m in re.finditer(added, cell, re.S)]
    print(f"{len(extra)} supply, setting and pad groups from {committed.name}")
    assert len(extra) == 7 + 22 + 6
    maps = [ln for ln in text.splitlines() if ln.startswith("  voltage_map")]
    sample = SS.read_text()
    at = sample.index("cell (wendqs_lane)")
    at = sample.index("{", at) + 1
    path = tmp_path / "macro.lib"
    path.write_text(sample[:at] + "\n" + "\n".join(extra) + sample[at:])
    path.write_text(path.read_text().replace("cell (wendqs_lane)", "\n".join(maps) + "\ncell (wendqs_lane)", 1))
    plain, whole = flow.read_lane(SS), flow.read_lane(path)
    assert (whole.setup_ns, whole.hold_ns, whole.clock_to_q_ns, whole.cw_lag_ns) == (
        plain.setup_ns, plain.hold_ns, plain.clock_to_q_ns, plain.cw_lag_ns)


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_committed_macro_views_are_read(corner):
    view = flow.read_lane(flow.ROOT / "lib" / f"wendqs_{corner}.lib")
    print(f"{corner}: setup up to {max(view.setup_ns.values()):.4f} ns, cw lag {view.cw_lag_ns}")
    assert len(view.setup_ns) == 8 and len(view.clock_to_q_ns) == 8


def test_time_unit_scales_every_value(tmp_path):
    path = tmp_path / "ps.lib"
    path.write_text(SS.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    view = flow.read_lane(path)
    assert max(view.setup_ns.values()) == pytest.approx(0.200e-3)
    assert view.clock_to_q_ns["q7"] == pytest.approx((0.425e-3, 0.665e-3))
    assert view.q_earliest_ns == pytest.approx(0.370e-3)


def test_one_corner_twice_is_refused():
    with pytest.raises(FlowError, match="both library"):
        flow.port_timing([flow.read_lane(SS), flow.read_lane(SS)])
    with pytest.raises(FlowError, match="ss and ff"):
        flow.port_timing([flow.read_lane(SS)])


@pytest.mark.parametrize("case, message", [
    ("flow_lane_no_hold.lib", "pin d3 has no hold_rising"),
    ("flow_lane_no_q5.lib", "no pin q5"),
    ("flow_lane_garbled.lib", "'0.4.85' is not a number"),
    ("flow_lane_truncated.lib", "file ends inside"),
    ("flow_lane_missing.lib", "no such Liberty file"),
])
def test_broken_views_fail(case, message):
    with pytest.raises(FlowError, match=message):
        flow.read_lane(CASES_DIR / case)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', "", "time_unit"),
    ('time_unit : "1ns"', 'time_unit : "1fs"', "time_unit"),
    ('related_pin : "c4";', 'related_pin : "ck250";', "setup_rising timing group related to c4"),
    ("cell (wendqs_lane)", "cell (other_lane)", "one cell wendqs_lane"),
    ('values ("0.455, 0.505, 0.665");', 'values ("-0.455, 0.505, 0.665");', "clock-to-output delay of -0.455"),
    ('values ("0.455, 0.505, 0.665");', 'values ("0.455, 0.505");', None),
    ('values ("0.110, 0.140", \\', 'values ("0.110, nan", \\', "not finite"),
    ('values ("0.690, 0.700, 0.720");', 'values ("0.290, 0.300, 0.320");', "cw rises 0.1900 ns before c4"),
    ('values ("0.690, 0.700, 0.720");', 'values ("0.690, 0.700");', "differ in size"),
    ("pin (cw) {", "pin (cw_other) {", "no pin cw"),
    ("q_earliest_delay : 0.370;", "", "no q_earliest_delay"),
    ("q_earliest_delay : 0.370;", "q_earliest_delay : 0.3x7;", "not a number"),
    ("q_earliest_delay : 0.370;", "q_earliest_delay : 0.900;", "later than every q"),
    ("q_earliest_delay : 0.370;", "q_earliest_delay : -0.300;", "q_earliest_delay is -0.3"),
    ("", "", "empty file"),
])
def test_edited_views_fail(tmp_path, old, new, message):
    text = SS.read_text()
    if old:
        assert old in text
        text = text.replace(old, new, 1)
    else:
        text = ""
    path = tmp_path / "edited.lib"
    path.write_text(text)
    if message is None:
        # a shorter row of cell_rise is still a table, so only the values change
        assert flow.read_lane(path).clock_to_q_ns["q7"] == pytest.approx((0.425, 0.625))
        return
    with pytest.raises(FlowError, match=message):
        flow.read_lane(path)


# ---------------------------------------------------------------- reports

FINISH = CASES_DIR / "flow_finish.rpt"


def test_final_report_known_slack():
    assert flow.read_final_report(FINISH) == pytest.approx((-10.24, 0.07))


def test_final_report_refuses_a_slack_against_its_mark(tmp_path):
    path = tmp_path / "swapped.rpt"
    path.write_text(FINISH.read_text().replace("0.07   slack (MET)", "-0.07   slack (MET)", 1))
    with pytest.raises(FlowError, match="hold slack -0.07 marked MET"):
        flow.read_final_report(path)


@pytest.mark.parametrize("case, message", [
    ("flow_finish_no_worst_slack.rpt", "one report_worst_slack section, found 0"),
    ("flow_finish_garbled.rpt", "is not a number"),
    ("flow_finish_no_hold.rpt", "one report_checks -path_delay min section, found 0"),
    ("flow_finish_missing.rpt", "no final report"),
])
def test_broken_final_reports_fail(case, message):
    with pytest.raises(FlowError, match=message):
        flow.read_final_report(CASES_DIR / case)


def test_router_report_counts():
    assert flow.read_drc_report(CASES_DIR / "flow_route_drc_three.rpt") == 3
    assert flow.read_drc_report(CASES_DIR / "flow_route_drc_clean.rpt") == 0


@pytest.mark.parametrize("case, message", [
    ("flow_route_drc_garbled.rpt", "cannot read"),
    ("flow_route_drc_missing.rpt", "no router DRC report"),
])
def test_broken_router_reports_fail(case, message):
    with pytest.raises(FlowError, match=message):
        flow.read_drc_report(CASES_DIR / case)


def test_metrics():
    assert flow.metric({"a": 3}, "a", "here") == 3
    for metrics, message in (({}, "no metric a"), ({"a": "3"}, "not a number"), ({"a": True}, "not a number"),
                             ({"a": float("nan")}, "is nan")):
        with pytest.raises(FlowError, match=message):
            flow.metric(metrics, "a", "here")
    with pytest.raises(FlowError, match="not JSON"):
        flow.read_metrics(CASES_DIR / "flow_metrics_truncated.json")


# ---------------------------------------------------------------- figures of a run

def fake_run(tmp_path, drc="flow_route_drc_three.rpt", route_errors=3, finish=FINISH, placement=2):
    layout = Layout(tmp_path)
    for folder in (layout.reports, layout.logs):
        folder.mkdir(parents=True)
    shutil.copy(finish, layout.reports / "6_finish.rpt")
    shutil.copy(CASES_DIR / drc, layout.reports / "5_route_drc.rpt")
    (layout.logs / "3_5_place_dp.json").write_text(json.dumps({"detailedplace__design__violations": placement}))
    (layout.logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": route_errors}))
    (layout.logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": -10.2412, "finish__timing__hold__ws": 0.0712,
        "finish__design__instance__count__stdcell": 7000}))
    return layout


def test_figures_of_a_run(tmp_path):
    figures = flow.read_figures(fake_run(tmp_path))
    assert (figures.violations, figures.cells) == (5, 7000)
    assert (figures.setup_slack_ns, figures.hold_slack_ns) == pytest.approx((-10.2412, 0.0712))


def test_figures_refuse_disagreeing_counts(tmp_path):
    with pytest.raises(FlowError, match="lists 3 violations and its metrics 0"):
        flow.read_figures(fake_run(tmp_path, route_errors=0))


def test_figures_refuse_disagreeing_slack(tmp_path):
    layout = fake_run(tmp_path)
    metrics = json.loads((layout.logs / "6_report.json").read_text())
    metrics["finish__timing__hold__ws"] = -0.0712
    (layout.logs / "6_report.json").write_text(json.dumps(metrics))
    with pytest.raises(FlowError, match="finish__timing__hold__ws = -0.0712 disagrees"):
        flow.read_figures(layout)


def test_figures_need_the_final_report(tmp_path):
    layout = fake_run(tmp_path)
    (layout.reports / "6_finish.rpt").unlink()
    with pytest.raises(FlowError, match="no final report"):
        flow.read_figures(layout)


def test_bench_prints_no_figure_without_liberty(tmp_path, capsys):
    code = flow.main(["--liberty", str(tmp_path / "none_ss.lib"), str(FF), "--work", str(tmp_path)])
    out, err = capsys.readouterr()
    assert code == 1
    assert "no such Liberty file" in err
    assert " = " not in out


# ---------------------------------------------------------------- stage runner

FAKE_MAKEFILE = """\
RESULTS = $(WORK_HOME)/results/sky130hd/wendqs_logic/base
PRODUCTS_synth = 1_synth.odb
PRODUCTS_floorplan = 2_floorplan.odb
PRODUCTS_place = 3_place.odb
PRODUCTS_cts = 4_cts.odb
PRODUCTS_grt = 5_1_grt.odb
PRODUCTS_route = 5_route.odb
PRODUCTS_finish = 6_final.odb 6_final.gds

synth floorplan place cts grt route finish:
\t@echo "Running $@.tcl, stage $@"
\t@echo "$@ $(NUM_CORES) $$OMP_NUM_THREADS" >> $(WORK_HOME)/stages.txt
\t@test "$(FAIL)" != "$@"
\t@mkdir -p $(RESULTS)
\t@test "$(EARLY)" = "$@" || touch $(addprefix $(RESULTS)/,$(PRODUCTS_$@))
"""


@pytest.fixture
def fake_flow(tmp_path, monkeypatch):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(FAKE_MAKEFILE)
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.delenv("FAIL", raising=False)
    monkeypatch.delenv("EARLY", raising=False)

    # a pool with three free cores
    asked = []

    @contextlib.contextmanager
    def take(most=1, whole=False):
        asked.append((most, whole))
        yield min(most, 3)

    monkeypatch.setattr(flow.cores, "take", take)
    layout = Layout(tmp_path / "work")
    return layout, asked


def ran(layout):
    path = layout.work / "stages.txt"
    return [line.split() for line in path.read_text().splitlines()] if path.is_file() else []


def test_make_command_holds_the_cores(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("")
    command = flow.make_command(tmp_path / "work", tmp_path / "io.sdc", "route", 3)
    assert command[:3] == ["make", "-f", str(tmp_path / "Makefile")]
    assert command[-2:] == ["NUM_CORES=3", "route"]
    assert f"WORK_HOME={tmp_path / 'work'}" in command
    assert f"WENDQS_IO_SDC={tmp_path / 'io.sdc'}" in command
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(FlowError, match="FLOW_HOME"):
        flow.make_command(tmp_path / "work", tmp_path / "io.sdc", "route", 3)


def test_every_stage_runs_in_order_on_the_cores_it_got(fake_flow, capsys):
    layout, asked = fake_flow
    runs = flow.run_flow(layout, layout.work / "io.sdc")
    expected = [[s.name, str(min(s.threads, 3)), str(min(s.threads, 3))] for s in flow.STAGES]
    assert ran(layout) == expected
    assert asked == [(s.threads, True) for s in flow.STAGES]
    assert [(r.name, r.cores) for r in runs] == [(s.name, min(s.threads, 3)) for s in flow.STAGES]
    assert all(r.wall_s >= 0 and r.cpu_s >= 0 for r in runs)
    out = capsys.readouterr().out
    assert "flow: stage route" in out
    assert "flow: route took" in out and "on 3 cores" in out


def test_single_thread_stages_ask_for_one_core():
    threads = {s.name: s.threads for s in flow.STAGES}
    assert [name for name in threads] == ["synth", "floorplan", "place", "cts", "grt", "route", "finish"]
    assert threads["cts"] == threads["finish"] == threads["synth"] == 1
    assert threads["grt"] > 1 and threads["route"] > 1


def test_failing_stage_ends_the_run(fake_flow, monkeypatch):
    layout, _ = fake_flow
    monkeypatch.setenv("FAIL", "route")
    with pytest.raises(FlowError, match="stage route stopped with status 2"):
        flow.run_flow(layout, layout.work / "io.sdc")
    assert [row[0] for row in ran(layout)] == ["synth", "floorplan", "place", "cts", "grt", "route"]


def test_stage_without_its_product_ends_the_run(fake_flow, monkeypatch):
    layout, _ = fake_flow
    monkeypatch.setenv("EARLY", "cts")
    with pytest.raises(FlowError, match="stage cts ended without 4_cts.odb"):
        flow.run_flow(layout, layout.work / "io.sdc")
    assert [row[0] for row in ran(layout)][-1] == "cts"


def test_finish_needs_both_products(fake_flow, monkeypatch):
    layout, _ = fake_flow
    monkeypatch.setenv("EARLY", "finish")
    with pytest.raises(FlowError, match="stage finish ended without 6_final.odb, 6_final.gds"):
        flow.run_flow(layout, layout.work / "io.sdc")


def test_an_old_product_does_not_count(fake_flow, monkeypatch):
    layout, _ = fake_flow
    layout.results.mkdir(parents=True)
    (layout.results / "4_cts.odb").write_text("old")
    monkeypatch.setenv("EARLY", "cts")
    with pytest.raises(FlowError, match="without 4_cts.odb"):
        flow.run_flow(layout, layout.work / "io.sdc")


# ---------------------------------------------------------------- route hook

def test_route_hook_skips_pin_access_once():
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is needed to read flow/pre_route.tcl"
    script = "\n".join([
        'proc detailed_route { args } { puts "route $args" }',
        f"source {{{flow.ROOT / 'flow' / 'pre_route.tcl'}}}",
        "detailed_route -or_seed 1",
        "detailed_route -or_seed 1",
    ])
    result = subprocess.run([tclsh], input=script, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    calls = [line for line in result.stdout.splitlines() if line.startswith("route ")]
    assert calls == ["route -or_seed 1 -no_pin_access", "route -or_seed 1"]


def test_config_sources_the_route_hook():
    text = flow.CONFIG.read_text()
    assert "export PRE_DETAIL_ROUTE_TCL = $(WENDQS_FLOW_DIR)/pre_route.tcl" in text


# ---------------------------------------------------------------- crossings

CROSSINGS = CASES_DIR / "flow_crossings.v"
CELL_LIBS = ("slow", "sky130_fd_sc_hd__ss_100C_1v60.lib"), ("fast", "sky130_fd_sc_hd__ff_n40C_1v95.lib")
HOLD_PAIRS = {"u_seq.hold -> u_meter.u_clear.rst_n", "u_seq.hold -> u_meter.u_clear.stage"}
EIGHT_NS_PAIRS = {
    "u_seq.window -> u_meter.count_last",
    "u_seq.slip -> u_meter.u_gearbox.word_pre",
    "u_seq.req -> u_meter.u_req.meta",
    "u_seq.state -> u_meter.u_run.meta",
    "u_meter.err0 -> u_seq.pt_err0",
    "u_meter.err1 -> u_seq.pt_err1",
    "u_meter.ones0 -> u_seq.pt_ones0",
    "u_meter.ones1 -> u_seq.pt_ones1",
    "u_meter.frame_run -> u_seq.pt_frame",
    "u_meter.ack -> u_ack.meta",
    "u_meter.ck_toggle -> u_toggle.meta",
}
ROW = re.compile(r"crossings: (\w+)\s+(\S+ -> \S+)\s+(\S+)\s+(\S+)\s+(\S+)")
CLEAR = re.compile(r"crossings: (\w+)\s+hold to the last of (\d+) counters' clears (\S+) ns")


def run_crossings(tmp_path, netlist, corners="slow fast"):
    """OpenSTA on a netlist with the flow's constraints, propagated clocks as
    after the tree, and its crossing report."""
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is needed to time the crossings"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is needed for the cell library"
    lib_dir = f"{os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/lib"
    io_path = tmp_path / "io.sdc"
    io_path.write_text(flow.io_sdc(flow.port_timing([flow.read_lane(SS), flow.read_lane(FF)]), [SS, FF]))
    script = tmp_path / "crossings_test.tcl"
    script.write_text("\n".join([
        "define_corners slow fast",
        *[f"read_liberty -corner {corner} {{{lib_dir}/{name}}}" for corner, name in CELL_LIBS],
        f"read_verilog {{{netlist}}}",
        "link_design wendqs_logic",
        "set ::clock_tree_built 1",
        f"source {{{flow.ROOT / 'flow' / 'constraint.sdc'}}}",
        f"source {{{flow.ROOT / 'flow' / 'crossings.tcl'}}}",
    ]))
    env = dict(os.environ, WENDQS_IO_SDC=str(io_path), REPORTS_DIR=str(tmp_path))
    env.pop("CORNERS", None)
    if corners is not None:
        env["CORNERS"] = corners
    print(f"crossings: timing {netlist.name}")
    return subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], env=env,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def crossings_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("crossings")
    result = run_crossings(folder, CROSSINGS)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = {}
    for line in result.stdout.splitlines():
        match = ROW.match(line.strip())
        if match and match.group(1) != "corner":
            corner, pair = match.group(1), match.group(2)
            rows[corner, pair] = tuple(float(v) for v in match.group(3, 4, 5))
    clears = {m.group(1): (int(m.group(2)), float(m.group(3)))
              for m in map(CLEAR.match, map(str.strip, result.stdout.splitlines())) if m}
    return rows, clears, folder


def test_every_crossing_has_its_bound(crossings_run):
    rows, _, _ = crossings_run
    assert set(rows) == {(c, p) for c in ("slow", "fast") for p in HOLD_PAIRS | EIGHT_NS_PAIRS}
    for (corner, pair), (bound, arrival, slack) in rows.items():
        assert bound == pytest.approx(4.0 if pair in HOLD_PAIRS else 8.0, abs=1e-3), (corner, pair)
        # the slack is the bound less the arrival and a setup or recovery time of the library
        assert 0.1 < arrival < 2.0, (corner, pair)
        assert abs(bound - arrival - slack) < 0.6, (corner, pair)


def test_slow_corner_is_the_slower(crossings_run):
    rows, _, _ = crossings_run
    for pair in HOLD_PAIRS | EIGHT_NS_PAIRS:
        assert rows["fast", pair][1] < 0.8 * rows["slow", pair][1], pair


def test_hold_clear_passes_reset_sync(crossings_run):
    rows, clears, _ = crossings_run
    assert set(clears) == {"slow", "fast"}
    for corner, (counters, spread) in clears.items():
        assert counters == 1
        # beyond hold's path into reset_sync by the clear arc and the clear's net
        hold = rows[corner, "u_seq.hold -> u_meter.u_clear.rst_n"][1]
        assert hold + 0.1 < spread < 8.0, corner
    assert clears["fast"][1] < clears["slow"][1]


def test_report_holds_the_worst_paths(crossings_run):
    _, _, folder = crossings_run
    text = (folder / "6_crossings.rpt").read_text()
    assert text.startswith("corner crossing")
    assert text.count("Startpoint:") == 4
    assert "Path Group: path delay" in text


def planted_netlist(tmp_path, patch_name):
    """A copy of the crossings netlist with a deliberate test bug applied."""
    folder = tmp_path / "planted"
    folder.mkdir()
    shutil.copy(CROSSINGS, folder / CROSSINGS.name)
    subprocess.run(["patch", "-s", "-p0", "-i", str(CASES_DIR / patch_name)], cwd=folder,
                   check=True)
    return folder / CROSSINGS.name


def test_crossing_without_bound_stops_the_report(tmp_path):
    result = run_crossings(tmp_path, planted_netlist(tmp_path, "flow_crossings_unbounded.patch"))
    assert result.returncode != 0
    assert "paths with no bound: u_meter.extra -> u_seq.extra_r" in result.stdout + result.stderr


def test_missing_register_stops_the_constraints(tmp_path):
    result = run_crossings(tmp_path, planted_netlist(tmp_path, "flow_crossings_no_hold.patch"))
    assert result.returncode != 0
    assert "no register matches u_seq.hold$*" in result.stdout + result.stderr


def test_report_needs_the_corners(tmp_path):
    result = run_crossings(tmp_path, CROSSINGS, corners=None)
    assert result.returncode != 0
    assert "CORNERS is not set" in result.stdout + result.stderr
    assert not (tmp_path / "6_crossings.rpt").exists()


def test_config_runs_the_crossing_report():
    text = flow.CONFIG.read_text()
    assert "export POST_FINAL_REPORT_TCL = $(WENDQS_FLOW_DIR)/crossings.tcl" in text
