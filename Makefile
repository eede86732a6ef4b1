CELLS := rota_out2_dfg rota_out2_gc
PYTHON := python3
export PDK_ROOT ?= /opt/pdk

GDS := $(CELLS:%=build/gds/%.gds)
CDL := $(CELLS:%=build/cdl/%.cdl)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
SOURCES := template.toml cells.toml rota/template.py rota/kitlef.py rota/netlist.py

.PHONY: all cell views test pytest signoff timing clean

all: $(GDS) $(CDL) build/lef/rota.lef $(EXTRACTED) timing

build/gds/%.gds: layout/rota.rb layout/band.rb layout/devices.rb $(SOURCES)
	@mkdir -p build/gds
	klayout -b -r layout/rota.rb -rd cell=$* -rd out=$@

build/cdl/%.cdl: $(SOURCES)
	$(PYTHON) -m rota.netlist $* --out build/cdl

build/lef/rota.lef: $(GDS) rota/lef.py rota/gds.py rota/kitlef.py
	$(PYTHON) -m rota.lef --out $@ $(GDS)

build/extracted/%.spice: build/gds/%.gds cdl/%.cdl signoff/rota.toml
	signoff extract signoff/rota.toml $*

# pre-driver delays and shifter flips, schematic and extracted, beside the kit's cell
timing: $(EXTRACTED)
	$(PYTHON) -m rota.timing --out build/timing

# one cell's layout, schematic and extraction, as a planted fault needs
cell:
	@test -n "$(CELL)" || { echo "make cell CELL=NAME"; exit 2; }
	$(MAKE) build/gds/$(CELL).gds build/cdl/$(CELL).cdl
	signoff extract signoff/rota.toml $(CELL)

# copy the views just built over the committed ones
views: $(CDL) build/lef/rota.lef
	cp $(CDL) cdl/
	cp build/lef/rota.lef lef/rota.lef

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: $(GDS) $(CDL) build/lef/rota.lef
	signoff run signoff/rota.toml

test: pytest
	rm -rf build/gds build/cdl build/lef build/extracted
	$(MAKE) signoff
	$(MAKE) timing

clean:
	rm -rf build
