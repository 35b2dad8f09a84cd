PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON := .venv/bin/python
PYTHON_EXE ?= python3
CONFIG := signoff/sagpulse.toml
BENCH ?= burst
CORNER ?= tt

export PDK_ROOT
export TMPDIR := /tmp

SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)

.PHONY: all setup netlist seq layout plot build bench burst test signoff clean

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
seq: build/seq/sagpulse_seq.spice build/seq/sagpulse_seq_on.spice build/seq/sagpulse_seq_idle.spice

build/seq/sagpulse_seq.v: rtl/sagpulse_seq.sv flow/synth_seq.ys
	mkdir -p build/seq
	ln -sf $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/seq/stdcell_typ.lib
	yosys -q -s flow/synth_seq.ys -l build/seq/synth.log

build/seq/sagpulse_seq.cdl: build/seq/sagpulse_seq.v flow/seq_cdl.tcl
	openroad -exit -no_init flow/seq_cdl.tcl > build/seq/cdl.log 2>&1 || (cat build/seq/cdl.log; exit 1)

build/seq/sagpulse_seq.spice: build/seq/sagpulse_seq.cdl flow/seq_pins.py
	$(PYTHON) flow/seq_pins.py build/seq/sagpulse_seq.cdl build/seq/sagpulse_seq.v $@

build/seq/sagpulse_seq_%.spice: build/seq/sagpulse_seq.spice flow/seq_state.py
	$(PYTHON) flow/seq_state.py $* build/seq/sagpulse_seq.spice $@

# CORE LAYOUT
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/sagpulse_core.gds

build/layout/sagpulse_core.gds: layout/sagpulse_core.tcl layout/add_extblock.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sagpulse_core.tcl build/layout > build/layout/magic.log 2>&1 \
	    || (tail -20 build/layout/magic.log; exit 1)
	! grep -q '^CLASH' build/layout/magic.log || (grep '^CLASH' build/layout/magic.log; exit 1)
	$(PYTHON_EXE) layout/add_extblock.py $@

plot: doc/sagpulse_core_layout.png

doc/sagpulse_core_layout.png: build/layout/sagpulse_core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

build: setup netlist seq layout

# BENCHES
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

burst: BENCH = burst
burst: CORNER = tt
burst: bench

test: setup
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
