PYTHON ?= python3
export PDK = ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CELLS := hb_inv_x2 hb_dff_c2mos_x1 hb_tap hb_fill1 hb_fill2 hb_fill4
SOURCES := $(wildcard basalt/*.py) tech/template.toml
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all cells tables study study-plot chain views docs test pytest signoff clean

all: cells tables study

cells: $(GDS)

tables:
	$(PYTHON) -m basalt.tables --out build/doc/tables

study:
	$(PYTHON) benches/device_study.py --out build/device_study --tables build/doc/tables

# the plots need matplotlib, which CI does not install
study-plot: study
	$(PYTHON) benches/plot_device_study.py --csv build/device_study/results.csv --out doc

# the rate search of the schematic chain takes minutes, so its report is committed and not rebuilt in CI
chain:
	$(PYTHON) benches/c2mos_chain.py --out build/c2mos_chain --table doc/runs/c2mos_chain.rst

build/gds/%.gds: cells/%.spice cells/%.toml $(SOURCES)
	$(PYTHON) -m basalt.generate $*

# copy the rebuilt views, placement reports and tables over the committed ones
views: cells
	cp build/lef/*.lef lef/
	cp build/cdl/*.cdl cdl/
	cp build/verilog/*.v verilog/
	cp build/gds/*.placement.txt doc/runs/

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
