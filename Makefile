# ==========================================================================
# Makefile   ERDIV cells, views, tests and sign-off
# ==========================================================================

BUILD   ?= build
VENV    ?= $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/erdiv.toml
STAMP   := $(VENV)/.installed
CORES   ?= $(shell nproc)
TYPICAL := $(BUILD)/lib/erdiv_tt_1p20V_25C.lib
TIMED    = /usr/bin/time -f "step $(1): %e s wall"

.PHONY: all cells extract lib verilog views test pytest signoff bench sizing clean

# main job: every view of every cell
all: verilog

# python environment with pinned packages
$(STAMP): requirements.txt
	$(call TIMED,venv) python3 -m venv $(VENV)
	$(call TIMED,install) $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# schematics, layouts and LEF into the build folder
cells: $(STAMP)
	$(call TIMED,cells) $(PYTHON) -m erdiv cells --build $(BUILD)

# netlists with parasitics, as signoff judges them
extract: cells
	$(call TIMED,extract) signoff extract $(CONFIG) -j $(CORES) --out $(BUILD)/extract

# Liberty of every corner from the extracted netlists
lib: extract
	$(call TIMED,characterise) $(PYTHON) -m erdiv.characterise.library --build $(BUILD) -j $(CORES)

# Verilog models with path delays from the typical Liberty
verilog: lib
	$(call TIMED,verilog) sh -c 'for cell in $$($(PYTHON) -m erdiv list); do \
	    $(PYTHON) -m erdiv.characterise.verilog $$cell $(BUILD)/verilog --liberty $(TYPICAL) || exit 1; done'

# copy the built views over the committed ones
views: verilog
	$(PYTHON) -m erdiv views --build $(BUILD)

# tests, then the whole sign-off run
test: verilog
	$(call TIMED,pytest) $(PYTHON) -m pytest tests -q -p no:cacheprovider
	$(call TIMED,signoff) signoff run $(CONFIG)

pytest: $(STAMP)
	$(PYTHON) -m pytest tests -q -p no:cacheprovider

signoff: verilog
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
