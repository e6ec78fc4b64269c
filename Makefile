PYTHON ?= python3
export PDK = ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CELLS := hb_inv_x2 hb_tap hb_fill1 hb_fill2 hb_fill4
SOURCES := $(wildcard basalt/*.py) tech/template.toml
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all cells tables views docs test pytest signoff clean

all: cells tables

cells: $(GDS)

tables:
	$(PYTHON) -m basalt.tables --out build/doc/tables

build/gds/%.gds: cells/%.spice cells/%.toml $(SOURCES)
	$(PYTHON) -m basalt.generate $*

# copy the rebuilt views and tables over the committed ones
views: cells
	cp build/lef/*.lef lef/
	cp build/cdl/*.cdl cdl/
	cp build/verilog/*.v verilog/

docs: tables
	cp build/doc/tables/*.rst doc/tables/

pytest: cells
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/hb.toml

# each step prints its time for the CI log
test:
	@for step in all pytest signoff; do \
		begin=$$(date +%s); \
		$(MAKE) --no-print-directory $$step || exit 1; \
		echo "::: $$step took $$(( $$(date +%s) - begin )) s"; \
	done

clean:
	rm -rf build
