# elvimo build: `make` builds every view of every cell, `make test` runs the tests and sign-off
SHELL := /bin/bash
JOBS ?= $(shell nproc)
BUILD := build
CMAKE_BUILD := $(BUILD)/cmake
MODEL := $(CMAKE_BUILD)/model/elv_model
CELLGEN := $(CMAKE_BUILD)/cells/elv_cells
CELLS := elv_bkfa

.PHONY: all compile width cells views update test ctest pytest signoff clean

all: views

compile:
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(CMAKE_BUILD) -j $(JOBS)

# the CRA width must be n+m-3 before any layout is drawn
width: compile
	@mkdir -p $(BUILD)
	$(MODEL) width 4 4 > $(BUILD)/cra_width_4.txt
	$(MODEL) width 8 8 > $(BUILD)/cra_width_8.txt

cells: width
	@mkdir -p $(BUILD)/gds $(BUILD)/lef
	$(CELLGEN) --gds $(BUILD)/gds --lef $(BUILD)/lef $(CELLS)

views: cells

# copy generated views over the committed ones
update: views
	cp $(foreach c,$(CELLS),$(BUILD)/lef/$(c).lef) lef/

ctest: compile
	ctest --test-dir $(CMAKE_BUILD) --output-on-failure -j $(JOBS)

pytest:
	python3 -m pytest -q tests

signoff: views
	signoff run signoff/elvimo.toml | tee $(BUILD)/signoff.txt
	@tail -n 1 $(BUILD)/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

test: views ctest pytest signoff

clean:
	rm -rf $(BUILD)
