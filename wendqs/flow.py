"""Logic flow bench."""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from wendqs import cores

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
CASES_DIR = ROOT / "tests" / "cases"
LANE_LIBS = (ROOT / "lib" / "wendqs_ss.lib", ROOT / "lib" / "wendqs_ff.lib")

DESIGN = "wendqs_logic"
PLATFORM = "sky130hd"
VARIANT = "base"
Q_LEAD_LIMIT_NS = -0.25
LANE_CELL = "wendqs_lane"
D_PINS = [f"d{i}" for i in range(8)]
CLOCK_PINS = ["c4", "cw"]               # from the bench clock ck_p; cw is made from c4
Q_PINS = [f"q{i}" for i in range(8)]

TIME_UNITS_NS = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1, "1ns": 1.0, "10ns": 10.0, "1us": 1e3}


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------- Liberty

@dataclass
class Group:
    kind: str
    args: list[str]
    line: int
    attrs: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[str]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def children(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]


_TOKEN = re.compile(r'"(?:[^"\\\n]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def _tokens(text: str, where: str) -> list[tuple[str, int]]:
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    if "/*" in text:
        raise FlowError(f"{where}: unclosed comment")
    found = []
    for number, line in enumerate(text.split("\n"), 1):
        line = re.sub(r"\\\s*$", " ", line)
        position = 0
        for match in _TOKEN.finditer(line):
            gap = line[position:match.start()]
            if gap.strip():
                raise FlowError(f"{where}:{number}: cannot read {gap.strip()!r}")
            found.append((match.group(0), number))
            position = match.end()
        if line[position:].strip():
            raise FlowError(f"{where}:{number}: cannot read {line[position:].strip()!r}")
    return found


def _unquote(token: str) -> str:
    return token[1:-1] if token.startswith('"') else token


def parse_liberty(text: str, where: str = "liberty") -> Group:
    """The library group of a Liberty file, with its attributes and subgroups."""
    tokens = _tokens(text, where)
    position = 0

    def peek() -> tuple[str, int]:
        if position >= len(tokens):
            last = tokens[-1][1] if tokens else 0
            raise FlowError(f"{where}:{last}: file ends inside a statement")
        return tokens[position]

    def take(expected: str | None = None) -> tuple[str, int]:
        nonlocal position
        token = peek()
        if expected is not None and token[0] != expected:
            raise FlowError(f"{where}:{token[1]}: expected {expected!r}, found {token[0]!r}")
        position += 1
        return token

    def statements(group: Group) -> None:
        while peek()[0] != "}":
            name, line = take()
            if name in "{}();:,":
                raise FlowError(f"{where}:{line}: unexpected {name!r}")
            mark = take()[0]
            if mark == ":":
                value = []
                while peek()[0] != ";":
                    if peek()[0] in "{}":
                        raise FlowError(f"{where}:{line}: attribute {name} has no ';'")
                    value.append(_unquote(take()[0]))
                take(";")
                if not value:
                    raise FlowError(f"{where}:{line}: attribute {name} has no value")
                group.attrs[name] = " ".join(value)
            elif mark == "(":
                args = []
                while peek()[0] != ")":
                    token = take()[0]
                    if token != ",":
                        args.append(_unquote(token))
                take(")")
                if peek()[0] == "{":
                    take("{")
                    child = Group(name, args, line)
                    statements(child)
                    take("}")
                    group.groups.append(child)
                else:
                    take(";")
                    group.complex[name] = args
            else:
                raise FlowError(f"{where}:{line}: expected ':' or '(' after {name}, found {mark!r}")

    root = Group("file", [], 0)
    if not tokens:
        raise FlowError(f"{where}: empty file")
    tokens.append(("}", tokens[-1][1]))
    statements(root)
    if position != len(tokens) - 1:
        raise FlowError(f"{where}:{tokens[position][1]}: unmatched '}}'")
    libraries = root.children("library")
    if len(libraries) != 1 or len(root.groups) != 1 or root.attrs or root.complex:
        raise FlowError(f"{where}: expected exactly one library group at the top")
    return libraries[0]


def _table(group: Group, where: str) -> list[float]:
    if "values" not in group.complex:
        raise FlowError(f"{where}:{group.line}: {group.kind} has no values")
    rows = group.complex["values"]
    if not rows:
        raise FlowError(f"{where}:{group.line}: {group.kind} has empty values")
    numbers, width = [], None
    for row in rows:
        fields = [f.strip() for f in row.split(",")]
        if width is not None and len(fields) != width:
            raise FlowError(f"{where}:{group.line}: {group.kind} rows differ in length")
        width = len(fields)
        for text in fields:
            try:
                value = float(text)
            except ValueError:
                raise FlowError(f"{where}:{group.line}: {group.kind} value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise FlowError(f"{where}:{group.line}: {group.kind} value {text!r} is not finite")
            numbers.append(value)
    return numbers


def _arc(pin: Group, related: str, kind: str, tables: tuple[str, ...], where: str) -> list[float]:
    arcs = [t for t in pin.children("timing")
            if t.attrs.get("related_pin") == related and t.attrs.get("timing_type") == kind]
    if not arcs:
        raise FlowError(f"{where}: pin {pin.args[0]} has no {kind} timing group related to {related}")
    if len(arcs) > 1:
        raise FlowError(f"{where}: pin {pin.args[0]} has {len(arcs)} {kind} timing groups related to {related}")
    values = []
    for name in tables:
        found = arcs[0].children(name)
        if len(found) != 1:
            raise FlowError(f"{where}:{arcs[0].line}: pin {pin.args[0]} {kind} needs one {name}, found {len(found)}")
        values += _table(found[0], where)
    return values


@dataclass
class LaneView:
    path: Path
    library: str
    setup_ns: dict[str, float]              # largest setup of each d pin to c4's rise
    hold_ns: dict[str, float]               # largest hold of each d pin
    clock_to_q_ns: dict[str, tuple[float, float]]   # least and most of each q pin after ck250's fall
    q_earliest_ns: float                    # earliest crossing of any q after ck250's fall
    cw_lag_ns: tuple[float, float]          # least and most of cw's rise after c4's, load by load


def read_lane(path: Path) -> LaneView:
    """The d and q pin timing of the lane macro from one corner's Liberty view."""
    path = Path(path)
    where = str(path)
    if not path.is_file():
        raise FlowError(f"{where}: no such Liberty file")
    library = parse_liberty(path.read_text(), where)
    unit = library.attrs.get("time_unit", "").replace(" ", "").lower()
    if unit not in TIME_UNITS_NS:
        raise FlowError(f"{where}: time_unit {library.attrs.get('time_unit')!r} is missing or not known")
    scale = TIME_UNITS_NS[unit]
    cells = [c for c in library.children("cell") if c.args == [LANE_CELL]]
    if len(cells) != 1:
        raise FlowError(f"{where}: expected one cell {LANE_CELL}, found {len(cells)}")
    pins = {}
    for pin in cells[0].children("pin"):
        if len(pin.args) != 1:
            raise FlowError(f"{where}:{pin.line}: pin group with {len(pin.args)} names")
        pins[pin.args[0]] = pin
    missing = [p for p in D_PINS + Q_PINS + CLOCK_PINS if p not in pins]
    if missing:
        raise FlowError(f"{where}: cell {LANE_CELL} has no pin {', '.join(missing)}")

    constraints = ("rise_constraint", "fall_constraint")
    setup = {p: scale * max(_arc(pins[p], "c4", "setup_rising", constraints, where)) for p in D_PINS}
    hold = {p: scale * max(_arc(pins[p], "c4", "hold_rising", constraints, where)) for p in D_PINS}
    clock_to_q = {}
    for p in Q_PINS:
        delays = [scale * v for v in _arc(pins[p], "ck250", "falling_edge", ("cell_rise", "cell_fall"), where)]
        # q may change a little before the loaded ck250 pin falls (both come
        # from the deserialiser's own clock); a larger lead is a misread arc
        if min(delays) < Q_LEAD_LIMIT_NS:
            raise FlowError(f"{where}: pin {p} has a clock-to-output delay of {min(delays)} ns")
        clock_to_q[p] = (min(delays), max(delays))
    # q7 can cross before its settled edge (the macro's word latch passes S1's earlier bit
    # first), so the view gives the earliest crossing of any q apart from its tables
    if "q_earliest_delay" not in cells[0].attrs:
        raise FlowError(f"{where}: cell {LANE_CELL} has no q_earliest_delay")
    q_earliest = scale * _number(cells[0].attrs["q_earliest_delay"], f"{where}: q_earliest_delay")
    if q_earliest < Q_LEAD_LIMIT_NS:
        raise FlowError(f"{where}: q_earliest_delay is {q_earliest} ns")
    if q_earliest > max(hi for _, hi in clock_to_q.values()):
        raise FlowError(f"{where}: q_earliest_delay {q_earliest} ns is later than every q's latest edge")
    # cw toggles on c4's rise, so it rises after c4 at every load; a lead is a misread arc
    c4 = _arc(pins["c4"], "ck_p", "rising_edge", ("cell_rise",), where)
    cw = _arc(pins["cw"], "ck_p", "rising_edge", ("cell_rise",), where)
    if len(c4) != len(cw):
        raise FlowError(f"{where}: the cell_rise tables of c4 and cw differ in size")
    lag = [scale * (b - a) for a, b in zip(c4, cw)]
    if min(lag) < 0:
        raise FlowError(f"{where}: cw rises {-min(lag):.4f} ns before c4, which makes it")
    return LaneView(path, library.args[0] if library.args else "", setup, hold, clock_to_q,
                    q_earliest, (min(lag), max(lag)))


@dataclass
class PortTiming:
    setup_ns: float
    setup_from: str
    hold_ns: float
    hold_from: str
    clock_to_q_max_ns: float
    max_from: str
    clock_to_q_min_ns: float
    min_from: str
    cw_lag_min_ns: float
    cw_lag_max_ns: float


def port_timing(views: list[LaneView]) -> PortTiming:
    """The worst of every corner: largest setup and hold, widest clock-to-output range."""
    if len(views) != 2:
        raise FlowError(f"expected the lane's ss and ff views, given {len(views)}")
    if views[0].library == views[1].library:
        raise FlowError(f"{views[0].path} and {views[1].path} are both library {views[0].library!r}")

    def worst(values, pick):
        return pick(values, key=lambda item: item[0])

    setup = worst([(max(v.setup_ns.values()), v.path.name) for v in views], max)
    hold = worst([(max(v.hold_ns.values()), v.path.name) for v in views], max)
    latest = worst([(max(t[1] for t in v.clock_to_q_ns.values()), v.path.name) for v in views], max)
    earliest = worst([(min(v.q_earliest_ns, *(t[0] for t in v.clock_to_q_ns.values())), v.path.name)
                      for v in views], min)
    return PortTiming(setup[0], setup[1], hold[0], hold[1], latest[0], latest[1], earliest[0], earliest[1],
                      min(v.cw_lag_ns[0] for v in views), max(v.cw_lag_ns[1] for v in views))


def io_sdc(timing: PortTiming, sources: list[Path]) -> str:
    names = " and ".join(Path(s).name for s in sources)
    return "\n".join([
        f"# Written by wendqs.flow from {names}",
        "",
        "# d is captured by the serialiser on c4's rise (the clk250 port)",
        f"# setup {timing.setup_ns:.4f} ns ({timing.setup_from}), hold {timing.hold_ns:.4f} ns ({timing.hold_from})",
        f"set_output_delay -clock clk250 -max {timing.setup_ns:.4f} [get_ports {{d[*]}}]",
        f"set_output_delay -clock clk250 -min {-timing.hold_ns:.4f} [get_ports {{d[*]}}]",
        "",
        "# q leaves the deserialiser after ck250's fall",
        f"# clock to output {timing.clock_to_q_min_ns:.4f} ns ({timing.min_from}) "
        f"to {timing.clock_to_q_max_ns:.4f} ns ({timing.max_from})",
        f"set_input_delay -clock ck250 -clock_fall -max {timing.clock_to_q_max_ns:.4f} [get_ports {{q[*]}}]",
        f"set_input_delay -clock ck250 -clock_fall -min {timing.clock_to_q_min_ns:.4f} [get_ports {{q[*]}}]",
        "",
        "# cw rises at every second rise of c4 (the clk250 port), after it by the",
        "# difference of their delays from the bench clock",
        f"set_clock_latency -source -min {timing.cw_lag_min_ns:.4f} [get_clocks cw]",
        f"set_clock_latency -source -max {timing.cw_lag_max_ns:.4f} [get_clocks cw]",
        "",
    ])


# ---------------------------------------------------------------- reports

def _number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not finite")
    return value


def report_sections(text: str) -> list[tuple[str, str]]:
    """The (title, body) pairs of a report_metrics file."""
    sections = []
    for chunk in re.split(r"^={20,}[ \t]*\n", text, flags=re.M)[1:]:
        parts = re.split(r"^-{20,}[ \t]*\n", chunk, maxsplit=1, flags=re.M)
        title = parts[0].strip()
        sections.append((title, parts[1] if len(parts) == 2 else ""))
    return sections


def _one_section(sections: list[tuple[str, str]], name: str, where: str) -> str:
    found = [body for title, body in sections if title.endswith(" " + name)]
    if len(found) != 1:
        raise FlowError(f"{where}: expected one {name} section, found {len(found)}")
    return found[0]


def read_final_report(path: Path) -> tuple[float, float]:
    """Worst setup slack and worst hold slack (ns) from the final stage's report.

    Setup is the 'worst slack max' line; hold is the least slack of the
    min-delay paths (one per path group), since the report gives no
    'worst slack min' line for hold.
    """
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no final report")
    sections = report_sections(path.read_text())

    worst = {}
    for line in _one_section(sections, "report_worst_slack", str(path)).splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*worst slack (max|min) (\S+)\s*", line)
        if not match:
            raise FlowError(f"{path}: cannot read {line.strip()!r} in report_worst_slack")
        if match.group(1) in worst:
            raise FlowError(f"{path}: worst slack {match.group(1)} given twice")
        worst[match.group(1)] = _number(match.group(2), f"{path}: worst slack {match.group(1)}")
    if "max" not in worst:
        raise FlowError(f"{path}: no worst slack max in report_worst_slack")

    slacks = []
    for line in _one_section(sections, "report_checks -path_delay min", str(path)).splitlines():
        if "slack" not in line:
            continue
        match = re.fullmatch(r"\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*", line)
        if not match:
            raise FlowError(f"{path}: cannot read {line.strip()!r} in report_checks -path_delay min")
        value = _number(match.group(1), f"{path}: hold slack")
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FlowError(f"{path}: hold slack {value} marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise FlowError(f"{path}: no path in report_checks -path_delay min")
    hold = min(slacks)
    if "min" in worst and abs(worst["min"] - hold) > 0.006:
        raise FlowError(f"{path}: worst slack min {worst['min']} differs from the min paths' {hold}")
    return worst["max"], hold


def read_drc_report(path: Path) -> int:
    """Violations listed in the detailed router's DRC report."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no router DRC report")
    kinds, boxes = 0, 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if text.startswith("violation type:"):
            kinds += 1
        elif re.match(r"bbox = \( *\S+, *\S+ *\) - \( *\S+, *\S+ *\) on Layer \S+", text):
            boxes += 1
        elif text and not text.startswith(("srcs:", "congestion information:", "comment:")):
            raise FlowError(f"{path}:{number}: cannot read {text!r}")
    if kinds != boxes:
        raise FlowError(f"{path}: {kinds} violation types but {boxes} boxes")
    return kinds


def read_metrics(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no metrics file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: metrics are not an object")
    return metrics


def metric(metrics: dict, key: str, where: str) -> float:
    if key not in metrics:
        raise FlowError(f"{where}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{where}: metric {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise FlowError(f"{where}: metric {key} is {value}")
    return value


# ---------------------------------------------------------------- flow

@dataclass
class Layout:
    work: Path

    def _folder(self, kind: str) -> Path:
        return self.work / kind / PLATFORM / DESIGN / VARIANT

    @property
    def results(self) -> Path:
        return self._folder("results")

    @property
    def reports(self) -> Path:
        return self._folder("reports")

    @property
    def logs(self) -> Path:
        return self._folder("logs")

    @property
    def objects(self) -> Path:
        return self._folder("objects")


@dataclass(frozen=True)
class Stage:
    name: str
    threads: int
    products: tuple[str, ...]


# Pin access (in grt) and the detailed router take up to four threads. More
# threads cost CPU on this machine (pin access took 365 s on one thread, 81 s
# wall and 320 CPU s on four, 58 s wall and 419 CPU s on eight). Placement
# runs on one thread, because its resizer and congestion passes leave the
# others idle (two threads took the same wall time and 45 % more CPU).
STAGES = (
    Stage("synth", 1, ("1_synth.odb",)),
    Stage("floorplan", 1, ("2_floorplan.odb",)),
    Stage("place", 1, ("3_place.odb",)),
    Stage("cts", 1, ("4_cts.odb",)),
    Stage("grt", 4, ("5_1_grt.odb",)),
    Stage("route", 4, ("5_route.odb",)),
    Stage("finish", 1, ("6_final.odb", "6_final.gds")),
)


@dataclass
class StageRun:
    name: str
    cores: int
    wall_s: float
    cpu_s: float


def _children_cpu() -> float:
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def make_command(work: Path, io_path: Path, target: str, threads: int) -> list[str]:
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set or holds no Makefile")
    return ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"WENDQS_IO_SDC={io_path}", f"NUM_CORES={threads}", target]


def run_stage(layout: Layout, io_path: Path, stage: Stage, log) -> StageRun:
    """One make target on the cores taken from the pool for it.  A
    multi-threaded stage waits at the head of the pool's queue until it holds
    all its cores, so that it runs on its threads on a busy machine."""
    with cores.take(stage.threads, whole=True) as got:
        command = make_command(layout.work, io_path, stage.name, got)
        print(f"flow: {stage.name} on {got} of {stage.threads} cores: " + " ".join(command), flush=True)
        log.write(f"flow: {' '.join(command)}\n")
        log.flush()

        # OMP_NUM_THREADS follows the cores held, because the sign-off run sets it to 1
        env = dict(os.environ, TMPDIR="/tmp", OMP_NUM_THREADS=str(got))
        start, cpu = time.monotonic(), _children_cpu()
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            step = re.match(r"Running (\S+), stage (\S+)", line)
            if step:
                print(f"flow: stage {step.group(2)}", flush=True)
        code = process.wait()
        log.flush()
        run = StageRun(stage.name, got, time.monotonic() - start, _children_cpu() - cpu)

    if code != 0:
        tail = "".join(Path(log.name).read_text().splitlines(keepends=True)[-30:])
        raise FlowError(f"stage {stage.name} stopped with status {code} (log {log.name}):\n{tail}")
    missing = [name for name in stage.products if not (layout.results / name).is_file()]
    if missing:
        raise FlowError(f"stage {stage.name} ended without {', '.join(missing)}")
    print(f"flow: {stage.name} took {run.wall_s:.0f} s wall, {run.cpu_s:.0f} s CPU on {got} cores", flush=True)
    return run


def run_flow(layout: Layout, io_path: Path, stages: tuple[Stage, ...] = STAGES) -> list[StageRun]:
    """Run the flow from a clean start to the final stage, one make target at a time."""
    for folder in (layout.results, layout.reports, layout.logs, layout.objects):
        shutil.rmtree(folder, ignore_errors=True)
    layout.work.mkdir(parents=True, exist_ok=True)
    runs = []
    with open(layout.work / "flow.log", "w") as log:
        for stage in stages:
            runs.append(run_stage(layout, io_path, stage, log))
    return runs


@dataclass
class Figures:
    violations: int
    setup_slack_ns: float
    hold_slack_ns: float
    cells: int


def read_figures(layout: Layout) -> Figures:
    """The bench's figures from the final stage's reports, cross-checked with its metrics."""
    setup, hold = read_final_report(layout.reports / "6_finish.rpt")
    routing = read_drc_report(layout.reports / "5_route_drc.rpt")

    route_json = layout.logs / "5_2_route.json"
    route_metrics = read_metrics(route_json)
    counted = metric(route_metrics, "detailedroute__route__drc_errors", str(route_json))
    if counted != routing:
        raise FlowError(f"the router's report lists {routing} violations and its metrics {counted:g}")

    # Later stages run check_placement again, and it stops the flow on a violation
    place_json = layout.logs / "3_5_place_dp.json"
    placement = int(metric(read_metrics(place_json), "detailedplace__design__violations", str(place_json)))

    finish_json = layout.logs / "6_report.json"
    finish = read_metrics(finish_json)
    # The report rounds to 10 ps, so take the metrics' figures once they agree with it
    slack = {}
    for key, value in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        slack[key] = metric(finish, key, str(finish_json))
        if abs(slack[key] - value) > 0.006:
            raise FlowError(f"{finish_json}: {key} = {slack[key]} disagrees with 6_finish.rpt ({value})")
    cells = int(metric(finish, "finish__design__instance__count__stdcell", str(finish_json)))
    return Figures(routing + placement, slack["finish__timing__setup__ws"],
                   slack["finish__timing__hold__ws"], cells)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m wendqs.flow",
                                     description="The logic through the OpenROAD flow: prints violations and slack.")
    parser.add_argument("--liberty", nargs="+", type=Path, default=list(LANE_LIBS), metavar="LIB",
                        help="the lane's Liberty views, one a corner (default lib/wendqs_ss.lib lib/wendqs_ff.lib)")
    parser.add_argument("--work", type=Path, default=WORK, help="the flow's work folder (build/flow)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run, run nothing")
    args = parser.parse_args(argv)
    layout = Layout(args.work.resolve())

    try:
        if not args.reports_only:
            views = [read_lane(path) for path in args.liberty]
            timing = port_timing(views)
            io_path = layout.work / "io.sdc"
            layout.work.mkdir(parents=True, exist_ok=True)
            io_path.write_text(io_sdc(timing, args.liberty))
            print(f"flow: d setup {timing.setup_ns:.4f} ns ({timing.setup_from}), "
                  f"hold {timing.hold_ns:.4f} ns ({timing.hold_from})")
            print(f"flow: q after ck250's fall {timing.clock_to_q_min_ns:.4f} ns ({timing.min_from}) "
                  f"to {timing.clock_to_q_max_ns:.4f} ns ({timing.max_from})")
            print(f"flow: wrote {io_path}", flush=True)

            start, cpu = time.monotonic(), _children_cpu()
            runs = run_flow(layout, io_path)
            print(f"flow: {'stage':<10} {'cores':>5} {'wall s':>7} {'CPU s':>7}")
            for run in runs:
                print(f"flow: {run.name:<10} {run.cores:>5} {run.wall_s:>7.0f} {run.cpu_s:>7.0f}")
            print(f"flow: finished in {time.monotonic() - start:.0f} s wall, "
                  f"{_children_cpu() - cpu:.0f} s CPU", flush=True)

        figures = read_figures(layout)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"cells = {figures.cells}")
    print(f"violations = {figures.violations}")
    print(f"setup_slack_ns = {figures.setup_slack_ns:.4f}")
    print(f"hold_slack_ns = {figures.hold_slack_ns:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
