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
# The array's own configuration runs first, since the macro simulates the
# array that it extracts.
check: all test rules
	signoff run signoff/dav8t_array.toml
	signoff run signoff/dav8t.toml

clean:
	rm -rf build

# ARRAY NETLISTS
# Committed, and typed out again here so that a stale copy shows in git diff.
netlists:
	$(PYTHON) spice/gen_array.py

# ARRAY LAYOUT
layout: build/layout/dav8t_array.gds

build/layout/dav8t_array.gds: layout/draw_array.py
	$(KLAYOUT_PYTHON) layout/draw_array.py $@

rules: build/layout/dav8t_array.gds
	$(PYTHON) layout/rules.py $< --top dav8t_array

doc-layout: build/layout/dav8t_array.gds
	$(KLAYOUT_PYTHON) layout/draw_array.py $< --png doc

# STIMULUS
STIMULI = macro_rw power access standby keeper_hold edge_race

stimulus: $(STIMULI:%=build/stim/%.inc)

build/stim/%.inc: dav8t/stimulus.py
	$(PYTHON) -m dav8t.stimulus $* $@

# FLOW
# The controller through the kit's stock ORFS flow, which the script then
# times at the slow and fast corners. About 80 s on 3 cores.
FLOW_CORES ?= 3
FLOW_ODB = build/flow/results/ihp-sg13g2/dav8t_ctrl/base/6_final.odb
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

.PHONY: ctrl ctrl-reset ctrl-reset-gates

ctrl: $(CTRL_BUILD)/dav8t_ctrl.spice $(CTRL_BUILD)/dav8t_ctrl.v

$(CTRL_BUILD)/dav8t_ctrl.v: rtl/dav8t_ctrl.sv flow/synth_ctrl.tcl
	mkdir -p $(CTRL_BUILD)
	yosys -q -l $(CTRL_BUILD)/synth.log -p 'tcl flow/synth_ctrl.tcl $@'

$(CTRL_BUILD)/dav8t_ctrl.spice: $(FLOW_ODB) flow/write_ctrl_cdl.tcl
	mkdir -p $(CTRL_BUILD)
	CTRL_ODB=$(FLOW_ODB) CTRL_NETLIST=$@ openroad -no_init -no_splash -exit -threads 1 \
		flow/write_ctrl_cdl.tcl > $(CTRL_BUILD)/write_cdl.log 2>&1 \
		|| { cat $(CTRL_BUILD)/write_cdl.log; rm -f $@; exit 1; }

ctrl-reset:
	mkdir -p $(CTRL_BUILD)
	iverilog -g2012 -o $(CTRL_BUILD)/reset_tb.vvp tb/dav8t_ctrl_reset_tb.sv rtl/dav8t_ctrl.sv
	vvp -n $(CTRL_BUILD)/reset_tb.vvp

# The kit's models draw a page of warnings about specify paths that Icarus
# does not time, so they go to a log, which is printed if the build fails.
ctrl-reset-gates: $(CTRL_BUILD)/dav8t_ctrl.v
	iverilog -g2012 -o $(CTRL_BUILD)/reset_gates_tb.vvp tb/dav8t_ctrl_reset_tb.sv $< \
		$(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v \
		2> $(CTRL_BUILD)/reset_gates_iverilog.log || { cat $(CTRL_BUILD)/reset_gates_iverilog.log; exit 1; }
	vvp -n $(CTRL_BUILD)/reset_gates_tb.vvp

# CLOCK SWEEP
# Random reads and writes at ss, 1.08 V, -40 C with the high phase at 5 ns
# and the low phase swept. signoff copies the stimulus into each run's deck
# as the run starts, so the next point's stimulus is written only once the
# deck is there. Each point keeps its own folder under build/sweep/. About
# 10 CPU minutes a point; outside CI.
LOW_PHASES ?= 2.0 2.25 2.5 3.0

.PHONY: clock-sweep crossings

clock-sweep: all
	mkdir -p build/sweep
	for low in $(LOW_PHASES); do \
	  DAV8T_LOW_NS=$$low $(PYTHON) -m dav8t.stimulus clock_sweep build/stim/clock_sweep.inc || exit 1; \
	  rm -rf build/sweep/low_$$low; \
	  DAV8T_LOW_NS=$$low signoff sim signoff/dav8t.toml clock_sweep --corner ss \
	    --out build/sweep/low_$$low -j 1 > build/sweep/low_$$low.log 2>&1 & \
	  polls=0; until [ -f build/sweep/low_$$low/spec/clock_sweep/ss/run.sp ]; do \
	    polls=$$((polls + 1)); [ $$polls -le 150 ] || { echo "no deck for low_$$low"; exit 1; }; sleep 2; done; \
	done; wait
	tail -n 3 build/sweep/low_*.log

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
