# wendqs
SHELL := /bin/bash
PY      := .venv/bin/python
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS   := tx_clkgen tx_ser tx_drv pad_esd rx_strobe sampler vref deser
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists channel build test lane lane-short blocks plots codestep clean layout layout-plot \
  map-compare dl-ff reference sampler-corners
all: build

$(PY): pyproject.toml
	python3 -m venv .venv
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $(PY)
setup: $(PY)

# One netlist a leaf.  xschem writes the leaf as a .subckt (top_is_subckt) with
# the kit symbols' junction areas; a run that leaves no .subckt fails.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME}/.xschem"
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "xschem: no subckt for $*"; cat build/xschem/$*.log; exit 1; }
netlists: $(NETLISTS)

channel: $(PY)
	$(PY) -m wendqs.channel --out build/channel

build: setup netlists channel extract liberty

test: build
	$(PY) -m pytest -q tests

# Transistor lane at tt on the logic's codes, through signoff.  signoff sim
# prints only the figures at the end, so the bench's own log is followed
# while it runs.
LANE_LOG = build/signoff/wendqs.sim.lane/spec/lane/tt/command.log
lane: build
	@rm -rf build/signoff/wendqs.sim.lane
	@PYTHONUNBUFFERED=1 signoff sim signoff/wendqs.toml lane --corner tt & sim=$$!; \
	  while [ ! -f $(LANE_LOG) ] && kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	  if [ -f $(LANE_LOG) ]; then tail -n +1 -f --pid=$$sim $(LANE_LOG) & fi; \
	  wait $$sim; rc=$$?; wait; exit $$rc

# The reference deck alone (benches/reference.sp): the machine's speed, which
# CI prints beside its CPU so that runs on different machines compare
reference: setup
	$(PY) -m wendqs.reference run

# Short route (segment A alone) at ss on the transistor lane; outside CI,
# recorded in doc/datasheet.md
lane-short: build
	$(PY) -m wendqs.lane --corner ss --route short

# Block runs, model and training at one corner (CORNER=tt by default)
CORNER ?= tt
blocks: build
	signoff sim signoff/wendqs.toml blocks --corner $(CORNER)

# The sparse delay map beside the full one at one corner: both maps, the
# training on each and the margins at their codes (CORNER=ss by default);
# outside CI, recorded in doc/notes/sparse_delay_map.md
MAP_CORNER ?= ss
map-compare: build
	$(PY) -m wendqs.blocks --corner $(MAP_CORNER) --compare-maps

# The delay line at ff over every code: the step target there and the sparse
# map's error; outside CI, recorded in doc/datasheet.md
dl-ff: build
	$(PY) -m wendqs.dl --corner ff --every-code

clean:
	rm -rf build

# Plots for the docs, each naming its run: the routes' loss, then the eye,
# delay against code, the training trace and the margin scan at ss from this
# tree's last `signoff sim` of lane, dl and blocks at ss
PLOTS_DIR ?= doc/plots
plots: channel
	$(PY) -m wendqs.channel --out build/channel --plot $(PLOTS_DIR)/channel_loss.png
	$(PY) -m wendqs.plots sim $(PLOTS_DIR)

# The same four plots from the build folder that .ci/run leaves in a CI clone:
# make plots-ci RUN=/path/to/clone
.PHONY: plots-ci
plots-ci: setup
	@test -n "$(RUN)" || { echo "plots-ci: name a CI clone, make plots-ci RUN=/path/to/clone"; exit 1; }
	$(PY) -m wendqs.plots ci "$(RUN)" $(PLOTS_DIR)

# Delay-code jumps with the strobe running, whole lane at tt: the sampler
# clocks' narrowest pulses and ck250's shortest period.  Outside CI; recorded
# in doc/design_review.rst (S5).
codestep: build
	$(PY) -m wendqs.codestep --corner tt

# Every leaf block's shortest bench at the crossed corners (ss_cold, ff_hot_low,
# ss_rclow, ff_rchigh), two ngspice runs at once; prints one row a block and
# corner.  Outside CI; results recorded in doc/crossed.md.
.PHONY: crossed
crossed: setup netlists extract
	$(PY) -m wendqs.crossed

# The samplers at the kit's sf and fs corners, each at the slow and the fast
# corner's supply and temperature: the blocks bench's sampler figures and the
# sampler bench's trim on five mismatch samples, two ngspice runs at once.
# Outside CI; results recorded in doc/datasheet.md
.PHONY: sampler-corners
sampler-corners: setup netlists extract
	$(PY) -m wendqs.sampler_corners

# The long route's strobe-to-decision maps at ff and at ff with 1.89 V or
# 1.71 V and 125 C, where the delay line's range is shortest: block runs,
# the model and the training on it, and the measured maps that the logic
# bench takes (tests/cases/maps/lane_*.toml); the delay line's range alone
# at every crossing of supply and temperature with tt, ss and ff; and the
# transistor lane at ff, 1.89 V, 125 C on the codes that the logic found.
# Outside CI; results recorded in doc/datasheet.md
.PHONY: strobe-maps strobe-ranges lane-hot
strobe-maps: setup netlists extract
	$(PY) -m wendqs.strobe_maps
strobe-ranges: setup netlists extract
	$(PY) -m wendqs.strobe_maps --ranges
lane-hot: build
	$(PY) -m wendqs.lane --condition ff_hot

# Training logic (doc/logic.md): the logic bench, the full code-0 phase sweep
# (outside CI, its result recorded in doc/logic.md) and a trace on the
# synthetic ss-like tables (the docs' trace comes from plots-ci)
.PHONY: logic logic-sweep logic-plot
logic: setup
	$(PY) -m wendqs.logic
logic-sweep: setup
	$(PY) -m wendqs.logic --sweep
logic-plot: setup
	$(PY) -m wendqs.logic --plot build/plots/training_trace_synthetic_ss.png

# Delay line layout: Magic draws every cell from layout/delay_line.tcl and
# writes the GDS that signoff/delay_line.toml checks
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
build/layout/delay_line.gds: layout/delay_line.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/delay_line.tcl < /dev/null
layout: build/layout/delay_line.gds

# Capacitance extraction of the drawn delay line: Magic's netlist through
# signoff, then each device's parallel fingers merged; every bench simulates
# this netlist (LVS keeps the hand-written schematic)
.PHONY: extract
extract: build/extracted/delay_line.merged.spice
build/extracted/delay_line.merged.spice: build/layout/delay_line.gds spice/delay_line.sp wendqs/extract.py | $(PY)
	signoff extract signoff/delay_line.toml delay_line -D merged=
	$(PY) -m wendqs.extract build/extracted/delay_line.spice $@

# Picture of the layout for the docs, from the GDS of the last `make layout`
PYTHON_EXE ?= python3
layout-plot: build/layout/delay_line.gds
	$(PYTHON_EXE) layout/plot.py build/layout/delay_line.gds doc/plots/delay_line_layout.png

# Logic through the OpenROAD flow at the slow and fast corners (the flow bench),
# then a picture of the routed block for the docs
FLOW_GDS = build/flow/results/sky130hd/wendqs_logic/base/6_final.gds
.PHONY: flow flow-plot
flow: setup
	$(PY) -m wendqs.flow
	$(MAKE) flow-plot
flow-plot:
	$(PYTHON_EXE) flow/plot.py $(FLOW_GDS) doc/plots/flow_routed.png

# Setup check of the logic after the flow's own synthesis, at the slow corner
# with the flow's constraints and a wire-load estimate; outside CI, recorded in
# doc/notes/logic_slow_corner_timing.md
STA_WORK    = build/sta_synth
STA_NETLIST = build/flow/results/sky130hd/wendqs_logic/sta_synth/1_2_yosys.v
.PHONY: sta-synth
sta-synth: setup
	@test -n "$(FLOW_HOME)" || { echo "sta-synth: FLOW_HOME is not set"; exit 1; }
	@mkdir -p $(STA_WORK)
	$(PY) -c 'import sys; from pathlib import Path; from wendqs import flow; libs = [Path(p) for p in sys.argv[2:]]; \
	  Path(sys.argv[1]).write_text(flow.io_sdc(flow.port_timing([flow.read_lane(p) for p in libs]), libs))' \
	  $(STA_WORK)/io.sdc lib/wendqs_ss.lib lib/wendqs_ff.lib
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk FLOW_VARIANT=sta_synth clean_synth > $(STA_WORK)/synth.log 2>&1
	TMPDIR=/tmp $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk FLOW_VARIANT=sta_synth \
	  WENDQS_IO_SDC=$(CURDIR)/$(STA_WORK)/io.sdc NUM_CORES=3 synth >> $(STA_WORK)/synth.log 2>&1 \
	  || { tail -20 $(STA_WORK)/synth.log; exit 1; }
	set -o pipefail; STA_NETLIST=$(STA_NETLIST) WENDQS_SDC=flow/constraint.sdc WENDQS_IO_SDC=$(STA_WORK)/io.sdc \
	  sta -no_splash -exit flow/sta_synth.tcl | tee $(STA_WORK)/sta.rpt

# Liberty view of the lane macro, one file a corner (doc/datasheet.md,
# "Liberty view"); lib/ holds the committed copies, which must equal these.
# The settings are measured on the whole macro (spice/wendqs_lane.sp), so
# every leaf and the extracted delay line are inputs
.PHONY: liberty liberty-commit
LIBERTY_DEPS := wendqs/liberty.py wendqs/spice.py wendqs/measure.py wendqs/prbs.py $(wildcard benches/liberty/*.sp) \
  spice/wendqs_lane.sp spice/tx.sp spice/rx.sp spice/delay_line.sp $(NETLISTS) \
  build/extracted/delay_line.merged.spice
liberty: build/liberty/wendqs_tt.lib
build/liberty/wendqs_tt.lib: $(LIBERTY_DEPS) | $(PY)
	$(PY) -m wendqs.liberty --out build/liberty
liberty-commit: liberty
	cp build/liberty/wendqs_tt.lib build/liberty/wendqs_ss.lib build/liberty/wendqs_ff.lib build/liberty/wendqs_lane.v lib/
