# ==============================================================================
# Makefile    GOMIN build, tests and sign-off
# ==============================================================================

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON)
CELLS    := gomin_lna gomin_bias gomin_wake gomin_buf gomin_byp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

export PDK := ihp-sg13g2

.PHONY: all netlist gds layout-figure test signoff ic-sweep crossings figures model model-records noise-contributions datasheet-table linearity bypass clean

all: netlist gds model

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

LAYOUTS := gomin_core gomin_wake gomin_buf gomin_byp
GDS     := $(LAYOUTS:%=build/gds/%.gds)

# Blocks that hold rppd resistors, whose GDS needs EXTBlock added
RPPD_LAYOUTS := gomin_core gomin_wake gomin_byp

gds: $(GDS)

# Magic runs in a fresh folder of its own, because a stale generated cell on
# disk would be loaded in place of a new one
build/gds/%.gds: layout/%.tcl layout/shared/draw.tcl layout/extblock.py
	rm -rf build/layout/$* && mkdir -p build/layout/$* build/gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/$*.tcl) > magic.log 2>&1
	$(if $(filter $*,$(RPPD_LAYOUTS)),$(KLAYOUT_PYTHON) layout/extblock.py build/layout/$*/$*.gds)
	mv build/layout/$*/$*.gds $@

layout-figure: $(GDS)
	for cell in $(LAYOUTS); do $(KLAYOUT_PYTHON) layout/picture.py build/gds/$$cell.gds doc/figures/$$cell.png || exit 1; done

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

# The model bench compiles its own copy at each corner; this one is for use
# outside sign-off.
model: build/model/gomin.osdi

build/model/gomin.osdi: model/gomin.va
	@mkdir -p build/model
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

# The drawn cells' configurations are short, so they run beside the macro's
# and their logs are printed after it.
LEAF_CONFIGS := $(filter-out signoff/gomin.toml,$(CONFIGS))

signoff: all
	@mkdir -p build/logs; status=0; \
	for config in $(LEAF_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    { signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; } & \
	done; \
	signoff run signoff/gomin.toml || status=1; \
	wait; \
	for config in $(LEAF_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/logs/$$name.log; \
	    [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Long records
# ------------------------------------------------------------------------------

ic-sweep:
	$(PYTHON) -m gomin.icsweep --out build/icsweep --record runs/ic_sweep.md --figure doc/figures/f_vs_ic.png

# Block benches, the wake faults and the bypass runs at the corner crossings,
# once before the corners are closed
crossings: all
	$(PYTHON) -m gomin.crossings --out build/crossings --record runs/crossings.md

# Model bench at every corner, then long model runs from its fits and the im3
# bench's one-tone case on the transistors at tt. Each job is one ngspice run
# on one thread.
MODEL_JOBS ?= 4

model-records: all
	rm -rf build/model_records
	date -u '+%Y-%m-%d %H:%M' > build/model_records.started
	signoff sim signoff/gomin.toml model model_im3 --samples 0 -j $(MODEL_JOBS) --out build/model_records \
	    > build/model_records.log 2>&1 || { cat build/model_records.log; exit 1; }
	$(PYTHON) -m gomin.modelrecords --runs build/model_records --jobs $(MODEL_JOBS) \
	    --linearity runs/model_linearity.md --sweep runs/model_sweep.md \
	    --figure doc/figures/gain_vs_level.png --started "$$(cat build/model_records.started)"

# Noise bench at tt and ss_hot, then its per-source listing by block
NOISE_CORNERS := tt ss_hot

noise-contributions: all
	@mkdir -p build/noise_sources
	date -u '+%Y-%m-%d %H:%M' > build/noise_sources/started.txt
	for corner in $(NOISE_CORNERS); do \
	    signoff sim signoff/gomin.toml noise --corner $$corner --samples 0 \
	        --out build/noise_sources/$$corner -j 1 > build/noise_sources/$$corner.log 2>&1 \
	        || { cat build/noise_sources/$$corner.log; exit 1; }; \
	done
	$(PYTHON) -m gomin.noisesources $(foreach corner,$(NOISE_CORNERS),build/noise_sources/$(corner)/spec/noise/$(corner)) \
	    --started "$$(cat build/noise_sources/started.txt)" --record runs/noise_contributions.md

# im3 and sp at every corner, im3 at tt with two tones of -40 dBm for the
# products' slope, and the model bench at tt, the three at once on 7 cores
linearity: all
	rm -rf build/linearity && mkdir -p build/linearity
	date -u '+%Y-%m-%d %H:%M UTC' > build/linearity/started.txt
	signoff sim signoff/gomin.toml im3 sp --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j 5 --out build/linearity/corners \
	    > build/linearity/corners.log 2>&1 & corners=$$!; \
	signoff sim signoff/gomin.toml im3 --corner tt --samples 0 -j 1 --at pair_dbm=-40 \
	    --out build/linearity/second > build/linearity/second.log 2>&1 & second=$$!; \
	signoff sim signoff/gomin.toml model --corner tt --samples 0 -j 1 \
	    --out build/linearity/model > build/linearity/model.log 2>&1 & model=$$!; \
	status=0; \
	wait $$corners || { cat build/linearity/corners.log; status=1; }; \
	wait $$second || { cat build/linearity/second.log; status=1; }; \
	wait $$model || { cat build/linearity/model.log; status=1; }; \
	exit $$status
	$(PYTHON) -m gomin.linearity --runs build/linearity/corners --second build/linearity/second \
	    --model build/linearity/model --run "the runs started $$(cat build/linearity/started.txt)" \
	    --table doc/linearity.rst --record runs/linearity.md

# ------------------------------------------------------------------------------
# Bypass gain step
# ------------------------------------------------------------------------------

# Each bypass row's bench with byp high at the row's corners, then sp at tt with
# byp low for the curves. The runs follow one another, each on BYPASS_JOBS
# cores. A missing deck skips its run and fails the target, so no table is
# written without it.
#
# signoff sim ends with 1 when any row of a bench is outside its limit, and in
# bypass the amplifier rows of the same benches always are. So only a higher
# code stops the target here, and gomin.bypass then fails unless every bypass
# row has a value at each of its corners, which a run fault leaves out.
BYPASS_JOBS ?= 4
BYPASS_RUNS := sp noise tone power pd im3 byp_switch amplifier

bypass_bench_sp         := sp --at bypass=1
bypass_bench_noise      := noise --at bypass=1
bypass_bench_tone       := tone --at bypass=1 --at strong_dbm=-5
bypass_bench_power      := power --corner tt --at bypass=1
bypass_bench_pd         := pd --corner ff_hot --at bypass=1
bypass_bench_im3        := im3 --corner tt --at bypass=1 --at pair_dbm=-20
bypass_bench_byp_switch := byp_switch
bypass_bench_amplifier  := sp --corner tt

bypass: all
	rm -rf build/bypass && mkdir -p build/bypass
	date -u '+%Y-%m-%d %H:%M' > build/bypass/started.txt
	@status=0; \
	$(foreach run,$(BYPASS_RUNS),deck=benches/$(word 1,$(bypass_bench_$(run))).sp; \
	if [ ! -f $$deck ]; then \
	    echo "bypass: $$deck is missing, the $(run) run is skipped" >&2; status=1; \
	else \
	    echo "signoff sim signoff/gomin.toml $(bypass_bench_$(run))"; \
	    signoff sim signoff/gomin.toml $(bypass_bench_$(run)) --samples 0 \
	        -j $(BYPASS_JOBS) --out build/bypass/$(run) > build/bypass/$(run).log 2>&1; \
	    code=$$?; [ $$code -le 1 ] || { cat build/bypass/$(run).log; status=1; }; \
	fi;) \
	exit $$status
	$(PYTHON) -m gomin.bypass --runs build/bypass --config signoff/gomin.toml \
	    --started "$$(cat build/bypass/started.txt)" --table doc/bypass.rst \
	    --record runs/bypass.md --figure doc/figures/bypass_sweep.png

# ------------------------------------------------------------------------------
# Datasheet figures
# ------------------------------------------------------------------------------

FIGURE_CORNERS := tt ss_hot ss_cold ff_hot ff_cold
FIGURE_RUNS    := build/figures/wake_ss_cold.log \
                  $(FIGURE_CORNERS:%=build/figures/sp_%.log) \
                  $(FIGURE_CORNERS:%=build/figures/noise_%.log)

figures: all $(FIGURE_RUNS)
	$(PYTHON) -m gomin.figures --runs build/figures --out doc/figures

# Each run is named BENCH_CORNER and follows all, which is always remade, so
# every call simulates afresh. Run at most make -j 3 on the shared machine.
build/figures/%.log: all
	@mkdir -p build/figures
	rm -rf build/figures/$*
	signoff sim signoff/gomin.toml $(word 1,$(subst _, ,$*)) \
	    --corner $(patsubst $(word 1,$(subst _, ,$*))_%,%,$*) \
	    --samples 0 --out build/figures/$* -j 1 > $@ 2>&1 || { cat $@; exit 1; }

# Electrical table of the datasheet, from the last whole sign-off run; RUN
# names that run in the table's header
datasheet-table:
	@test -n "$(RUN)" || { echo "RUN must name the sign-off run in build/signoff/gomin" >&2; exit 1; }
	$(PYTHON) -m gomin.datasheet build/signoff/gomin/spec/values.csv \
	    --rows signoff/gomin.limits.toml signoff/gomin.toml --run "$(RUN)" \
	    --out doc/electrical.rst --model-runs build/signoff/gomin/spec/model \
	    --model-out doc/model_parameters.rst

clean:
	rm -rf build
