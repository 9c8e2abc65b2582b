#----------------------------------------------------------------------
# Makefile  sign-off runs and benches of the boost supply
#----------------------------------------------------------------------
CONFIG  ?= signoff/boost.toml
CORNER  ?= tt_1v55_27c
CONFIGS  = signoff/pump_module.toml signoff/boost.toml

.PHONY: all setup regulate bench test unit signoff pending clean layout extract layout-png flow cosim logic

all: test

# tools the project needs, checked before anything runs
setup:
	@for tool in signoff ngspice magic python3 iverilog vvp yosys openroad; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/sky130A/libs.tech/combined" || { echo "PDK_ROOT has no sky130A"; exit 1; }
	@test -d "$$FLOW_HOME/platforms/sky130hd" || { echo "FLOW_HOME has no sky130hd platform"; exit 1; }
	for config in $(CONFIGS); do signoff validate $$config || exit 1; done

# main job: the regulate bench at typical, figures printed
regulate: setup extract
	signoff sim $(CONFIG) regulate --corner $(CORNER) --samples 0 --at code=7

# any one bench at one corner, for example make bench BENCH=startup
bench: setup extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# measurement tests, the layout, the whole sign-off, then the open items
test: unit signoff pending

unit:
	python3 -m pytest -q tests

# every configuration in signoff/, each whole; both run before the verdict
signoff: setup extract flow cosim
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

# drawn pump module: build/layout/pump_module.gds and its .mag cells
layout:
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pump_module.tcl </dev/null

# the module as the core benches simulate it: Magic's extraction with the
# fingers of each transistor merged into one device
extract: layout
	signoff extract signoff/pump_module.toml pump_module
	python3 layout/merge_fingers.py build/extracted/pump_module.spice build/extracted/pump_module_merged.spice

# picture of the drawn module for the documentation
layout-png: layout
	$$PYTHON_EXE layout/plot_layout.py

# test-mode logic through the stock flow: the routed netlist (with
# supply pins) and the reports that the flow bench reads, under build/flow
flow: build/flow/ctrl.routed.v

build/flow/ctrl.routed.v: rtl/ctrl.sv flow/config.mk flow/ctrl.sdc flow/flow.sh
	bash flow/flow.sh

# routed ctrl with the kit's cell models, as the testmode bench runs it
# through d_cosim
CELL_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
cosim: build/flow/ctrl.vvp

build/flow/ctrl.vvp: build/flow/ctrl.routed.v flow/ctrl_cosim.v
	iverilog -g2012 -DFUNCTIONAL -DUSE_POWER_PINS -DUNIT_DELAY=#1 -s ctrl_cosim -o $@ \
	  $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v build/flow/ctrl.routed.v flow/ctrl_cosim.v

# test-mode logic in Icarus: its bench around the model, and the reset test
logic:
	bash tb/logic.sh

clean:
	rm -rf build
