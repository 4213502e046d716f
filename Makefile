# ==============================================================================
# Makefile    GOMIN build, tests and sign-off
# ==============================================================================

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON)
CELLS    := gomin_lna gomin_bias gomin_wake gomin_buf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

export PDK := ihp-sg13g2

.PHONY: all netlist gds layout-figure test signoff ic-sweep crossings clean

all: netlist gds

# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem needs a ~/.xschem folder, and undo in memory when several start at once
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem build/home/.xschem
	cd xschem && HOME=$(abspath build/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath build/xschem) $*.sch
	@test -s $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

gds: build/gds/gomin_core.gds

# Magic runs in a fresh folder, because a stale generated cell on disk would be
# loaded in place of a new one
build/gds/gomin_core.gds: layout/gomin_core.tcl layout/extblock.py
	rm -rf build/layout && mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/gomin_core.tcl) > magic.log 2>&1
	$(KLAYOUT_PYTHON) layout/extblock.py build/layout/gomin_core.gds
	mv build/layout/gomin_core.gds $@

layout-figure: build/gds/gomin_core.gds
	$(KLAYOUT_PYTHON) layout/picture.py $< doc/figures/gomin_core.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# ------------------------------------------------------------------------------
# Long records
# ------------------------------------------------------------------------------

ic-sweep:
	$(PYTHON) -m gomin.icsweep --out build/icsweep --record runs/ic_sweep.md --figure doc/figures/f_vs_ic.png

# Block benches at the corner crossings, once before the corners are closed
crossings: all
	$(PYTHON) -m gomin.crossings --out build/crossings --record runs/crossings.md

clean:
	rm -rf build
