# bedrock-rail build and sign-off

CELLS := ldo_bias ldo_ls ldo_clamp ldo_softstart ldo_ea ldo_buf ldo_pass ldo_div ldo_cout ldo_pgcomp ldo_ref
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQ := build/seq/ldo_seq.spice
ROUTED := build/seq/route/results/sky130hd/ldo_seq/base
SEQ_GDS := $(ROUTED)/6_final.gds
DRAWN := ldo_ea ldo_buf ldo_bias ldo_pass ldo_cout ldo_div ldo_softstart ldo_clamp ldo_pgcomp ldo_ls ldo_ref
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all deps netlists seq flow layout macro-schematic model macro-plot plots reference-plot test check wake crossings plates junctions clean

all: deps netlists seq layout macro-schematic model wake

# Python packages that the plots and tests import come from PyPI; the EDA
# tools and the kit must already be on the machine.
TOOLS := ngspice xschem magic netgen openvaf yosys iverilog vvp klayout openroad signoff patch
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

# Each script draws its cell in Magic and writes CELL.gds in build/layout;
# the macro's script places them and the routed sequencer and writes its LEF.
MACRO := build/layout/ldo_top.gds

layout: $(LAYOUTS) $(MACRO)

$(MACRO): layout/ldo_top.tcl $(LAYOUTS) $(SEQ_GDS)
	@rm -f $@ build/layout/ldo_top.lef
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >ldo_top.log 2>&1
	@test -s $@ && test -s build/layout/ldo_top.lef || { echo "magic wrote no macro (see $(@D)/ldo_top.log)"; exit 1; }
	@grep '^ldo_top:' $(@D)/ldo_top.log

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see $(@D)/$*.log)"; exit 1; }

# the regulator's Verilog-A model; its benches fit and compile it again at each corner
model: build/model/ldo_model.osdi

build/model/ldo_model.osdi: model/ldo_model.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# ldo_seq placed and routed by the stock OpenROAD flow in a work folder of its
# own, because the seq_flow bench runs the whole flow again in build/flow. The
# benches simulate, and the macro's LVS matches, the routed netlist with its
# clock and port buffers and its tap and fill cells.
$(SEQ_GDS): rtl/ldo_seq.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.sh)
	rm -rf build/seq/route
	@mkdir -p build/seq
	FLOW_WORK=build/seq/route bash flow/run.sh >build/seq/route.log 2>&1 || { echo "flow failed (see build/seq/route.log)"; exit 1; }
	@test -s $@ || { echo "the flow wrote no $@"; exit 1; }

build/seq/ldo_seq.v: $(SEQ_GDS) flow/final_netlist.tcl
	SEQ_ODB=$(ROUTED)/6_final.odb SEQ_VERILOG=$@ openroad -no_init -exit flow/final_netlist.tcl >build/seq/netlist.log 2>&1 || { echo "openroad wrote no netlist (see build/seq/netlist.log)"; exit 1; }
	@test -s $@ || { echo "openroad wrote no $@"; exit 1; }

# ldo_seq placed and routed by the stock OpenROAD flow in build/flow
flow:
	bash flow/run.sh

$(SEQ): build/seq/ldo_seq.v scripts/seq_to_spice.py
	$(PYTHON) scripts/seq_to_spice.py build/seq/ldo_seq.v -o $@

# The macro's LVS reference: ldo_top with every leaf and the routed sequencer,
# without the estimated wire loads (cw_*), which the drawn top level replaces
MACRO_SCHEMATIC := build/macro/ldo_top.spice

macro-schematic: $(MACRO_SCHEMATIC)

$(MACRO_SCHEMATIC): spice/ldo_top.spice $(NETLISTS) $(SEQ)
	@mkdir -p $(@D)
	{ echo "* ldo_top without its wire loads, with its leaves and the routed ldo_seq; written by make"; \
	  for netlist in $(NETLISTS); do \
	    sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $$netlist; done; \
	  cat $(SEQ); \
	  grep -v -e '^\.include' -e '^cw_' spice/ldo_top.spice; } >$@

test: deps
	$(PYTHON) -m pytest -q tests

# whole regulator at typical, with the plot of OUT, GATE and READY
wake: deps netlists seq
	signoff sim signoff/ldo.toml wake --corner tt
	$(PYTHON) scripts/plot_wake.py build/signoff build/plots/wake.png

# picture of the macro for the docs; PYTHON_EXE must have the klayout module
macro-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py $(MACRO) doc/macro_layout.png

# datasheet curves and the record from the last `signoff run signoff/ldo.toml`
plots: deps
	$(PYTHON) scripts/plot_datasheet.py build/signoff/ldo/spec -o doc
	$(PYTHON) scripts/plot_record.py build/signoff/ldo/spec/record/tt/record.csv doc/record.png

# The on-chip reference against temperature at each corner, trimmed (10
# samples, the trim search) and untrimmed (the drawn cell at code 16), and
# its codes, for the datasheet; outside CI
REFERENCE_TEMPS := -40,-15,10,35,60,85

reference-plot: deps netlists seq layout
	rm -rf build/reference
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/ldo.toml trim --corner $$corner --samples 10 --at temp=$(REFERENCE_TEMPS) \
	    --out build/reference/trim_$$corner >build/reference_trim_$$corner.log 2>&1 || true; \
	  signoff sim signoff/ldo_analog.toml ref_out --corner $$corner --at temp=$(REFERENCE_TEMPS) \
	    --out build/reference/out_$$corner >build/reference_out_$$corner.log 2>&1 || true; \
	done
	$(PYTHON) scripts/plot_reference.py build/reference -o doc/reference.png

# corner crossings, outside CI; the table goes to doc/crossings.rst
crossings: netlists seq layout
	bash scripts/crossings.sh

# MIM plate overlap taken out (loop at ff_hot, psrr at ss_cold) and the pass
# device's full well junctions added (psrr), outside CI
plates: netlists seq layout
	bash scripts/extraction_checks.sh plates | tee build/plates.log

junctions: netlists seq layout
	bash scripts/extraction_checks.sh junctions | tee build/junctions.log

check: deps netlists seq layout macro-schematic model test
	@echo "signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
