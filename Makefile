# slical build and checks

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
DRC := $(PYTHON_EXE) $(KIT)/libs.tech/klayout/tech/drc/run_drc.py
LVS := $(PYTHON_EXE) $(KIT)/libs.tech/klayout/tech/lvs/run_lvs.py
BUILD := build

.PHONY: all test signoff unit-check layout array-check

all: build

test:
	python3 -m pytest -q tests
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; done

# Unit capacitor and tile through the kit's DRC and LVS
unit-check:
	rm -rf $(BUILD)/unit && mkdir -p $(BUILD)/unit
	cd $(BUILD)/unit && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/unit_tile.tcl > magic.log 2>&1
	for cell in cmim_unit cmim_tile; do \
	  $(DRC) --path=$(BUILD)/unit/$$cell.gds --topcell=$$cell --run_dir=$(BUILD)/unit/drc_$$cell --no_density > $(BUILD)/unit/drc_$$cell.log 2>&1 || exit 1; \
	  grep -q "No DRC violations" $(BUILD)/unit/drc_$$cell.log || { echo "$$cell: DRC errors"; exit 1; }; \
	  $(LVS) --layout=$(BUILD)/unit/$$cell.gds --netlist=layout/$$cell.cdl --topcell=$$cell --run_dir=$(BUILD)/unit/lvs_$$cell > $(BUILD)/unit/lvs_$$cell.log 2>&1 || exit 1; \
	  grep -q "Netlists match" $(BUILD)/unit/lvs_$$cell.log || { echo "$$cell: LVS mismatch"; exit 1; }; \
	  echo "$$cell: DRC clean, LVS match"; \
	done

# One cdac side: the capacitor array over the switch row, written to build/layout/cdac.gds
layout:
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cdac.tcl > magic.log 2>&1
	test -s $(BUILD)/layout/cdac.gds

# The other drawn blocks, each written to build/layout/BLOCK.gds
.PHONY: layout-bootstrap layout-caldac layout-comparator
layout-bootstrap layout-caldac layout-comparator: layout-%:
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1
	test -s $(BUILD)/layout/$*.gds

# The capacitor array alone through the kit's DRC and LVS
array-check:
	rm -rf $(BUILD)/array && mkdir -p $(BUILD)/array
	cd $(BUILD)/array && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cdac_array.tcl > magic.log 2>&1
	$(DRC) --path=$(BUILD)/array/cdac_array.gds --topcell=cdac_array --run_dir=$(BUILD)/array/drc --no_density > $(BUILD)/array/drc.log 2>&1
	grep -q "No DRC violations" $(BUILD)/array/drc.log || { echo "cdac_array: DRC errors"; exit 1; }
	$(LVS) --layout=$(BUILD)/array/cdac_array.gds --netlist=layout/cdac_array.cdl --topcell=cdac_array --run_dir=$(BUILD)/array/lvs > $(BUILD)/array/lvs.log 2>&1
	grep -q "Netlists match" $(BUILD)/array/lvs.log || { echo "cdac_array: LVS mismatch"; exit 1; }
	@echo "cdac_array: DRC clean, LVS match"

# Sequencer for d_cosim, its self-checking bench and the cosim smoke run
include mk/rtl.mk
include mk/model.mk
include mk/flow.mk

.PHONY: build deps converter known-answer step-check
build: rtl model layout layout-bootstrap layout-caldac layout-comparator

deps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# Converter at typical, run by hand: reports its progress, then prints the calibration terms,
# the six codes and the background results beside the model's
converter: deps rtl model
	python3 -m slical.converter

# Known-answer run at typical, by hand: the bench of the known_answer rows
known-answer: deps rtl
	python3 -m slical.known_answer

# Decision voltages of the converter deck with its fast settings against the slow ones (typical)
step-check: deps rtl
	python3 -m slical.step_check

# Each block's shortest bench and the converter at the crossings of the locked corners
.PHONY: crossings
crossings: deps rtl
	python3 -m slical.crossings

# Pictures of the drawn blocks for the README and the datasheet (doc/figures/BLOCK_layout.png)
.PHONY: layout-plot
layout-plot: layout layout-bootstrap layout-caldac layout-comparator
	$(PYTHON_EXE) slical/layout_plot.py $(BUILD)/layout/cdac.gds doc/figures/cdac_layout.png
	$(PYTHON_EXE) slical/layout_plot.py $(BUILD)/layout/bootstrap.gds doc/figures/bootstrap_layout.png --width 600 --height 300
	$(PYTHON_EXE) slical/layout_plot.py $(BUILD)/layout/caldac.gds doc/figures/caldac_layout.png --width 600 --height 510
	$(PYTHON_EXE) slical/layout_plot.py $(BUILD)/layout/comparator.gds doc/figures/comparator_layout.png --width 400 --height 600

# Datasheet plots from the model runs of the last signoff run (doc/figures)
.PHONY: plots
plots: deps
	python3 -m slical.plots
