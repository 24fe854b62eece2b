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

.PHONY: all build channel test pytest modelcheck signoff plots-check pending settle-slow crossings records clean

all: channel

build: $(NETLISTS) build/calib.spice build/calib_cosim.vvp build/gm_probe.spice build/amp_probe.spice \
       build/dac_probe.spice build/expbias_probe.spice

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
# loops, the trim-source gates of the common-mode loops, the input pairs of
# the second stage and of the DAC's amplifier, and the bias's gate line
# gm is drawn, so its probe copy is made from the extracted netlist, whose
# devices are renumbered and split into fingers: every gate on xp, xn and
# vgp moves, but for the diode on vgp.
build/extracted/gm.spice: build/gm/gm.gds build/gm.spice signoff/gm.toml
	signoff extract signoff/gm.toml gm
	test -s $@

build/gm_probe.spice: build/extracted/gm.spice scripts/probe_netlist.py
	$(PYTHON) scripts/probe_netlist.py $< gm gm_probe $@ \
	    --gates xp=xp_gate --gates xn=xn_gate --gates vgp=vgp_gate \
	    --expose xp --expose xn --expose vgp

build/dac_probe.spice: build/dac.spice scripts/probe_netlist.py
	$(PYTHON) scripts/probe_netlist.py $< dac dac_probe $@ XMIS:2=sum_gate --expose sum

# The reference follower and the follower's own bias close through the gate
# line gref, so every gate on it moves together.
build/expbias_probe.spice: build/expbias.spice scripts/probe_netlist.py
	$(PYTHON) scripts/probe_netlist.py $< expbias expbias_probe $@ --gates gref=gref_gate --expose gref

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
# OpenROAD flow
# ---------------------------------------------------------------------------
.PHONY: flow

# calib through the stock flow at slow and fast, kept in build/flow
flow:
	sh flow/run.sh

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout-png

build: build/gm/gm.gds

# stdin is closed, so a script error ends Magic instead of leaving it at its
# prompt, and the missing GDS fails the target
build/gm/gm.gds: layout/gm.tcl
	@mkdir -p build/gm
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gm.tcl < /dev/null > build/gm/magic.log 2>&1
	test -s $@

# Picture of the drawn gm for the documents, committed
layout-png: build/gm/gm.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=build/gm/gm.gds -rd png=doc/gm_layout.png -rd width=900

# ---------------------------------------------------------------------------
# Datasheet plots
# ---------------------------------------------------------------------------
# Drawn from what a whole signoff run of the channel leaves in PLOTRUN. CI
# can set PLOTDIR to a folder in build/ to leave the committed pictures alone.
PLOTRUN ?= build/signoff/channel
PLOTDIR ?= doc

.PHONY: plots

plots:
	$(PYTHON) scripts/datasheet_plots.py $(PLOTRUN:%=--run %) --out $(PLOTDIR)

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
# Main job: the whole channel at tt and 1 MOhm, without the mismatch samples
channel: build
	signoff sim signoff/channel.toml channel --corner tt --samples 0 --at rb=1e6

pytest:
	$(PYTHON) -m pytest -q tests

# Every device size of the leaf netlists with the kit's parameter check on,
# which signoff's start-up file turns off
modelcheck: $(NETLISTS)
	$(PYTHON) scripts/model_check.py --out build/modelcheck $(NETLISTS)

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

# Each block's shortest bench once at the corner crossings that the supply
# and temperature ranges allow. The results are recorded in
# doc/design_notes.rst, failures too; signoff's verdict is not this target's.
CROSSINGS := ff_hot_low,ss_cold_high,ss_passive_low,ff_passive_high
CROSSING_BENCHES := biaswin expbias_tb dacstep dac_tb gm_tb amp_tb cmp_tb

crossings: build
	-for bench in $(CROSSING_BENCHES); do \
	    signoff sim records/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 \
	        --out build/signoff/crossings-$$bench; \
	done

# Runs that the design review asks for once: the channel at 0.72 MOhm with
# 10 pF, an open and a shorted sensor at ss and ff, and a supply ramp with pd
# low. Recorded in doc/design_notes.rst.
records: build
	-signoff sim signoff/channel.toml channel --corner tt,ss,ff --samples 0 \
	    --out build/signoff/records-slow-sensor --at rb=0.72e6 --at csens=10p
	-signoff sim signoff/channel.toml channel --corner ss,ff --samples 0 \
	    --out build/signoff/records-open --at rb=1e12
	-signoff sim signoff/channel.toml channel --corner ss,ff --samples 0 \
	    --out build/signoff/records-short --at rb=1
	-signoff sim signoff/channel.toml ramp --corner tt,ss,ff \
	    --out build/signoff/records-ramp

# ---------------------------------------------------------------------------
# Records on the model
# ---------------------------------------------------------------------------
# Calibration over 200 values of Rb and the DAC's steps over every code, on
# the model with each corner's parameters.
.PHONY: model-records
model-records: build
	signoff sim signoff/channel.toml model --corner tt,ss,ff --samples 0 \
	    --out build/signoff/model-records
	$(PYTHON) scripts/model_records.py --params build/signoff/model-records/spec/model \
	    --corners tt,ss,ff --count 200 --out doc/model_records.rst \
	    --notes doc/model_records_notes.rst

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# The plots are drawn from this run into build/plots, which shows that the
# script reads its outputs; the committed pictures in doc/ stay as they are.
plots-check:
	$(MAKE) plots PLOTDIR=build/plots

test: build pytest modelcheck signoff plots-check pending

clean:
	rm -rf build
