PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
CELL_VERILOG := $(KIT)/libs.ref/sg13g2_stdcell/verilog
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON := .venv/bin/python
PYTHON_EXE ?= python3
CONFIG := signoff/sagpulse.toml
TRANSISTOR_CONFIG := benches/burst_transistors.toml
BENCH ?= burst
CORNER ?= tt

export PDK_ROOT
export TMPDIR := /tmp

SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)

.PHONY: all setup netlist seq cosim layout model plot build bench burst burst-transistors burst-train datasheet-plots crossings sequencer-current average-power test signoff clean
.DELETE_ON_ERROR:

all: build

# ENVIRONMENT
setup: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# CORE NETLIST
netlist: build/xschem/sagpulse_core.spice

build/xschem/sagpulse_core.spice: $(SCHEMATICS)
	mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o ../build/xschem -N sagpulse_core.spice sagpulse_core.sch
	! grep -q 'IS MISSING' $@

# SEQUENCER
seq: build/seq/sagpulse_seq.spice build/seq/sagpulse_seq_on.spice

# The stock OpenROAD flow synthesises, places and routes the sequencer, and its final netlist is
# the one netlist that the transistor decks and the co-simulation read. The flow leaves fill
# cells out of 6_final.v, and the copy is checked for them because they have no SPICE devices.
FLOW_SOURCES := rtl/sagpulse_seq.sv flow/logic_flow.sh flow/flow_report.py $(wildcard flow/orfs/*)

build/seq/sagpulse_seq.v: $(FLOW_SOURCES)
	rm -rf build/flow
	flow/logic_flow.sh build/flow
	mkdir -p build/seq
	cp build/flow/results/ihp-sg13g2/sagpulse_seq/base/6_final.v $@
	! grep -Eq 'sg13g2_(fill|decap)' $@

build/seq/sagpulse_seq.cdl: build/seq/sagpulse_seq.v flow/seq_cdl.tcl
	openroad -exit -no_init flow/seq_cdl.tcl > build/seq/cdl.log 2>&1 || (cat build/seq/cdl.log; exit 1)

build/seq/sagpulse_seq.spice: build/seq/sagpulse_seq.cdl flow/seq_pins.py
	$(PYTHON) flow/seq_pins.py build/seq/sagpulse_seq.cdl build/seq/sagpulse_seq.v $@

build/seq/sagpulse_seq_%.spice: build/seq/sagpulse_seq.spice flow/seq_state.py
	$(PYTHON) flow/seq_state.py $* build/seq/sagpulse_seq.spice $@

# CO-SIMULATED SEQUENCER
# Icarus refuses the kit's ifnone lines, so only those are dropped. The specify blocks stay,
# because the kit's flops read the delayed_* nets declared there.
cosim: build/seq/sagpulse_seq_cosim.vvp

build/seq/sg13g2_stdcell_cosim.v: $(CELL_VERILOG)/sg13g2_stdcell.v
	mkdir -p build/seq
	sed '/^[[:space:]]*ifnone[[:space:]]*$$/d' $< > $@
	! grep -q ifnone $@

# d_cosim maps its vectors onto the top module's ports in their order, and the flow writes them
# sorted by name, so a small top restores the order of the RTL.
build/seq/sagpulse_seq_cosim.vvp: flow/sagpulse_seq_cosim.v build/seq/sagpulse_seq.v build/seq/sg13g2_stdcell_cosim.v
	iverilog -g2012 -s sagpulse_seq_cosim -o $@ $^ $(CELL_VERILOG)/sg13g2_udp.v

# CORE LAYOUT
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/sagpulse_core_extracted.spice

build/layout/sagpulse_core.gds: layout/sagpulse_core.tcl layout/add_extblock.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sagpulse_core.tcl build/layout > build/layout/magic.log 2>&1 \
	    || (tail -20 build/layout/magic.log; exit 1)
	! grep -q '^CLASH' build/layout/magic.log || (grep '^CLASH' build/layout/magic.log; exit 1)
	$(PYTHON_EXE) layout/add_extblock.py $@

# Magic extracts each finger as its own device, which made the whole-circuit runs about fifteen
# times slower. The equal parallel fingers of each device are merged into one instance with m,
# which keeps the sums of their junctions, and every extracted capacitance is kept.
build/layout/sagpulse_core_extracted.spice: build/layout/sagpulse_core.gds build/xschem/sagpulse_core.spice flow/merge_fingers.py
	signoff extract signoff/core.toml sagpulse_core
	$(PYTHON) flow/merge_fingers.py build/extracted/sagpulse_core.spice $@

plot: doc/sagpulse_core_layout.png

doc/sagpulse_core_layout.png: build/layout/sagpulse_core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# BEHAVIOURAL MODEL
model: build/model/sagpulse.osdi

build/model/sagpulse.osdi: model/sagpulse.va
	mkdir -p build/model
	openvaf $< -o $@

build: setup netlist seq cosim layout model

# BENCHES
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

burst: BENCH = burst
burst: CORNER = tt
burst: bench

# BURST WITH THE TRANSISTOR SEQUENCER
# Outside CI, since each corner takes about 65 to 75 minutes: the same deck on spice/sagpulse.spice.
build/transistors/burst.sp: benches/burst.sp
	mkdir -p build/transistors
	sed -e 's#^\.include spice/sagpulse_cosim\.spice$$#.include spice/sagpulse.spice#' \
	    -e 's#^\(xdut .*\) sagpulse_cosim$$#\1 sagpulse#' $< > $@
	grep -q '^\.include spice/sagpulse\.spice$$' $@
	grep -q '^xdut .* sagpulse$$' $@

burst-transistors: build build/transistors/burst.sp
	signoff sim $(TRANSISTOR_CONFIG) burst --corner tt,ss_cold -j 2 --out build/burst-transistors

# BURST TRAIN ON THE MODEL
# At each corner the model bench fits the extracted core on channels 2, 1 and 3 (its rows without at,
# and those at channel 1 and 3), then each fitted model runs 204 bursts with off times from one cycle
# to 1.0016 us on its channel. ss_rc_bcs_hot has the least pulse fidelity of the six corners. A bench
# that misses one of its own rows still leaves its fits, so its status is logged and the trains go on.
# The summary is written even when a corner or channel fails, and the target fails after it.
BURST_TRAIN_CORNERS ?= tt ss_rc_bcs_hot
BURST_TRAIN_CHANNELS := 1 2 3

burst-train: build
	mkdir -p build/burst-train runs
	status=0; for corner in $(BURST_TRAIN_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/burst-train/$$corner \
	        > build/burst-train/$$corner.bench.log 2>&1; \
	    echo "exit status $$?" >> build/burst-train/$$corner.bench.log; \
	    for channel in $(BURST_TRAIN_CHANNELS); do \
	        run=$${corner}_channel_$$channel; \
	        folder=$$corner; [ $$channel = 2 ] || folder=$$run; \
	        rm -f build/burst-train/$$run.csv; \
	        $(PYTHON) -m meas.burst_train run --corner $$corner --channel $$channel \
	            --bench build/burst-train/$$corner/spec/model/$$folder --init build/burst-train/$$corner/spice \
	            --work build/burst-train/$$corner/train_channel_$$channel --csv build/burst-train/$$run.csv \
	            > build/burst-train/$$run.train.log 2>&1 || status=1; \
	        tail -1 build/burst-train/$$run.train.log; \
	    done; \
	done; \
	$(PYTHON) -m meas.burst_train summary --build build/burst-train --csv runs/burst_train.csv \
	    --markdown runs/burst_train.md --commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ', with local changes')" \
	    $(BURST_TRAIN_CORNERS) || status=1; \
	exit $$status

# DATASHEET PLOTS
# The small-signal benches, the reference pulse and the wake at the five corners, on the extracted
# core, drawn with the burst train recorded in runs/. About seven minutes on three cores.
DATASHEET_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

datasheet-plots: build
	signoff sim $(CONFIG) sparams noise pulse wake p1db --corner $(DATASHEET_CORNERS) --samples 0 -j 3 --out build/datasheet
	PYTHONPATH=. $(PYTHON) doc/plot_datasheet.py build/datasheet runs/burst_train.csv doc

# CROSSINGS
# Each block's shortest bench at the corners that cross the specification's ranges, outside CI.
# make -j4 crossings runs four at once, about ten minutes in all. One bench or crossing can be asked
# for alone (make crossings CROSSING_BENCHES=wake CROSSINGS=ff_hot_low). The summary lists every
# log in build/crossings, so such a run stays in it.
CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS ?= ss_cold ff_hot_low ff_rc_wcs_cold ff_rc_wcs_hot ss_rc_bcs_cold ss_rc_bcs_hot
CROSSING_BENCHES ?= startup sparams op wake
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench).$(corner).log))

crossings: $(CROSSING_RUNS)
	for log in build/crossings/*.log; do \
	    grep -E '^[$$] |^commit |^[a-z_]+ [a-z0-9_]+( mismatch)?: |^row |^exit status' $$log; echo; \
	done > build/crossings/summary.txt
	cat build/crossings/summary.txt
	failed="$$(grep -L '^exit status 0$$' $(CROSSING_RUNS))"; \
	if [ -n "$$failed" ]; then echo "runs with a missed row or an error:" $$failed; exit 1; fi

# A run that misses a row exits non-zero too. Its log is kept with the status, and the
# target fails once every run has been made.
build/crossings/%.log: build
	mkdir -p build/crossings
	set -- $(subst ., ,$*); \
	command="signoff sim $(CROSSINGS_CONFIG) $$1 --corner $$2 -j 1 --out build/crossings/runs/$*"; \
	{ echo "$$ $$command"; \
	  echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ', with local changes')"; \
	  $$command; echo "exit status $$?"; } > $@ 2>&1

# SEQUENCER CURRENT
# The average power benches take the transistor sequencer's vddd figures from runs/sequencer_current.toml,
# because benches share no results: its current on and in power-down from the power and standby benches,
# both with the clock gate shut, and the charge of each wake, with the gate open, from the
# sequencer_windows bench. The record holds a digest of the sequencer's RTL and of the three decks,
# and the average power benches fail once one of them changes, until this target is run again and
# its record committed. About 12 minutes on two cores.
SEQUENCER_DIR := build/sequencer-current
SEQUENCER_BENCHES_COMMAND := signoff sim $(CONFIG) power standby --corner tt -j 1 --out $(SEQUENCER_DIR)/benches
SEQUENCER_WINDOWS_COMMAND := signoff sim benches/average_power.toml sequencer_windows --corner tt -j 1 --out $(SEQUENCER_DIR)/windows

sequencer-current: build
	rm -rf $(SEQUENCER_DIR)
	$(SEQUENCER_BENCHES_COMMAND) & $(SEQUENCER_WINDOWS_COMMAND); wait
	$(PYTHON) -m meas.average_power record --corner tt \
	    --power $(SEQUENCER_DIR)/benches/spec/power/tt/post.log --standby $(SEQUENCER_DIR)/benches/spec/standby/tt/post.log \
	    --windows $(SEQUENCER_DIR)/windows/spec/sequencer_windows/tt/post.log \
	    --command "$(SEQUENCER_BENCHES_COMMAND)" --command "$(SEQUENCER_WINDOWS_COMMAND)" \
	    --commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ', with local changes')"
	cat runs/sequencer_current.toml

# AVERAGE POWER OF EACH DATA RATE
# The 0.85 Mb/s deck is the row average_power_085 in CI, and the 0.11 and 6.81 Mb/s decks run from
# their own configuration. All three at tt, channel 2, the 0.11 Mb/s run alongside the other two,
# about 1.5 minutes on two cores. Each log keeps its command, exit status and run time, the summary is
# written even when a run fails, and the target fails after it.
AVERAGE_POWER_CONFIG := benches/average_power.toml
AVERAGE_POWER_DIR := build/average-power

define average_power_run
{ command="signoff sim $(1) average_power_$(2) --corner tt -j 1 --out $(AVERAGE_POWER_DIR)/$(2)"; \
  echo "$$ $$command"; start=$$(date +%s); $$command; \
  echo "exit status $$? after $$(( $$(date +%s) - start )) s"; } > $(AVERAGE_POWER_DIR)/$(2).log 2>&1
endef

average-power: build
	rm -rf $(AVERAGE_POWER_DIR)
	mkdir -p $(AVERAGE_POWER_DIR) runs
	$(call average_power_run,$(AVERAGE_POWER_CONFIG),011) & \
	$(call average_power_run,$(AVERAGE_POWER_CONFIG),681); \
	$(call average_power_run,$(CONFIG),085); \
	wait
	$(PYTHON) -m meas.average_power summary --command "make average-power" \
	    --commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ', with local changes')" \
	    $(foreach mode,011 085 681,--run $(mode) $(AVERAGE_POWER_DIR)/$(mode)/spec/average_power_$(mode)/tt/post.log $(AVERAGE_POWER_DIR)/$(mode).log) \
	    --out runs/average_power.md; \
	status=$$?; cat runs/average_power.md; exit $$status

test: setup model
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build

# INPUT CAPACITOR BANK SWEEP
# Outside CI. The candidates for the switched input capacitor replace the bank in the schematic
# core, with their estimated wiring, and the core as drawn runs from its extraction. Channels 1
# to 3 at tt and ss_hot, then the wake that switches the bank on the wake edge, on the extracted
# core. About ten minutes on two cores. make bank-sweep BANK_CORNERS=tt,ss_cold,... runs others.
BANK_CONFIG := benches/bank_sweep.toml
BANK_CORNERS ?= tt,ss_hot

.PHONY: bank-sweep
bank-sweep: build
	rm -rf build/bank-sweep
	signoff sim $(BANK_CONFIG) bank --corner $(BANK_CORNERS) --samples 0 --schematic -j 2 --out build/bank-sweep/schematic
	signoff sim $(BANK_CONFIG) bank_netlist --corner $(BANK_CORNERS) --samples 0 -j 2 --out build/bank-sweep/extracted
	signoff sim $(BANK_CONFIG) bank_wake --corner $(BANK_CORNERS) --samples 0 -j 2 --out build/bank-sweep/wake
	$(PYTHON) benches/bank_sweep.py table build/bank-sweep/schematic build/bank-sweep/extracted > build/bank-sweep/table.md
	echo >> build/bank-sweep/table.md
	$(PYTHON) benches/bank_sweep.py wake-table build/bank-sweep/wake >> build/bank-sweep/table.md
	cat build/bank-sweep/table.md

# WAKE KICK SWEEP
# Outside CI. The candidates for the cure of the wake kick are added to the extracted core with their
# wiring estimated, and the core as drawn runs as it stands: a sleep and a wake with a tone at
# channels 1 to 3, then S-parameters and noise. make kick-sweep KICK_CORNERS=tt,ss_cold,...
# KICK_CANDIDATES="netlist ..." runs others.
KICK_CONFIG := benches/kick_sweep.toml
KICK_CORNERS ?= tt,ff_cold,ss_hot
KICK_CANDIDATES ?=
export KICK_CANDIDATES

.PHONY: kick-sweep
kick-sweep: build
	rm -rf build/kick-sweep
	signoff sim $(KICK_CONFIG) kick_wake --corner $(KICK_CORNERS) --samples 0 -j 3 --out build/kick-sweep/wake
	signoff sim $(KICK_CONFIG) kick_small --corner $(KICK_CORNERS) --samples 0 -j 3 --out build/kick-sweep/small
	$(PYTHON) benches/kick_sweep.py table wake build/kick-sweep/wake > build/kick-sweep/table.md
	echo >> build/kick-sweep/table.md
	$(PYTHON) benches/kick_sweep.py table small build/kick-sweep/small >> build/kick-sweep/table.md
	cat build/kick-sweep/table.md
