# nanpam4 build: cell netlists, channel model, tests and the main lane run

PYTHON  ?= .venv/bin/python
CELLS   := clkbuf ser2 retime4 mux4 predrv prebias drv pad bias sensor zqcal
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM  := xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG  := signoff/nanpam4.toml

.PHONY: all venv netlists channel rtl-check test lane signoff clean

all: netlists channel rtl-check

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

# Yosys reads the logic with its built-in slang front end; any warning stops the build
rtl-check:
	yosys -q -e '.*' -p 'read_slang -Weverything -Werror $(sort $(wildcard rtl/*.sv)); synth -top txlogic'

channel: build/channel/channel.spice

build/channel/channel.spice: model/channel.py .venv/.done
	$(PYTHON) -m model.channel build

test: all
	$(PYTHON) -m pytest -q tests

lane: all
	signoff sim $(CONFIG) lane --corner tt
	mkdir -p build/lane && cp build/signoff/nanpam4.sim.lane/spec/lane/tt/eye.png build/lane/eye_tt.png

signoff: all
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

clean:
	rm -rf build
