# bedrock-rail build and sign-off

CELLS := ldo_bias ldo_ls ldo_clamp ldo_softstart ldo_ea ldo_buf ldo_pass ldo_div ldo_cout ldo_pgcomp
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQ := build/seq/ldo_seq.spice
DRAWN := ldo_ea ldo_buf ldo_bias ldo_pass ldo_cout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all deps netlists seq flow layout model core-plot plots test check wake crossings plates junctions clean

all: deps netlists seq layout model wake

# Python packages that the plots and tests import come from PyPI; the EDA
# tools and the kit must already be on the machine.
TOOLS := ngspice xschem magic netgen openvaf yosys iverilog vvp klayout signoff patch
PACKAGES := matplotlib pytest

deps: build/deps.stamp

build/deps.stamp: Makefile
	@mkdir -p $(@D)
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "no sky130A under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@for package in $(PACKAGES); do $(PYTHON) -c "import $$package" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check $$package || exit 1; done
	@touch $@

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

test: deps
	$(PYTHON) -m pytest -q tests

# whole regulator at typical, with the plot of OUT, GATE and READY
wake: deps netlists seq
	signoff sim signoff/ldo.toml wake --corner tt
	$(PYTHON) scripts/plot_wake.py build/signoff build/plots/wake.png

# picture of the drawn core for the docs; PYTHON_EXE must have the klayout module
core-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout doc/core_layout.png

# datasheet curves and the record from the last `signoff run signoff/ldo.toml`
plots: deps
	$(PYTHON) scripts/plot_datasheet.py build/signoff/ldo/spec -o doc
	$(PYTHON) scripts/plot_record.py build/signoff/ldo/spec/record/tt/record.csv doc/record.png

# corner crossings, outside CI; the table goes to doc/crossings.rst
crossings: netlists seq layout
	bash scripts/crossings.sh

# MIM plate overlap taken out (loop at ff_hot, psrr at ss_cold) and the pass
# device's full well junctions added (psrr), outside CI
plates: netlists seq layout
	bash scripts/extraction_checks.sh plates | tee build/plates.log

junctions: netlists seq layout
	bash scripts/extraction_checks.sh junctions | tee build/junctions.log

check: deps netlists seq layout model test
	@echo "signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
