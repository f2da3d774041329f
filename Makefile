# Fukar: build from source. `make` netlists the xschem leaf cells into build/netlists (never committed).
# Long sweeps (om, tune) are targets of their own; their results are committed with the command that made them.
SHELL := /bin/bash
PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := fk_rect_stage fk_bank fk_limiter fk_pgood
NETLISTS := $(patsubst %,build/netlists/%.spice,$(LEAVES))

.PHONY: all netlists test tune om crossings coldstart clean
all: netlists

netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlists -N $*.spice $< >/dev/null
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

test: netlists
	tclsh tests/run.tcl

tune: netlists
	tclsh scripts/tune.tcl

om: netlists
	tclsh scripts/om.tcl

crossings: netlists
	tclsh scripts/crossings.tcl

coldstart: netlists
	tclsh scripts/coldstart.tcl

clean:
	rm -rf build
