OUTPUTS := rota_out2_dfg rota_out2_gc
SPACERS := rota_fill rota_corner
CELLS := $(OUTPUTS) $(SPACERS)
SAMPLE := rota_ring_sample
PYTHON := python3
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

GDS := $(CELLS:%=build/gds/%.gds)
CDL := $(CELLS:%=build/cdl/%.cdl)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
SOURCES := template.toml cells.toml rota/template.py rota/kitlef.py rota/netlist.py
SPEC_RUNS := build/signoff/rota/report.json
LIBERTY := build/lib/rota_tt_1p2V_3p3V_25C.lib build/lib/rota_ss_1p08V_3p0V_125C.lib
VIEWS := $(LIBERTY) build/verilog/rota.v build/doc/datasheet.rst

.PHONY: all cell decks views test pytest signoff qa timing energy bench doc study ring clean

all: $(GDS) $(CDL) build/lef/rota.lef $(EXTRACTED) $(VIEWS) timing energy bench

build/gds/%.gds: layout/rota.rb layout/band.rb layout/devices.rb layout/spacers.rb $(SOURCES)
	@mkdir -p build/gds
	klayout -b -r layout/rota.rb -rd cell=$* -rd out=$@

build/cdl/%.cdl: $(SOURCES)
	$(PYTHON) -m rota.netlist $* --out build/cdl

# the abutted sample, from our cells' GDS and the kit's own
build/gds/$(SAMPLE).gds: layout/ring_sample.rb layout/devices.rb rota/sample.py cells.toml $(GDS)
	klayout -b -r layout/ring_sample.rb -rd out=$@

build/cdl/$(SAMPLE).cdl: rota/sample.py cells.toml $(CELLS:%=cdl/%.cdl)
	$(PYTHON) -m rota.sample --out build/cdl

build/lef/rota.lef: $(GDS) rota/lef.py rota/gds.py rota/kitlef.py
	$(PYTHON) -m rota.lef --out $@ $(GDS)

build/extracted/%.spice: build/gds/%.gds cdl/%.cdl signoff/rota.toml
	signoff extract signoff/rota.toml $*

# CHARACTERISATION AND VIEWS

build/char/tt.json: $(EXTRACTED) rota/char/characterise.py
	$(PYTHON) -m rota.char.characterise --out build/char

$(LIBERTY) &: build/char/tt.json rota/char/liberty.py lef/rota.lef
	$(PYTHON) -m rota.char.liberty --out build/lib build/char

build/verilog/rota.v: build/lib/rota_tt_1p2V_3p3V_25C.lib rota/char/verilog.py rota/char/tables.py
	$(PYTHON) -m rota.char.verilog --out $@ $<

build/doc/datasheet.rst: $(LIBERTY) rota/char/datasheet.py rota/char/tables.py cells.toml lef/rota.lef
	$(PYTHON) -m rota.char.datasheet --out $@ $(LIBERTY)

# signoff's runs of the bench decks, which the bench run and the plot read.
# make test leaves them from its whole signoff run, so this runs only where
# no signoff run has left a report.
$(SPEC_RUNS): | $(GDS) $(CDL) build/lef/rota.lef
	signoff run signoff/rota.toml --only spec

# bench decks for signoff, written again from the template and grade table
decks:
	$(PYTHON) -m rota.bench.decks --out build/benches

# undriven finger gates, body taps, gateless diffusion and the tied double
# guard rings of every output cell, and the rails of the abutted sample
qa: $(OUTPUTS:%=build/gds/%.gds) build/gds/$(SAMPLE).gds
	@status=0; for cell in $(OUTPUTS); do \
	  klayout -b -r qa/rota_qa.drc -rd input=build/gds/$$cell.gds -rd report=build/qa/$$cell.lyrdb || status=1; \
	done; \
	$(PYTHON) -m rota.sample --rails build/gds/$(SAMPLE).gds || status=1; exit $$status

# pre-driver delays and shifter flips, schematic and extracted, beside the kit's cell
timing: $(EXTRACTED)
	$(PYTHON) -m rota.bench.timing --out build/timing

# energy per cycle at 10 MHz and the pad and c2p capacitance at tt, beside the kit's cell
energy: $(EXTRACTED)
	$(PYTHON) -m rota.bench.energy --out build/energy

# the bench decks on the kit's cell, the models bench and the cross-checks
# of signoff's runs
bench: | $(SPEC_RUNS)
	$(PYTHON) -m rota.bench.beside --out build/bench

# PS-mode gate waveforms of both 2 mA cells from signoff's runs, for doc/esd.rst
doc: | $(SPEC_RUNS)
	$(PYTHON) -m rota.bench.plot --out build/doc

# turn-on and overdrive of rota_out2_dfg over the ramp range of the plan, outside CI
study: build/extracted/rota_out2_dfg.spice
	$(PYTHON) -m rota.study.ramp_family --out build/study/ramp_family

# a pad ring of both cells among the kit's supply pads, placed by OpenROAD's
# pad commands and checked site by site
ring:
	$(PYTHON) -m rota.ring plan --out build/ring
	RING_RUN=build/ring openroad -exit -no_init -no_splash -log build/ring/openroad.log flow/ring.tcl
	$(PYTHON) -m rota.ring check build/ring

# one cell's layout, schematic and extraction, as a planted fault needs
cell:
	@test -n "$(CELL)" || { echo "make cell CELL=NAME"; exit 2; }
	$(MAKE) build/gds/$(CELL).gds build/cdl/$(CELL).cdl
	signoff extract signoff/rota.toml $(CELL)

# copy the views and decks just built over the committed ones
views: $(CDL) build/cdl/$(SAMPLE).cdl build/lef/rota.lef decks $(VIEWS)
	cp $(CDL) build/cdl/$(SAMPLE).cdl cdl/
	cp build/lef/rota.lef lef/rota.lef
	cp build/benches/*.sp benches/
	cp $(LIBERTY) lib/
	cp build/verilog/rota.v verilog/rota.v
	cp build/doc/datasheet.rst doc/datasheet.rst

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: $(GDS) $(CDL) build/gds/$(SAMPLE).gds build/cdl/$(SAMPLE).cdl build/lef/rota.lef decks $(VIEWS)
	signoff run signoff/rota.toml

test: pytest
	rm -rf build/gds build/cdl build/lef build/extracted build/benches build/char build/lib build/verilog build/doc
	$(MAKE) signoff
	$(MAKE) qa
	$(MAKE) timing
	$(MAKE) energy
	$(MAKE) bench

clean:
	rm -rf build
