# -----------------------------------------------------------------------------
# Makefile  build, layout, tests and long sweeps
# -----------------------------------------------------------------------------
SHELL := /bin/bash
PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := fk_rect_stage fk_bank fk_limiter fk_pgood
NETLISTS := $(patsubst %,build/netlists/%.spice,$(LEAVES))

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := fk_rect_stage fk_limiter
PYTHON_EXE ?= python3

.PHONY: all netlists layout extract layout-png test tune om coldstart sweeps plots clean
all: netlists

netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlists -N $*.spice $< >/dev/null
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# drawn cells: Magic runs each layout script in build/layout, which gets the .mag and the GDS
layout: $(patsubst %,build/layout/%.gds,$(DRAWN))

build/layout/%.gds: layout/%.tcl scripts/res_marks.py
	@mkdir -p build/layout
	rm -f $@ build/layout/$*.res
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< >$*.log 2>&1 </dev/null
	@test -s $@ || { echo "magic wrote no $@ (build/layout/$*.log)"; exit 1; }
	$(PYTHON_EXE) scripts/res_marks.py $@ build/layout/$*.res

# the extraction that signoff/fukar.toml simulates, for the own scripts that build decks (tune)
extract: netlists layout
	signoff extract signoff/fukar.toml $(DRAWN)

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/fk_rect_stage.gds doc/fk_rect_stage.png 900
	$(PYTHON_EXE) scripts/layout_png.py build/layout/fk_limiter.gds doc/fk_limiter.png 900

test: netlists
	tclsh tests/run.tcl

tune: extract
	tclsh scripts/tune.tcl

om: netlists
	tclsh scripts/om.tcl

coldstart: extract
	tclsh scripts/coldstart.tcl

# the model's long sweeps at typ with their transistor checks (build/sweeps), then doc/sweeps.md
sweeps: extract
	tclsh scripts/sweeps.tcl

plots:
	tclsh scripts/plots.tcl

clean:
	rm -rf build
