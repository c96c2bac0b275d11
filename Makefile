# bedrock-rail build and sign-off

CELLS := ldo_bias ldo_ls ldo_clamp ldo_softstart ldo_ea ldo_buf ldo_pass ldo_div ldo_cout ldo_pgcomp
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQ := build/seq/ldo_seq.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all netlists seq test check wake clean

all: netlists seq wake

netlists: $(NETLISTS)

# xschem needs its per-user folder, which an empty HOME lacks
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) $< >$(@D)/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(@D)/$*.log)"; exit 1; }

seq: $(SEQ)

build/seq/ldo_seq.v: rtl/ldo_seq.sv scripts/synth_seq.tcl
	@mkdir -p $(@D)
	yosys -q -l build/seq/synth.log -c scripts/synth_seq.tcl

$(SEQ): build/seq/ldo_seq.v scripts/seq_to_spice.py
	$(PYTHON) scripts/seq_to_spice.py build/seq/ldo_seq.v -o $@

test:
	$(PYTHON) -m pytest -q tests

# whole regulator at typical, with the plot of OUT, GATE and READY
wake: netlists seq
	signoff sim signoff/ldo.toml wake --corner tt
	$(PYTHON) scripts/plot_wake.py build/signoff build/plots/wake.png

check: netlists seq test
	@echo "signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
