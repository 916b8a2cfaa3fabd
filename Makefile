# ==========================================================================
# Makefile   ERDIV cells, tests and sign-off
# ==========================================================================

BUILD   ?= build
VENV    ?= $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/erdiv.toml
STAMP   := $(VENV)/.installed
TIMED    = /usr/bin/time -f "step $(1): %e s wall"

.PHONY: all cells views test pytest signoff bench sizing clean

# main job: every view that exists
all: cells

# python environment with pinned packages
$(STAMP): requirements.txt
	$(call TIMED,venv) python3 -m venv $(VENV)
	$(call TIMED,install) $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# schematics, layouts, LEF and Verilog into the build folder
cells: $(STAMP)
	$(call TIMED,cells) $(PYTHON) -m erdiv cells --build $(BUILD)

# copy the built views over the committed ones
views: cells
	$(PYTHON) -m erdiv views --build $(BUILD)

# tests, then the whole sign-off run
test: cells
	$(call TIMED,pytest) $(PYTHON) -m pytest tests -q -p no:cacheprovider
	$(call TIMED,signoff) signoff run $(CONFIG)

pytest: $(STAMP)
	$(PYTHON) -m pytest tests -q -p no:cacheprovider

signoff: cells
	signoff run $(CONFIG)

# generator benchmark on one core, then the drawn checks of its cases
ONE_CORE := $(shell command -v taskset >/dev/null 2>&1 && echo taskset -c $$(( $$(nproc) - 1 )))

bench: $(STAMP)
	$(ONE_CORE) $(PYTHON) -m erdiv.bench --build $(BUILD)
	cat $(BUILD)/reports/bench.txt
	signoff run signoff/bench.toml --only drc,abutment,lvs,pex,lef,original

# sizing sweep of the Domino AND2 on extracted cells, outside CI
sizing: $(STAMP)
	$(PYTHON) -m erdiv.characterise.sizing --build $(BUILD)

clean:
	rm -rf $(BUILD)
