PYTHON ?= python3
export PDK = ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CELLS := hb_inv_x2 hb_tap hb_fill1 hb_fill2 hb_fill4
SOURCES := $(wildcard basalt/*.py) tech/template.toml
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all cells views docs test pytest signoff clean

all: cells

cells: $(GDS)

build/gds/%.gds: cells/%.spice cells/%.toml $(SOURCES)
	$(PYTHON) -m basalt.generate $*

# copy the rebuilt views over the committed ones
views: cells
	cp build/lef/*.lef lef/
	cp build/cdl/*.cdl cdl/
	cp build/verilog/*.v verilog/

docs:
	$(PYTHON) -m basalt.tables

pytest: cells
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/hb.toml

test: cells pytest signoff

clean:
	rm -rf build
