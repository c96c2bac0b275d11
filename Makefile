# bedrock-rail build and sign-off

CELLS := ldo_bias ldo_ls ldo_clamp ldo_softstart ldo_ea ldo_buf ldo_pass ldo_div ldo_cout ldo_pgcomp
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQ := build/seq/ldo_seq.spice
DRAWN := ldo_ea ldo_buf ldo_bias
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all netlists seq flow layout model core-plot plots test check wake crossings clean

all: netlists seq layout model wake

netlists: $(NETLISTS)

# xschem needs its per-user folder, which an empty HOME lacks
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) $< >$(@D)/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(@D)/$*.log)"; exit 1; }

seq: $(SEQ)

# Each script draws its cell in Magic and writes CELL.gds in build/layout.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see $(@D)/$*.log)"; exit 1; }

# the regulator's Verilog-A model; its benches fit and compile it again at each corner
model: build/model/ldo_model.osdi

build/model/ldo_model.osdi: model/ldo_model.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# The flow's synthesis step alone, so that the benches simulate the netlist
# that is placed and routed. It has a work folder of its own because the
# seq_flow bench may be running the whole flow in build/flow.
build/seq/ldo_seq.v: rtl/ldo_seq.sv $(wildcard flow/*.mk flow/*.sdc flow/*.sh)
	rm -rf build/seq/flow
	@mkdir -p $(@D)
	FLOW_WORK=build/seq/flow bash flow/run.sh synth >build/seq/synth.log 2>&1 || { echo "flow synthesis failed (see build/seq/synth.log)"; exit 1; }
	cp build/seq/flow/results/sky130hd/ldo_seq/base/1_2_yosys.v $@

# ldo_seq placed and routed by the stock OpenROAD flow in build/flow
flow:
	bash flow/run.sh

$(SEQ): build/seq/ldo_seq.v scripts/seq_to_spice.py
	$(PYTHON) scripts/seq_to_spice.py build/seq/ldo_seq.v -o $@

test:
	$(PYTHON) -m pytest -q tests

# whole regulator at typical, with the plot of OUT, GATE and READY
wake: netlists seq
	signoff sim signoff/ldo.toml wake --corner tt
	$(PYTHON) scripts/plot_wake.py build/signoff build/plots/wake.png

# picture of the drawn core for the docs; PYTHON_EXE must have the klayout module
core-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout doc/core_layout.png

# datasheet curves and the record from the last `signoff run signoff/ldo.toml`
plots:
	$(PYTHON) scripts/plot_datasheet.py build/signoff/ldo/spec -o doc
	$(PYTHON) scripts/plot_record.py build/signoff/ldo/spec/record/tt/record.csv doc/record.png

# corner crossings, outside CI; the table goes to doc/crossings.rst
crossings: netlists seq layout
	bash scripts/crossings.sh

check: netlists seq layout model test
	@echo "signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
