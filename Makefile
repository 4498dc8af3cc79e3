SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
JOBS ?= $(shell nproc)
BUILD := build
CMAKE_BUILD := $(BUILD)/cmake
MODEL := $(CMAKE_BUILD)/model/elv_model
CELLGEN := $(CMAKE_BUILD)/cells/elv_cells
CELLS := elv_bkfa elv_dly_l1 elv_dly_l4 elv_c2 elv_c2r
LIBERTY := elvimo_tt_1p20V_25C elvimo_ss_1p08V_125C elvimo_sf_1p08V_n40C
APT_PACKAGES := cmake g++ make libboost-dev patch

.PHONY: all setup compile width cells lib specify views glue glue-check update test ctest pytest signoff study clean

all: views glue

# PACKAGES
# Only what is missing is installed, so a machine that has everything makes no network call for apt.
setup:
	@missing=$$(for package in $(APT_PACKAGES); do \
	  dpkg-query -W -f='$${Status}\n' $$package 2>/dev/null | grep -qx 'install ok installed' || echo $$package; \
	done); \
	if [[ -n $$missing ]]; then \
	  echo "setup: installing $$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $$missing; \
	fi
	python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

compile: setup
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(CMAKE_BUILD) -j $(JOBS)

# the CRA width must be n+m-3 before any layout is drawn
width: compile
	@mkdir -p $(BUILD)
	$(MODEL) width 4 4 > $(BUILD)/cra_width_4.txt
	$(MODEL) width 8 8 > $(BUILD)/cra_width_8.txt

# A view is copied over the last one only when it differs, so that what is made from it is made again
# only then.
cells: width
	@mkdir -p $(BUILD)/gds $(BUILD)/lef $(BUILD)/views.new
	$(CELLGEN) --gds $(BUILD)/views.new --lef $(BUILD)/views.new $(CELLS)
	@for file in $(BUILD)/views.new/*; do \
	  case $$file in *.gds) folder=$(BUILD)/gds;; *) folder=$(BUILD)/lef;; esac; \
	  cmp -s $$file $$folder/$${file##*/} || cp $$file $$folder/; \
	done

# Liberty from the netlists that signoff extracts and simulates
LIB_FILES := $(foreach lib,$(LIBERTY),$(BUILD)/lib/$(lib).lib)
VERILOG_FILES := $(foreach cell,$(CELLS),$(BUILD)/verilog/$(cell).v)

lib: cells
	@$(MAKE) --no-print-directory $(LIB_FILES)

$(LIB_FILES) &: $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds netlists/$(cell).cdl) $(wildcard char/*.py) \
                signoff/elvimo.toml signoff/elvimo.limits.toml
	signoff extract signoff/elvimo.toml $(CELLS)
	python3 -m char --netlists $(BUILD)/extracted --out $(BUILD)/lib --work $(BUILD)/char

specify: lib
	@$(MAKE) --no-print-directory $(VERILOG_FILES)

$(VERILOG_FILES) &: $(LIB_FILES) verilog/specify.py verilog/liberty_tables.py $(foreach cell,$(CELLS),verilog/$(cell).v)
	python3 verilog/specify.py $(foreach lib,$(LIB_FILES),--lib $(lib)) --out $(BUILD)/verilog

views: cells lib specify

# the micropipeline, placed and routed by ORFS from the committed LEF and Liberty
glue: cells
	@test -n "$(FLOW_HOME)" || { echo "glue: FLOW_HOME does not name OpenROAD-flow-scripts' flow folder"; exit 1; }
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/glue/config.mk

# the bundling check of the routed block at every corner, every corner printed before the verdict
glue-check: glue
	@status=0; for corner in tt ss sf_cold; do \
	  CORNER=$$corner sta -no_init -exit glue/bundling.tcl || status=1; \
	done; exit $$status

# copy generated views over the committed ones
update: views
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/
	cp $(foreach lib,$(LIBERTY),$(BUILD)/lib/$(lib).lib) lib/
	cp $(foreach cell,$(CELLS),$(BUILD)/verilog/$(cell).v) verilog/

ctest: compile
	ctest --test-dir $(CMAKE_BUILD) --output-on-failure -j $(JOBS)

pytest: setup glue
	python3 -m pytest -q tests

# signoff exits 0 only for SIGNOFF PASS or SIGNOFF OPEN
signoff: views glue
	@mkdir -p $(BUILD)
	signoff run signoff/elvimo.toml | tee $(BUILD)/signoff.txt

test: views glue glue-check ctest pytest signoff

# elv_dly figures of doc/row_cells.md, and the keeper, hold and precharge figures of
# doc/bkfa_hand_calc.md, on the extracted cells
study: views
	python3 study/dly_order.py
	python3 study/dly_hand.py $(BUILD)/extracted/elv_dly_l1.spice $(BUILD)/extracted/elv_dly_l4.spice
	python3 study/dly_compare.py --netlist $(BUILD)/extracted/elv_dly_l4.spice
	signoff extract signoff/elvimo.toml elv_bkfa
	python3 study/keeper.py $(BUILD)/extracted/elv_bkfa.spice --devices
	python3 study/hold.py $(BUILD)/extracted/elv_bkfa.spice
	for corner in tt ss; do \
	  signoff sim signoff/elvimo.toml bkfa --corner $$corner >/dev/null && \
	  python3 study/precharge.py $(BUILD)/extracted/elv_bkfa.spice $(BUILD)/signoff/elvimo.sim.bkfa/spec/bkfa/$$corner \
	    --corner $$corner || exit 1; \
	done
	$(MODEL) census 8 > $(BUILD)/census_8.txt
	for corner in tt ss; do \
	  signoff sim signoff/elvimo.toml bkfa_energy --corner $$corner --out $(BUILD)/study_energy_$$corner >/dev/null && \
	  python3 study/energy_estimate.py $(BUILD)/census_8.txt --run $(BUILD)/study_energy_$$corner --corner $$corner || exit 1; \
	done
	python3 study/line_energy.py $(BUILD)/extracted/elv_bkfa.spice $(BUILD)/study_energy_tt/spec/bkfa_energy/tt
	for corner in tt ss sf_cold; do \
	  signoff sim signoff/elvimo.toml bypass --corner $$corner --out $(BUILD)/study_bypass_$$corner >/dev/null && \
	  python3 study/bypass_elmore.py $(BUILD)/extracted/elv_bkfa.spice $(BUILD)/study_bypass_$$corner/spec/bypass/$$corner \
	    --corner $$corner --work $(BUILD)/study_elmore_$$corner || exit 1; \
	done

clean:
	rm -rf $(BUILD)
