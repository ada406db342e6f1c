PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export PDK_ROOT PDK KLAYOUT_PATH

PYTHON := build/venv/bin/python
RUN ?= from the last signoff run
CELLS := tia_feedback tia_input_pair tia_load_mirror tia_bias tia
NETLISTS := tia_feedback tia_input_pair tia_load_mirror tia_bias tia
SUBCELLS := $(filter-out tia,$(NETLISTS))
BENCHES := ac noise step supply offset
CONFIGS := tia example
# the LEF writer reads GDS and draws none
LIBRARY := $(filter-out rhomatch/lef.py,$(wildcard rhomatch/*.py))
DESIGN := $(wildcard tia/*.py)
# builds run side by side on the cores that this process may use (nproc counts its affinity)
JOBS := $(shell nproc)

.PHONY: all gds netlist benches pex example lef models va-fit va-report signoff test setup clean sizing tables report cace-runs datasheet unit-width
.DELETE_ON_ERROR:

all: gds netlist benches pex example lef models

setup: build/venv/.done

build/venv/.done: scripts/setup.sh scripts/packages.sh pyproject.toml
	bash scripts/setup.sh

gds: $(CELLS:%=build/gds/%.gds)

netlist: $(NETLISTS:%=build/netlist/%.spice)

benches: $(BENCHES:%=benches/%.sp)

build/gds/%.gds: cells/%.py params/tia.toml $(LIBRARY) $(DESIGN)
	@mkdir -p $(@D)
	@# the kit's PCell code writes a fixed file name in the temporary folder, so parallel
	@# builds each get their own
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r $< -rd out=$@; \
	  status=$$?; rm -rf $$tmp; exit $$status

# the top cell reads its sub-cells' GDS
build/gds/tia.gds: $(SUBCELLS:%=build/gds/%.gds)

# the abstracts of the TIA and of the example block, from their GDS and the port order of their
# netlists; lef/ holds the committed copies that signoff compares with these. The TIA is fed at
# its two star points alone, so each of its supplies must stay one pin shape
lef: build/lef/tia.lef build/lef/matched_block.lef

build/lef/tia.lef: build/gds/tia.gds build/netlist/tia.spice rhomatch/lef.py | build/venv/.done
	@mkdir -p $(@D)
	$(PYTHON) -m rhomatch.lef build/gds/tia.gds tia $@ --netlist build/netlist/tia.spice \
	  --power vdd --ground vss --single vdd --single vss

build/lef/matched_block.lef: build/example/matched_block.gds examples/matched_block.spice rhomatch/lef.py | build/venv/.done
	@mkdir -p $(@D)
	$(PYTHON) -m rhomatch.lef build/example/matched_block.gds matched_block $@ \
	  --netlist examples/matched_block.spice --power vdd --ground vss

# the TIA's Verilog-A model, compiled for ngspice; python3 -m tia.vamodel fit writes its
# parameters from the extracted netlist, and tests/test_vamodel.py checks it against that netlist
models: build/models/tia.osdi

build/models/tia.osdi: models/tia.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the model's parameters, one card a corner, from the benches on the extracted netlist; by hand,
# after a change to the design, like make sizing
va-fit: setup benches build/pex/tia.spice
	$(PYTHON) -m tia.vamodel fit
	$(MAKE) models

# the model against the extracted netlist at every corner, as a table for doc/design.rst; RUN names the run
va-report: setup benches models build/pex/tia.spice
	$(PYTHON) -m tia.vamodel check --rst doc/vamodel.rst --run "$(RUN)"

# the README's example block, run as a user of the library runs it, and its typed-out schematic
example: build/example/matched_block.gds examples/matched_block.spice

build/example/matched_block.gds: examples/matched_block.py $(LIBRARY)
	@mkdir -p $(@D)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PYTHONPATH=$(CURDIR) klayout -zz -r $< -rd out=$@; \
	  status=$$?; rm -rf $$tmp; exit $$status

examples/matched_block.spice: examples/matched_block_netlist.py
	python3 $< $@

# schematics typed out from the parameter file
xschem/tia_feedback.sch: xschem/tia_feedback_sch.py params/tia.toml tia/params.py
	python3 $< $@

xschem/tia_input_pair.sch xschem/tia_load_mirror.sch xschem/tia_bias.sch xschem/tia.sch &: \
  xschem/tia_sch.py params/tia.toml tia/params.py \
  $(SUBCELLS:%=xschem/%.sym)
	python3 $< xschem

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
	  -o ../build/netlist -N $*.spice $*.sch

# the pin order comes from the symbol, and the top takes in every sub-cell
$(NETLISTS:%=build/netlist/%.spice): build/netlist/%.spice: xschem/%.sym
build/netlist/tia.spice: $(SUBCELLS:%=xschem/%.sch) $(SUBCELLS:%=xschem/%.sym)

# signoff's decks come from CACE's testbench templates: tia.decks drops the elements that only
# CACE reads, writes signoff's names in the placeholders' place and netlists with a second rc,
# because the cells' rc netlists the top level as a .subckt
benches/%.sp: cace/templates/tb_%.sch tia/decks.py xschem/xschemrc xschem/xschemrc_tb \
  $(NETLISTS:%=xschem/%.sch) $(wildcard xschem/*.sym)
	python3 -m tia.decks $< $@

# extraction with wire resistance by klayout-pex (2.5D engine, RC), one run folder a cell.
# cap_cmim stays a device only with --blackbox. TICER drops the nodes faster than 0.1 ps,
# which takes the whole TIA from 8457 wire resistors to 794 and its transient benches
# from about 260 s to 21 s, with the same ac figures.
pex: $(CELLS:%=build/pex/%.spice)

build/pex/%.spice: build/gds/%.gds build/netlist/%.spice rhomatch/kpex.py | build/venv/.done
	@rm -rf build/pex/$*.run && mkdir -p build/pex/$*.run
	build/kpex/bin/kpex extract --pdk ihp_sg13g2 --gds build/gds/$*.gds --cell $* \
	  --schematic build/netlist/$*.spice --2.5D --mode RC --blackbox y --threads 1 \
	  --reduce ticer --reduce-tau 0.1p \
	  --out-dir build/pex/$*.run --out-netlist build/pex/$*.run/$*.spice \
	  > build/pex/$*.log 2>&1 \
	  || { tail -20 build/pex/$*.log; echo "klayout-pex failed on $*" >&2; exit 1; }
	$(PYTHON) -m rhomatch.kpex build/pex/$*.run/$*.spice build/netlist/$*.spice $* $@

# the CACE table, typed out from the locked limits and the testbench templates
cace/tia.yaml: tia/cace.py signoff/tia.limits.toml $(wildcard cace/templates/*.sch) | build/venv/.done
	$(PYTHON) -m tia.cace table

# CACE on the schematic and on the extracted netlist that signoff signs off, at every corner,
# or at the one corner that CACE_CORNER names (CI runs tt); the datasheet needs every corner
cace-runs: setup gds netlist pex cace/tia.yaml
	rm -f build/cace/runs/index.json
	$(PYTHON) -m tia.cace run schematic $(CACE_CORNER)
	$(PYTHON) -m tia.cace run rcx $(CACE_CORNER)

# the datasheet from CACE's runs and the last signoff run; RUN names the run
datasheet: cace-runs
	@test -f build/signoff/tia/report.json || { echo "no signoff report; run make signoff first" >&2; exit 1; }
	$(PYTHON) -m tia.datasheet --run "$(RUN)" --out doc/datasheet.rst --plots doc/datasheet

# sizing by hand: the gm/ID tables, then the parameter file from them and the sweeps
tables: setup
	$(PYTHON) scripts/gmid_tables.py

sizing: setup
	$(PYTHON) -m tia.sizing params/tia.toml

# the unit width of a matched rppd pair by equations 7.6A and 7.6B of The Art of Analog Layout,
# section 7.2.1, with the matching target given as a pair that matches as wanted, and what the
# kit's mismatch model gives for both: make unit-width PAIR="100000 100000" REFERENCE="6 10000"
unit-width: setup
	$(PYTHON) scripts/unit_width.py --pair $(PAIR) --reference $(REFERENCE)

signoff: setup
	$(MAKE) -j$(JOBS) all
	@status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

# the extraction of each cell in the last signoff run, for doc/design.rst; RUN names the run
report: setup
	$(PYTHON) scripts/extraction_report.py build/signoff/tia/report.json --run "$(RUN)" > build/extraction.rst
	mv build/extraction.rst doc/extraction.rst

test: setup
	$(MAKE) -j$(JOBS) all
	$(PYTHON) -m pytest -q

clean:
	rm -rf build/gds build/netlist build/pex build/signoff build/example build/lef build/models
	rm -f $(BENCHES:%=benches/%.sp)
