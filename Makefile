PYTHON ?= python3
# One simulation a core. Ten whole-chip runs at once on this 8-core machine took about 1.2
# times the CPU time of one alone (the note on parallel sign-off runs).
JOBS ?= $(shell nproc)
CORNER ?= tt_1p20V_27C
# The drawn cells' own configurations run beside the whole converter's, one simulation each.
MAIN_CONFIG := signoff/brevflight.toml
CELL_CONFIGS := $(filter-out %.limits.toml $(MAIN_CONFIG),$(wildcard signoff/*.toml))
export TMPDIR := /tmp

RTL := rtl/brevflight_ctrl.sv
VVP := build/rtl/brevflight_ctrl.vvp
SYNTH := build/synth/brevflight_ctrl.v
# The flow's products: the DRC report of its final layout comes last.
FLOW := build/flow/drc/6_final_brevflight_ctrl_full.lyrdb
FLOW_SOURCES := $(RTL) flow/run.sh flow/config.mk flow/brevflight_ctrl.sdc flow/post_cts.tcl \
    flow/make_tracks.tcl flow/fastroute.tcl
GATES := build/flow/brevflight_ctrl_gates.spice

.PHONY: all layout rtl synth flow gates sizing test pytest logic shot plots signoff check sweep crossings clean

all: sizing rtl synth flow gates layout

# CONTROL LOGIC
rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s brevflight_ctrl_cosim -o $@ $(RTL)

# Yosys's own synthesis, a quick look at the cells and their area.
synth: $(SYNTH)

$(SYNTH): $(RTL) synth/brevflight_ctrl.tcl
	mkdir -p $(dir $@)
	yosys -q -l build/synth/yosys.log -c synth/brevflight_ctrl.tcl

# The stock ORFS flow, RTL to the final layout and its DRC, into build/flow, two threads.
flow: $(FLOW)

$(FLOW): $(FLOW_SOURCES)
	NUM_CORES=2 flow/run.sh

# The flow's final netlist as kit cells in SPICE, for the power bench.
gates: $(GATES)

$(GATES): $(FLOW) flow/gates_verilog.tcl flow/gates_spice.tcl flow/brevflight_ctrl_gates.v
	openroad -no_init -no_splash -exit flow/gates_verilog.tcl > build/flow/gates_verilog.log 2>&1
	yosys -q -l build/flow/gates_spice.log -c flow/gates_spice.tcl

logic:
	$(PYTHON) tests/logic/run_logic.py --check

# DRAWN CELLS: THE GDS INTO build/, THE PICTURES INTO doc/
layout: build/layout/t2v_core.gds build/layout/comparator.gds

build/layout/t2v_core.gds: layout/t2v_core.py layout/drawing.py layout/pcells.py layout/snapshot.py
	$(PYTHON) layout/t2v_core.py

build/layout/comparator.gds: layout/comparator.py layout/drawing.py layout/pcells.py layout/snapshot.py
	$(PYTHON) layout/comparator.py

# SIZING TABLES
sizing:
	$(PYTHON) sizing/mos_gmid.py
	$(PYTHON) sizing/inverter_delay.py
	$(PYTHON) sizing/flipflop_delay.py

# TESTS AND SIGN-OFF
pytest:
	$(PYTHON) -m pytest -q

test: pytest logic

SHOT_RUN := signoff sim signoff/brevflight.toml shot10 --corner $(CORNER)

shot: all
	$(SHOT_RUN) --out build/shot/run | grep -E "code_10ns|ext_delta|row function"
	$(PYTHON) scripts/plot_shot.py build/shot/run/spec/shot10/$(CORNER)/shot10_waves.txt --out build/shot --run "$(SHOT_RUN)"

# The pictures in doc/ are always of the typical corner.
plots:
	$(MAKE) shot CORNER=tt_1p20V_27C
	cp build/shot/shot.png build/shot/timing.png doc/

signoff: all
	@mkdir -p build/logs
	@pids=""; \
	for config in $(CELL_CONFIGS); do \
	    signoff run -j 1 $$config > build/logs/$$(basename $$config .toml).log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	echo "signoff run $(MAIN_CONFIG)"; \
	signoff run -j $(JOBS) $(MAIN_CONFIG); status=$$?; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CELL_CONFIGS); do \
	    echo "signoff run $$config"; \
	    cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "PENDING (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

check: test signoff

# LONGER RUNS, OUTSIDE CI
CROSSING_CORNERS := ss_1p14V_70C ff_1p14V_70C ff_1p26V_0C ss_1p14V_0C_bcs ff_1p26V_70C_wcs
CROSSING_BENCHES := stab_int stab_hold droop ota_op comp_block dac_block history shot10

sweep: all
	$(PYTHON) scripts/sweep.py --jobs $(JOBS)

crossings: all
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; done | \
	    xargs -P $(JOBS) -n 2 sh -c 'signoff sim signoff/extended/crossings.toml $$0 --corner $$1 \
	        --out build/crossings/runs/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	grep -H "^row " build/crossings/*.log > build/crossings/summary.txt

clean:
	rm -rf build
