# ============================================================================
# Makefile            Build, run and test the jolt-baseline channel
# ============================================================================

PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HD_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

CELLS     := expbias dac gm amp cmp
NETLISTS  := $(CELLS:%=build/%.spice)
CONFIGS   := $(wildcard signoff/*.toml)
RUNS      := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build channel test pytest signoff pending clean

all: channel

build: $(NETLISTS) build/calib.spice

# ---------------------------------------------------------------------------
# Leaf schematics
# ---------------------------------------------------------------------------
# Each netlist runs in its own xschem, so undo is kept in memory to let
# several run at once.
build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    --tcl 'set top_is_subckt 1' -o build $< > build/$*.xschem.log 2>&1
	grep -q '^\.subckt $* ' $@

# ---------------------------------------------------------------------------
# Calibration logic
# ---------------------------------------------------------------------------
build/calib/calib.v: rtl/calib.sv scripts/synth.ys
	@mkdir -p build/calib
	cp $(HD_LIB) build/calib/cells.lib
	TMPDIR=/tmp TERM=xterm yosys -q -l build/calib/yosys.log -s scripts/synth.ys

build/calib.spice: build/calib/calib.v scripts/netlist_calib.py
	$(PYTHON) scripts/netlist_calib.py $< $(HD_SPICE) $@

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
channel: build
	signoff sim signoff/channel.toml channel --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(RUNS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: build pytest signoff pending

clean:
	rm -rf build
