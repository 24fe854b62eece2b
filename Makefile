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

.PHONY: all build channel test pytest signoff pending settle-slow clean

all: channel

build: $(NETLISTS) build/calib.spice build/calib_cosim.vvp build/gm_probe.spice build/amp_probe.spice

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

# Loop-break copies for the stability bench: the shunt gates of the local
# loops, the trim-source gates of the common-mode loops and the input pair
build/gm_probe.spice: build/gm.spice scripts/probe_netlist.py
	$(PYTHON) scripts/probe_netlist.py $< gm gm_probe $@ \
	    XM2P:2=xp_gate XM2N:2=xn_gate XMKP:2=vgp_gate XMKN:2=vgp_gate \
	    --expose xp --expose xn --expose vgp

build/amp_probe.spice: build/amp.spice scripts/probe_netlist.py
	$(PYTHON) scripts/probe_netlist.py $< amp amp_probe $@ \
	    XMINP:2=iop_gate XMINN:2=ion_gate XMCMS:2=cm_gate cwire_cm_sense:1=cm_gate \
	    XRCMP17:1=cm_string XRCMN17:1=cm_string

# ---------------------------------------------------------------------------
# Calibration logic
# ---------------------------------------------------------------------------
build/calib/calib.v: rtl/calib.sv scripts/synth.ys
	@mkdir -p build/calib
	cp $(HD_LIB) build/calib/cells.lib
	TMPDIR=/tmp TERM=xterm yosys -q -l build/calib/yosys.log -s scripts/synth.ys

build/calib.spice: build/calib/calib.v scripts/netlist_calib.py
	$(PYTHON) scripts/netlist_calib.py $< $(HD_SPICE) $@

# The long channel transients run the logic as RTL in d_cosim
build/calib_cosim.vvp: rtl/calib.sv benches/calib_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/calib.sv benches/calib_cosim.sv

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
# Main job: the whole channel at tt and 1 MOhm, without the mismatch samples
channel: build
	signoff sim signoff/channel.toml channel --corner tt --samples 0 --at rb=1e6

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(RUNS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

# Residual at 8.6 MOhm with 10 pF, where sens lags most after the last bias
# step. About 2.5 ms of channel transient, so it runs outside CI. signoff
# holds every row of the channel bench to this one run, and only the residual
# applies, so its verdict is not this target's.
settle-slow: build
	-signoff sim signoff/channel.toml channel --corner tt --samples 0 \
	    --out build/signoff/settle-slow \
	    --at rb=8.6e6 --at csens=10p --at wait=24 --at tread=2.62m

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: build pytest signoff pending

clean:
	rm -rf build
