PYTHON ?= python3
export PDK = ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

# the blocks, which signoff extracts like the cells; hb_showcase is its routed block
BLOCKS := hb_sr8_c2mos hb_sr8_dice hb_showcase
CELLS := hb_inv_x2 hb_dff_c2mos_x1 hb_dff_dice_x1 hb_tap hb_fill1 hb_fill2 hb_fill4
SOURCES := $(wildcard basalt/*.py) tech/template.toml
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all cells tables study study-plot chain trim-study cell-chain pair-strikes extract characterise verilog datasheets block views docs test pytest signoff clean

DATASHEETS := hb_inv_x2 hb_dff_c2mos_x1 hb_dff_dice_x1

all: cells tables study extract characterise verilog datasheets block

cells: $(GDS)

tables:
	$(PYTHON) -m basalt.tables --out build/doc/tables

study: build/device_study/done

build/device_study/done: benches/device_study.py $(wildcard benches/device_study/*) basalt/ngspice.py tech/template.toml signoff/hb.limits.toml
	$(PYTHON) benches/device_study.py --out build/device_study --tables build/doc/tables
	touch $@

# the plots need matplotlib, which CI does not install
study-plot: study
	$(PYTHON) benches/plot_device_study.py --csv build/device_study/results.csv --out doc

# the rate searches of the chains take minutes, so their reports are committed and not rebuilt in CI
chain:
	$(PYTHON) benches/c2mos_chain.py --out build/c2mos_chain --table doc/runs/c2mos_chain.rst

trim-study:
	$(PYTHON) benches/trim_study.py --out build/trim_study --table doc/runs/trim_study.rst

cell-chain: extract
	$(PYTHON) benches/cell_chain.py --folder build/cell_chain --table doc/runs/cell_chain.rst

# every pair of each DICE latch struck at once, 8 core-minutes a flop for both corners, so its table is committed
pair-strikes: extract
	$(PYTHON) benches/seu.py --pairs --extracted build/extracted --corner typ_1p20V_25C slow_1p08V_125C --table doc/runs/pair_strikes.rst

build/gds/%.gds: cells/%.spice cells/%.toml $(SOURCES)
	$(PYTHON) -m basalt.generate $*

# the netlists that signoff simulates, and the kit's flop that the datasheets compare with
extract: build/extracted/done

build/extracted/done: $(GDS) $(BLOCKS:%=build/block/%/done)
	signoff extract signoff/hb.toml
	signoff extract signoff/hb.toml sg13g2_dfrbp_1
	touch $@

# a stamp, so that make signoff after make all does not characterise again
characterise: build/lib/done

build/lib/done: build/extracted/done $(SOURCES) $(wildcard cells/*.toml lef/*.lef) signoff/hb.toml signoff/hb.limits.toml
	$(PYTHON) -m basalt.characterise
	touch $@

# specify blocks from the typical Liberty
verilog: characterise
	$(PYTHON) -m basalt.verilog $(CELLS) --lib build/lib/hb_sg13g2_typ_1p20V_25C.lib --out build/verilog

datasheets: characterise
	$(PYTHON) -m basalt.datasheet $(DATASHEETS) --out build/doc/datasheets

# the routed blocks
block: $(BLOCKS:%=build/block/%/done)

build/block/%/done: blocks/%.v flow/%.sdc $(wildcard flow/*.py flow/*.tcl) $(GDS) $(wildcard lef/*.lef lib/*.lib verilog/*.v)
	$(PYTHON) -m flow.build_block $*
	touch $@

# copy the rebuilt views, placement and routing reports, Liberty and tables over the committed ones
views: cells characterise verilog
	cp build/lef/*.lef lef/
	cp build/cdl/*.cdl cdl/
	cp build/verilog/*.v verilog/
	cp build/gds/*.placement.txt doc/runs/
	cp build/gds/*.routing.txt doc/runs/
	cp build/lib/*.lib lib/

docs: tables study datasheets
	cp build/doc/tables/*.rst doc/tables/
	mkdir -p doc/datasheets
	cp build/doc/datasheets/*.rst doc/datasheets/

# pytest runs as parallel jobs, one a test file, with the slow router cases each in a job of its own
PYTEST := $(PYTHON) -m pytest -q -p no:cacheprovider
PYTEST_TEMP := $(CURDIR)/build/pytest
PYTEST_FILES := $(filter-out test_repair test_gate_changes,$(patsubst tests/%.py,%,$(wildcard tests/test_*.py)))
GATE_CASES := c2mos_gate_2 c2mos_gate_3 dice_gate_3 dice_gate_5 c2mos_gate_vss_1 c2mos_gate_vss_2 c2mos_gate_vss_3 without_its_diffusion

.PHONY: pytest-repair pytest-repair-proof

pytest: $(PYTEST_FILES:%=pytest-file-%) $(GATE_CASES:%=pytest-gate-%) pytest-repair pytest-repair-proof

pytest-file-%: cells
	mkdir -p $(PYTEST_TEMP)
	$(PYTEST) --basetemp=$(PYTEST_TEMP)/$* tests/$*.py

pytest-gate-%: cells
	mkdir -p $(PYTEST_TEMP)
	$(PYTEST) --basetemp=$(PYTEST_TEMP)/$* tests/test_gate_changes.py -k $*

pytest-repair: cells
	mkdir -p $(PYTEST_TEMP)
	$(PYTEST) --basetemp=$(PYTEST_TEMP)/repair tests/test_repair.py -k "not full_proof"

pytest-repair-proof: cells
	mkdir -p $(PYTEST_TEMP)
	$(PYTEST) --basetemp=$(PYTEST_TEMP)/repair_proof tests/test_repair.py -k full_proof

signoff: all
	signoff run signoff/hb.toml

# each step prints its time for the CI log, and the cells step the time of each cell
test:
	@for step in cells all pytest signoff; do \
		begin=$$(date +%s); \
		$(MAKE) --no-print-directory --output-sync=target -j$$(nproc) $$step || exit 1; \
		echo "::: $$step took $$(( $$(date +%s) - begin )) s"; \
	done

clean:
	rm -rf build
