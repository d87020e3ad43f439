# Amalock build, simulation and test

CELLS := amalock_bias amalock_inbuf amalock_ppf amalock_injdrv amalock_ring amalock_bandcap amalock_outbuf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
export TMPDIR := /tmp

.PHONY: all netlist layout layout-plot cosim flow sim test unit signoff band crossed model-sweep plots plots-model plots-ready clean

all: netlist

netlist: $(NETLISTS) build/netlist/amalock_core.spice

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is incomplete"; exit 1; }

# Reference netlist of the drawn core, whose wiring comes from its extraction
build/netlist/amalock_core.spice: spice/amalock_core.spice
	@mkdir -p $(@D)
	@echo "netlist amalock_core"
	@cp $< $@
	@! grep -q 'amalock_wires_core' $@ || { echo "amalock_core holds a wiring estimate"; exit 1; }

# Core layout from the kit's device generators, as .mag and GDS
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/amalock_core.gds

build/layout/amalock_core.gds: layout/amalock_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	@echo "layout amalock_core"
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/write.tcl \
	  >amalock_core.log 2>&1 </dev/null
	@test -s $@ || { echo "layout of amalock_core failed, see build/layout/amalock_core.log"; exit 1; }

# Picture of the core layout for the documents
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/amalock_core.gds doc/amalock_core_layout.png

# Sequencer image for the ready bench's d_cosim
cosim: build/cosim/ready_cosim.vvp

build/cosim/ready_cosim.vvp: rtl/amalock_ready.sv rtl/tb/ready_cosim.sv
	@mkdir -p $(@D)
	@echo "cosim ready_cosim"
	@iverilog -g2012 -s ready_cosim -o $@ $^

# Sequencer through the stock OpenROAD flow, in build/flow
flow:
	tclsh scripts/sequencer_flow.tcl

# Phase bench at the typical corner
sim: netlist
	signoff sim signoff/amalock.toml phase --corner tt --samples 0

# Ring-alone band sweep at eleven conditions (not part of CI)
band: netlist
	tclsh scripts/band_sweep.tcl

# Each block's shortest bench at the crossed corners (not part of CI)
crossed: netlist layout
	signoff extract signoff/core.toml amalock_core
	tclsh scripts/crossed_corners.tcl

# Model sweeps of phase error and lock time (not part of CI), on the model's tt
# defaults or on the parameter files given as CORNER=FILE in MODEL_PARAMS
model-sweep:
	tclsh scripts/model_sweep.tcl $(MODEL_PARAMS)

# Datasheet plots from transistor runs on the extracted core, with gnuplot (not part of CI)
plots: netlist layout
	tclsh scripts/plots.tcl

# Datasheet plots of the model's frequency sweep, and of READY from the ready bench (not part of CI)
plots-model:
	tclsh scripts/plots.tcl model

plots-ready: netlist layout cosim
	tclsh scripts/plots.tcl ready

unit:
	tclsh tests/all.tcl

signoff: netlist layout cosim
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: netlist unit signoff

clean:
	rm -rf build
