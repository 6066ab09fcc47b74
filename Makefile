# Pixel tile build

SYSTEM_PYTHON ?= python3
VENV ?= build/venv
PYTHON := $(VENV)/bin/python
SIZES ?= sizes/pixel_tile.toml
BUILD ?= build
CELLS := pixel column pixel_tile
MAGIC := layout/run_magic.sh

NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)
LAYOUTS := $(CELLS:%=$(BUILD)/gds/%.gds)
LAYOUT_SOURCES := layout/build.tcl layout/lib.tcl layout/pixel.tcl layout/column.tcl layout/pixel_tile.tcl

.PHONY: setup netlists layout tile signoff unit test evaluate size convergence seeds plots clean

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

$(VENV)/plot-installed: $(VENV)/installed
	$(PYTHON) -m pip install --quiet -e ".[test,plot]"
	touch $@

netlists: $(NETLISTS) $(BUILD)/benches/operating.spice

$(NETLISTS) $(BUILD)/benches/operating.spice $(BUILD)/sizes.tcl &: $(VENV)/installed $(SIZES) $(wildcard cells/*.spice) $(wildcard sweep_sizer/*.py)
	$(PYTHON) -m sweep_sizer render --sizes $(SIZES) --templates cells --build $(BUILD)

layout: $(LAYOUTS)

$(BUILD)/gds/%.gds: $(BUILD)/sizes.tcl $(LAYOUT_SOURCES)
	@mkdir -p $(BUILD)/gds $(BUILD)/layout
	cd $(BUILD)/layout && SIZES_TCL=$(abspath $(BUILD)/sizes.tcl) CELL=$* GDS_OUT=$(abspath $@).tmp \
		$(abspath $(MAGIC)) $(abspath layout/build.tcl) > $*.log 2>&1 \
		|| { grep -E "DRC|rror" $*.log; echo "layout of $* failed, see $(BUILD)/layout/$*.log"; rm -f $(abspath $@).tmp; exit 1; }
	@grep -E "^DRC" $(BUILD)/layout/$*.log
	mv $@.tmp $@

tile: netlists layout

signoff: tile
	signoff run signoff/pixel_tile.toml

unit: setup
	$(PYTHON) -m pytest -q -rxX -n $$(nproc) tests

test: unit tile
	signoff run signoff/pixel_tile.toml; status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	$(PYTHON) -m sweep_sizer evaluate || status=1; exit $$status

# Worst figure, corner and margin of each binding row at schematic level
evaluate: setup
	$(PYTHON) -m sweep_sizer evaluate

# Recorded sizing study, written to the sizes file
size: setup
	$(PYTHON) -m sweep_sizer size

# Convergence plot of the three samplers' stored studies
convergence: $(VENV)/plot-installed
	$(PYTHON) studies/sizer_convergence.py

# End points and convergence of the stored studies of three seeds with the coordinate search
seeds: $(VENV)/plot-installed
	$(PYTHON) studies/search_seeds.py

# Datasheet plots from the last sign-off run
SPEC_RUNS ?= $(BUILD)/signoff/pixel_tile/spec
PLOT_TRANSFER ?= $(SPEC_RUNS)/transfer/ss_cold_trim_0.5
PLOT_SETTLE ?= $(SPEC_RUNS)/settle/ff_hot_cload_2p_trim_0
PLOT_OFFSET ?= $(SPEC_RUNS)/offset

plots: $(VENV)/plot-installed
	$(PYTHON) tools/bench_plots.py --transfer $(PLOT_TRANSFER) --settle $(PLOT_SETTLE) --label extracted --out doc
	$(PYTHON) tools/offset_plots.py --offset $(PLOT_OFFSET) --label extracted --out doc

clean:
	rm -rf $(BUILD)
