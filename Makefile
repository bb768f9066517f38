PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
# abc hangs under a long TMPDIR.
export TMPDIR := /tmp

.PHONY: all setup test check clean stimulus netlists layout rules doc-layout

all: setup netlists ctrl stimulus layout

# PYTHON PACKAGES
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# The sign-off's last line is its verdict. Only SIGNOFF PASS is signed off.
# Each drawn block's own configuration runs first, then the core's, since the
# macro simulates the blocks that they extract.
check: all test rules
	for block in $(BLOCKS) core; do signoff run signoff/dav8t_$$block.toml || exit 1; done
	signoff run signoff/dav8t.toml

clean:
	rm -rf build

# ARRAY NETLISTS
# Committed, and typed out again here so that a stale copy shows in git diff.
netlists:
	$(PYTHON) spice/gen_array.py

# LAYOUT
# One script a block, and the core from the drawn blocks. Every drawn block
# also passes the project's own rule script.
BLOCKS = array decoder precharge sense write_driver
LAYOUT_COMMON = layout/tech.py layout/floorplan.py
BLOCK_GDS = $(BLOCKS:%=build/layout/dav8t_%.gds)
CORE_GDS = build/layout/dav8t_core.gds

layout: $(BLOCK_GDS) $(CORE_GDS)

build/layout/dav8t_%.gds: layout/draw_%.py $(LAYOUT_COMMON)
	$(KLAYOUT_PYTHON) $< $@

$(CORE_GDS): layout/draw_core.py $(BLOCKS:%=layout/draw_%.py) $(LAYOUT_COMMON)
	$(KLAYOUT_PYTHON) layout/draw_core.py $@

rules: $(BLOCK_GDS) $(CORE_GDS)
	for block in $(BLOCKS) core; do \
		echo "rules: dav8t_$$block"; \
		$(PYTHON) layout/rules.py build/layout/dav8t_$$block.gds --top dav8t_$$block || exit 1; \
	done

doc-layout: build/layout/dav8t_array.gds $(CORE_GDS)
	$(KLAYOUT_PYTHON) layout/draw_array.py $< --png doc
	$(KLAYOUT_PYTHON) layout/draw_core.py $(CORE_GDS) --png doc

# STIMULUS
STIMULI = macro_rw power access standby keeper_hold edge_race reset_write

stimulus: $(STIMULI:%=build/stim/%.inc)

build/stim/%.inc: dav8t/stimulus.py
	$(PYTHON) -m dav8t.stimulus $* $@

# FLOW
# The controller through the kit's stock ORFS flow, which the script then
# times at the slow and fast corners. About 80 s on 3 cores.
FLOW_CORES ?= 3
FLOW_ODB = build/flow/results/ihp-sg13g2/dav8t_ctrl/base/6_final.odb
FLOW_SPEF = $(dir $(FLOW_ODB))6_final.spef
FLOW_SOURCES = rtl/dav8t_ctrl.sv flow/config.mk flow/dav8t_ctrl.sdc flow/preserve_cells.tcl \
	flow/cts_pre.tcl flow/cts_post.tcl flow/time_ctrl.tcl flow/run_flow.sh

.PHONY: flow

flow: $(FLOW_ODB)

$(FLOW_ODB): $(FLOW_SOURCES)
	NUM_CORES=$(FLOW_CORES) flow/run_flow.sh || { rm -f $@; exit 1; }

# CONTROLLER
# The transistor runs take the routed netlist. The synthesised one serves the
# gate-level reset test, and its synthesis checks the hand-placed cells.
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_BUILD = build/ctrl

KIT_VERILOG = $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
MODEL ?= model/dav8t.sv
MODEL_INCLUDE ?= model/tt

.PHONY: ctrl ctrl-reset ctrl-reset-gates ctrl-bench ctrl-bench-gates controller

ctrl: $(CTRL_BUILD)/dav8t_ctrl.spice $(CTRL_BUILD)/dav8t_ctrl.v

$(CTRL_BUILD)/dav8t_ctrl.v: rtl/dav8t_ctrl.sv flow/synth_ctrl.tcl
	mkdir -p $(CTRL_BUILD)
	yosys -q -l $(CTRL_BUILD)/synth.log -p 'tcl flow/synth_ctrl.tcl $@'

$(CTRL_BUILD)/dav8t_ctrl.spice: $(FLOW_ODB) flow/write_ctrl_cdl.tcl dav8t/spef_caps.py
	mkdir -p $(CTRL_BUILD)
	CTRL_ODB=$(FLOW_ODB) CTRL_NETLIST=$@ openroad -no_init -no_splash -exit -threads 1 \
		flow/write_ctrl_cdl.tcl > $(CTRL_BUILD)/write_cdl.log 2>&1 \
		|| { cat $(CTRL_BUILD)/write_cdl.log; rm -f $@; exit 1; }
	$(PYTHON) -m dav8t.spef_caps $(FLOW_SPEF) $@ || { rm -f $@; exit 1; }

ctrl-reset:
	mkdir -p $(CTRL_BUILD)
	iverilog -g2012 -o $(CTRL_BUILD)/reset_tb.vvp tb/dav8t_ctrl_reset_tb.sv rtl/dav8t_ctrl.sv
	vvp -n $(CTRL_BUILD)/reset_tb.vvp

# The kit's models draw a page of warnings about specify paths that Icarus
# does not time, so they go to a log, which is printed if the build fails.
ctrl-reset-gates: $(CTRL_BUILD)/dav8t_ctrl.v
	iverilog -g2012 -o $(CTRL_BUILD)/reset_gates_tb.vvp tb/dav8t_ctrl_reset_tb.sv $< \
		$(KIT_VERILOG) 2> $(CTRL_BUILD)/reset_gates_iverilog.log || { cat $(CTRL_BUILD)/reset_gates_iverilog.log; exit 1; }
	vvp -n $(CTRL_BUILD)/reset_gates_tb.vvp

# The bench around the macro model, on the RTL and on the gate netlist.
ctrl-bench:
	mkdir -p $(CTRL_BUILD)
	iverilog -g2012 -I $(MODEL_INCLUDE) -o $(CTRL_BUILD)/bench_tb.vvp tb/dav8t_tb.sv $(MODEL) rtl/dav8t_ctrl.sv
	vvp -n $(CTRL_BUILD)/bench_tb.vvp

ctrl-bench-gates: $(CTRL_BUILD)/dav8t_ctrl.v
	iverilog -g2012 -I $(MODEL_INCLUDE) -o $(CTRL_BUILD)/bench_gates_tb.vvp tb/dav8t_tb.sv $(MODEL) $< \
		$(KIT_VERILOG) 2> $(CTRL_BUILD)/bench_gates_iverilog.log || { cat $(CTRL_BUILD)/bench_gates_iverilog.log; exit 1; }
	vvp -n $(CTRL_BUILD)/bench_gates_tb.vvp

# The controller bench of the sign-off. Each run writes its own log, and
# only the sums are printed as figures, so that no count is judged twice.
CTRL_RUNS = reset reset-gates bench bench-gates

controller:
	mkdir -p $(CTRL_BUILD)
	for run in $(CTRL_RUNS); do \
	  $(MAKE) -s ctrl-$$run > $(CTRL_BUILD)/$$run.log 2>&1 || { cat $(CTRL_BUILD)/$$run.log; exit 1; }; \
	done
	grep -e checked -e FAIL -e 'cut by reset' $(CTRL_BUILD)/bench.log $(CTRL_BUILD)/bench-gates.log
	$(PYTHON) -m dav8t.logic_counts \
	  --count failures $(CTRL_BUILD)/bench.log $(CTRL_BUILD)/bench-gates.log \
	  --count unknown_outputs $(CTRL_RUNS:%=$(CTRL_BUILD)/%.log)

.PHONY: clock-sweep crossings plots

# CLOCK SWEEP
# Random reads and writes at a 50% clock, at ss (1.08 V, -40 C) and at tt,
# and with one phase shortened and the other at 5 ns. Each point is
# CORNER:HIGH:LOW in ns. signoff copies the stimulus into each run's deck as
# the run starts, so the next point's stimulus is written only once the deck
# is there. Each point keeps its own folder and log under build/sweep/, and
# dav8t.sweep tabulates every log, failures and runs without a figure too,
# with the highest stray wordline of each run. About 13 CPU minutes a point
# at ss and 8 at tt; outside CI.
SWEEP_POINTS ?= ss:2.5:2.5 ss:2:2 ss:1.75:1.75 ss:1.5:1.5 ss:5:1.5 ss:5:1.25 ss:1:5 \
	tt:1.5:1.5 tt:1.25:1.25 tt:1:1 tt:0.75:0.75 tt:5:1 tt:5:0.75 tt:0.5:5
SWEEP_CORES ?= 2

clock-sweep: SHELL := /bin/bash
clock-sweep: all
	mkdir -p build/sweep
	for point in $(SWEEP_POINTS); do \
	  IFS=: read -r corner high low <<< "$$point"; \
	  name=$${corner}_high_$${high}_low_$${low}; \
	  while [ "$$(jobs -rp | wc -l)" -ge $(SWEEP_CORES) ]; do wait -n; done; \
	  DAV8T_HIGH_NS=$$high DAV8T_LOW_NS=$$low $(PYTHON) -m dav8t.stimulus clock_sweep build/stim/clock_sweep.inc || exit 1; \
	  rm -rf build/sweep/$$name; \
	  DAV8T_HIGH_NS=$$high DAV8T_LOW_NS=$$low signoff sim signoff/dav8t.toml clock_sweep --corner $$corner \
	    --out build/sweep/$$name -j 1 > build/sweep/$$name.log 2>&1 & \
	  polls=0; until [ -f build/sweep/$$name/spec/clock_sweep/$$corner/run.sp ]; do \
	    polls=$$((polls + 1)); [ $$polls -le 150 ] || { echo "no deck for $$name"; exit 1; }; sleep 2; done; \
	done; wait
	$(PYTHON) -m dav8t.sweep build/sweep | tee build/sweep/summary.rst

# DATASHEET CURVES
# Read access against supply at tt and against temperature at tt and ss, and
# at ff and fs for the datasheet's access table, standby leakage against
# temperature at ff, and the bitcell's read SNM and write margin over 50
# mismatch samples at every corner, each run kept under build/plots/. The
# supply points also run at -40 and 85 C, the temperatures of read_access.
# About 190 CPU minutes, 50 minutes on 7 cores; outside CI.
# PLOT_NOTE names the commit in the titles.
PLOT_NOTE ?= commit $(shell git rev-parse --short HEAD 2>/dev/null)

plots: all
	rm -rf build/plots
	mkdir -p build/plots
	signoff sim signoff/dav8t.toml access --corner tt --at vdd=1.08,1.2,1.32 \
	  --out build/plots/access/tt_vdd -j 1 > build/plots/access_tt_vdd.log 2>&1 & \
	signoff sim signoff/dav8t.toml access --corner tt --at temp=-40,85 \
	  --out build/plots/access/tt_temp -j 1 > build/plots/access_tt_temp.log 2>&1 & \
	signoff sim signoff/dav8t.toml access --corner ss --at temp=-40,27,85 \
	  --out build/plots/access/ss_temp -j 1 > build/plots/access_ss_temp.log 2>&1 & \
	signoff sim signoff/dav8t.toml access --corner ff,fs \
	  --out build/plots/access/fast -j 1 > build/plots/access_fast.log 2>&1 & \
	signoff sim signoff/dav8t.toml standby --corner ff --at vdd=1.2 --at temp=-40,27,85 \
	  --out build/plots/standby/ff -j 2 > build/plots/standby_ff.log 2>&1 & \
	signoff sim signoff/dav8t.toml bitcell --corner tt,ss,ff,sf,fs --at vdd=1.08 --samples 50 \
	  --out build/plots/bitcell/all -j 1 > build/plots/bitcell.log 2>&1 & \
	wait
	$(PYTHON) -m dav8t.plots --runs build/plots --out doc --note "$(PLOT_NOTE)"

# CROSSINGS
# Each block's shortest bench once at the crossings of the specification's
# ranges: slow and cold (ss 1.08 V -40 C), fast and hot at low supply (ff and
# fs 1.08 V 85 C) and fast and cold at high supply (ff 1.32 V -40 C). The
# design has no kit resistor or capacitor, so there is no crossing of passives
# against transistors. Outside CI; each folder keeps its spec/table.md.
CROSSING_BENCHES = ion_ioff decoder edge_race
CROSSING_SAMPLED = bitcell read_path
CROSSING_SAMPLES ?= 5
CROSSING_CORES ?= 2

# signoff sim samples every bench that it is given, so the benches without a
# mismatch row run apart, with no samples.
crossings: all
	mkdir -p build/crossings
	signoff sim signoff/dav8t.toml $(CROSSING_BENCHES) --corner ss --samples 0 \
	  --out build/crossings/ss_1v08_m40 -j $(CROSSING_CORES) > build/crossings/ss_1v08_m40.log 2>&1 & \
	signoff sim signoff/dav8t.toml $(CROSSING_SAMPLED) --corner ss --samples $(CROSSING_SAMPLES) \
	  --out build/crossings/ss_1v08_m40_sampled -j $(CROSSING_CORES) > build/crossings/ss_1v08_m40_sampled.log 2>&1 & \
	signoff sim signoff/dav8t.toml $(CROSSING_BENCHES) --corner ff,fs --at vdd=1.08 --at temp=85 --samples 0 \
	  --out build/crossings/fast_1v08_85 -j $(CROSSING_CORES) > build/crossings/fast_1v08_85.log 2>&1 & \
	signoff sim signoff/dav8t.toml $(CROSSING_SAMPLED) --corner ff,fs --at vdd=1.08 --at temp=85 --samples $(CROSSING_SAMPLES) \
	  --out build/crossings/fast_1v08_85_sampled -j $(CROSSING_CORES) > build/crossings/fast_1v08_85_sampled.log 2>&1 & \
	signoff sim signoff/dav8t.toml $(CROSSING_BENCHES) --corner ff --at vdd=1.32 --at temp=-40 --samples 0 \
	  --out build/crossings/ff_1v32_m40 -j $(CROSSING_CORES) > build/crossings/ff_1v32_m40.log 2>&1 & \
	signoff sim signoff/dav8t.toml $(CROSSING_SAMPLED) --corner ff --at vdd=1.32 --at temp=-40 --samples $(CROSSING_SAMPLES) \
	  --out build/crossings/ff_1v32_m40_sampled -j $(CROSSING_CORES) > build/crossings/ff_1v32_m40_sampled.log 2>&1 & \
	signoff sim signoff/dav8t_array.toml array_rbl --corner ss --out build/crossings/array_ss_1v08_m40 -j 1 \
	  > build/crossings/array_ss_1v08_m40.log 2>&1 & \
	signoff sim signoff/dav8t_array.toml array_rbl --corner ff --at vdd=1.08 --at temp=85 \
	  --out build/crossings/array_ff_1v08_85 -j 1 > build/crossings/array_ff_1v08_85.log 2>&1 & \
	signoff sim signoff/dav8t_array.toml array_rbl --corner ff --at vdd=1.32 --at temp=-40 \
	  --out build/crossings/array_ff_1v32_m40 -j 1 > build/crossings/array_ff_1v32_m40.log 2>&1 & \
	wait
	grep -h "^row" build/crossings/*.log

# MODEL
# The model bench at tt writes the parameter file in its run folder.
# make model-params copies it to model/tt/, where the controller bench and
# the records find it, so that those runs need no ngspice. The copy is
# committed and must be made again whenever a block or the controller
# changes. The records run the model in Icarus, once with the controller's
# RTL and once with its gate netlist and the kit's Verilog, on 100000 random
# cycles with a fixed seed, on March C- with both checkerboards and on the
# power bench's sequence. About 2 CPU minutes for the bench and half a
# minute for the records.
MODEL_RUN_PARAMS = build/model_sim/spec/model/tt/dav8t_params.svh
MODEL_PARAMS = model/tt/dav8t_params.svh

.PHONY: model model-params model-records

model: all
	rm -rf build/model_sim
	signoff sim signoff/dav8t.toml model --corner tt --out build/model_sim -j 1
	test -f $(MODEL_RUN_PARAMS)

model-params: model
	{ echo "// Copied by make model-params from the model bench at tt; do not edit."; \
	  cat $(MODEL_RUN_PARAMS); } > $(MODEL_PARAMS)

model-records: $(MODEL_PARAMS)
	$(PYTHON) -m dav8t.model records $(MODEL_PARAMS) build/model_records/rtl
	$(PYTHON) -m dav8t.model records $(MODEL_PARAMS) build/model_records/gates --gates
