# ==============================================================================
# Makefile    GOMIN build, tests and sign-off
# ==============================================================================

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := gomin_lna gomin_bias gomin_wake gomin_buf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

export PDK := ihp-sg13g2

.PHONY: all netlist test signoff ic-sweep clean

all: netlist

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

clean:
	rm -rf build
