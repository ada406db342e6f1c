PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export PDK_ROOT PDK KLAYOUT_PATH

PYTHON := build/venv/bin/python
CELLS := tia_feedback
CONFIGS := tia
LIBRARY := $(wildcard rhomatch/*.py)

.PHONY: all gds netlist signoff test setup clean
.DELETE_ON_ERROR:

all: gds netlist

setup: build/venv/.done

build/venv/.done: scripts/setup.sh pyproject.toml
	bash scripts/setup.sh

gds: $(CELLS:%=build/gds/%.gds)

netlist: $(CELLS:%=build/netlist/%.spice)

build/gds/%.gds: cells/%.py params/tia.toml $(LIBRARY)
	@mkdir -p $(@D)
	klayout -zz -r $< -rd out=$@

# schematics typed out from the parameter file
xschem/tia_feedback.sch: xschem/tia_feedback_sch.py params/tia.toml rhomatch/params.py
	python3 $< $@

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
	  -o ../build/netlist -N $*.spice $*.sch

signoff: setup all
	@status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

test: setup all
	$(PYTHON) -m pytest -q

clean:
	rm -rf build/gds build/netlist build/signoff
