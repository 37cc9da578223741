# fantail-adpll build, tests and sign-off

.PHONY: all model layout layout-png tables rtl-check test signoff pending flow flow-placed loop-full fine-window clean

PYTHON_EXE ?= python3

all: model layout

model:
	$(MAKE) -C model

layout: build/gds/dco_fine.gds

build/gds/dco_fine.gds: layout/dco_fine.py
	python3 layout/dco_fine.py $@

# the committed picture of the layout, drawn by KLayout's own Python
layout-png: build/gds/dco_fine.gds
	$(PYTHON_EXE) layout/picture.py $< doc/dco_fine_layout.png

tables:
	$(MAKE) -C tables

rtl-check:
	bash benches/logic/run.sh

test: model
	$(MAKE) -C model test
	bash benches/logic/run.sh
	bash benches/i1dac.sh

signoff: all
	signoff run signoff/adpll.toml
	signoff run signoff/dco_fine.toml

pending:
	@cat signoff/pending

# stock OpenROAD flow on adpll_ctrl into build/flow, about half an hour a run
flow:
	bash benches/flow.sh

# the flow to placement into build/flow-placed, and the setup slack of each failing register
# family at the slow corner with placement-estimated wires, about ten minutes a run
flow-placed:
	rm -rf build/flow-placed
	mkdir -p build
	WORK_HOME=$(CURDIR)/build/flow-placed bash flow/run.sh place > build/flow-placed.log 2>&1
	FLOW_RESULTS=$(CURDIR)/build/flow-placed/results/sky130hd/adpll_ctrl/base \
	FLOW_SDC=$(CURDIR)/flow/adpll_ctrl.sdc FLOW_HOME=$${FLOW_HOME:-/opt/orfs/flow} \
	FLOW_SLOW_LIB=$${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
	openroad -no_init -no_splash -threads 1 -exit flow/placed.tcl > build/flow-placed/placed.log
	grep -E '^([a-z_]*slack|family)' build/flow-placed/placed.log | sed 's/^family //' | sort -k2 -g

# full transistor settle of the phase step, about an hour a run
loop-full: model
	bash benches/loop.sh --full

# fine bank over the band-tracking window at each corner, at I1 codes near the N = 32 trim,
# about 11 CPU minutes a corner
fine-window:
	mkdir -p build
	bash benches/fine_window.sh tt 28 > build/fine_window_tt.txt & tt=$$!; \
	bash benches/fine_window.sh ss 42 > build/fine_window_ss.txt & ss=$$!; \
	bash benches/fine_window.sh ff 20 > build/fine_window_ff.txt & ff=$$!; \
	wait $$tt && wait $$ss && wait $$ff
	cat build/fine_window_tt.txt build/fine_window_ss.txt build/fine_window_ff.txt

clean:
	rm -rf build
