# nanpam4 build: cell netlists, channel model, tests and the main lane run

PYTHON  ?= .venv/bin/python
CELLS   := clkbuf ser2 retime4 mux4 predrv prebias drv pad bias sensor zqcal
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM  := xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG  := signoff/nanpam4.toml

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all venv netlists channel rtl-check gds pex ami layout-png ibis test lane signoff clean

all: netlists channel rtl-check gds pex ami

venv: .venv/.done

.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# xschem wants a ~/.xschem of its own
netlists: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells -N $*.spice $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/cells/$*.log; echo "xschem wrote no subcircuit $*"; exit 1; }

# drv layout: Magic runs the script in build/gds, so that no .mag lands in the tree
gds: build/gds/drv.gds

build/gds/drv.gds: layout/drv.tcl
	@mkdir -p build/gds
	rm -f $@
	cd build/gds && timeout 1200 $(MAGIC) ../../layout/drv.tcl < /dev/null > drv.log 2>&1 || { tail -20 drv.log; exit 1; }
	@if grep -q '^Error' build/gds/drv.log || [ ! -s $@ ]; then grep '^Error' build/gds/drv.log; echo "Magic wrote no layout"; rm -f $@; exit 1; fi

# the layout plot in doc/ is made by hand from this target and committed
layout-png: build/gds/drv.gds layout/render.py
	$(PYTHON_EXE) layout/render.py build/gds/drv.gds doc/layout_drv.png --cell drv --width 1400 --height 700

# extracted drv for the benches: signoff's extraction with each device's fingers folded back
pex: build/pex/drv.spice

build/pex/drv.spice: build/gds/drv.gds build/cells/drv.spice model/pex.py .venv/.done
	signoff extract -D drv_netlist= signoff/drv.toml drv
	$(PYTHON) -m model.pex build/extracted/drv.spice $@ --schematic build/cells/drv.spice

# the board team's IBIS file: each corner characterised, trained and run through the table decks
# in a process of its own, drv extracted
IBIS_JOBS ?= 3
ibis: netlists channel pex
	$(PYTHON) -m model.ibis_tables build --jobs $(IBIS_JOBS)

# Yosys reads the logic with its built-in slang front end; any warning stops the build
rtl-check:
	yosys -q -e '.*' -p 'read_slang -Weverything -Werror $(sort $(wildcard rtl/*.sv)); synth -top txlogic'

channel: build/channel/channel.spice

build/channel/channel.spice: model/channel.py .venv/.done
	$(PYTHON) -m model.channel build

# AMI library for the board team's simulators; no -march=native, so that it runs on any x86-64
AMIFLAGS := -std=c++17 -O2 -fPIC -shared -fvisibility=hidden -Wall -Wextra -Werror

ami: build/ami/nanpam4_ami.so

build/ami/nanpam4_ami.so: ami/nanpam4_ami.cpp
	@mkdir -p build/ami
	g++ $(AMIFLAGS) -o $@ $<

# the README's main command runs in its own test, which CI starts beside the signoff runs
test: all
	$(PYTHON) -m pytest -q -m 'not lane' tests

# signoff sim exits non-zero while a lane row is open, so the rows are judged by model.lane_rows,
# which fails only on a built row that failed
LANE_RUN := build/signoff/nanpam4.sim.lane/spec/lane/tt
lane: all
	@mkdir -p build/lane
	rm -f build/lane/eye_tt.png build/lane/signoff.log $(LANE_RUN)/eye.png
	signoff sim $(CONFIG) lane --corner tt 2>&1 | tee build/lane/signoff.log
	if [ -f $(LANE_RUN)/eye.png ]; then cp $(LANE_RUN)/eye.png build/lane/eye_tt.png; fi
	$(PYTHON) -m model.lane_rows build/lane/signoff.log --config $(CONFIG)

signoff: all
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

clean:
	rm -rf build
