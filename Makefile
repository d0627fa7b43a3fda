# Inulo regulator macro

PYTHON ?= python3
# a Python with the klayout module
PYTHON_EXE ?= python3
CONFIG := signoff/inulo.toml
CORNER ?= tt
BENCH ?= main
LEF_CELL ?= inulo_core
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl logic logic-report cells layout lef picture plots model model-sweeps flow test main bench signoff check clean

all: rtl

# controller for the co-simulation
rtl: build/rtl/inulo_ctrl_cosim.vvp

build/rtl/inulo_ctrl_cosim.vvp: rtl/inulo_ctrl.sv rtl/inulo_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s inulo_ctrl_cosim -o $@ $^

build/rtl/tb_inulo_ctrl.vvp: rtl/inulo_ctrl.sv rtl/tb_inulo_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# controller's self-checking bench and reset test in Icarus
logic: build/rtl/tb_inulo_ctrl.vvp
	vvp -n $<

# the same, for the sign-off bench, which judges the printed figures
logic-report: build/rtl/tb_inulo_ctrl.vvp
	vvp -n $< +report_only

# generated netlist: make cells rewrites the committed copy, and sign-off compares a fresh one with it
cells:
	$(PYTHON) tools/gen_trim_dac.py cells/trim_dac.spice

build/cells/trim_dac.spice: tools/gen_trim_dac.py
	mkdir -p build/cells
	$(PYTHON) tools/gen_trim_dac.py $@

# drawn cells in build/layout
layout:
	$(PYTHON_EXE) layout/draw.py build/layout

# abstract of a drawn cell in build/layout, the core's by default: make lef LEF_CELL=sa_latch
lef: layout
	PYTHON_EXE=$(PYTHON_EXE) LEF_CELL=$(LEF_CELL) magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl </dev/null

# the README's picture of the placed core, from build/layout/inulo_core.gds
picture: layout
	$(PYTHON_EXE) layout/render.py build/layout/inulo_core.gds doc/layout.png

# the datasheet's curves in doc/ from a whole sign-off run; PLOT_ARGS=--per-bench reads signoff sim's runs
plots:
	$(PYTHON) tools/plot_datasheet.py $(PLOT_ARGS)

# small-signal model at the typical corner
model:
	$(PYTHON) -m model.loop --params model/params_tt.json

# controller through the stock OpenROAD flow to a routed block, timed at the slow and fast Liberty
flow:
	bash flow/run.sh

# Verilog-A model's line and load sweeps over 32 codes, every corner, for the datasheet
model-sweeps: build/cells/trim_dac.spice layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 2 --out build/model/signoff
	$(PYTHON) -m model.plots build/model/signoff/spec/model build/model/sweeps.csv doc

test:
	$(PYTHON) -m pytest -q tests/cases

# one bench at one corner, while designing: make bench BENCH=stab CORNER=ss_cold
main: rtl layout
	signoff sim $(CONFIG) main --corner $(CORNER) --samples 0

bench: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: rtl build/cells/trim_dac.spice layout lef
	signoff run signoff/core.toml
	signoff run $(CONFIG)

# everything CI runs
check: rtl test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
