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
FLOW_HOME ?= /opt/orfs/flow
FLOW_RUN  := $(BUILD)/block-flow
FLOW_OUT  := $(FLOW_RUN)/results/ihp-sg13g2/erdiv_block/base
FLOW_LOGS := $(FLOW_RUN)/logs/ihp-sg13g2/erdiv_block/base
TIMED    = /usr/bin/time -f "step $(1): %e s wall"

.PHONY: all cells extract lib verilog block pin-access views test pytest signoff bench sizing study leakage density clean

# main job: every view of every cell, and the routed block
all: verilog block

# python environment with pinned packages
$(STAMP): requirements.txt
	$(call TIMED,venv) python3 -m venv $(VENV)
	$(call TIMED,install) $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# schematics, layouts and LEF into the build folder
cells: $(STAMP)
	$(call TIMED,cells) $(PYTHON) -m erdiv cells --build $(BUILD)

# netlists with parasitics, as signoff judges them, and the kit cells that
# the divider bench and the leakage table run beside the ERDIV cells
extract: cells
	$(call TIMED,extract) signoff extract $(CONFIG) -j $(CORES) --out $(BUILD)/extract
	$(call TIMED,extract-kit) signoff extract $(CONFIG) sg13g2_dfrbp_1 sg13g2_and2_1 --out $(BUILD)/extract-kit

# Liberty of every corner from the extracted netlists
lib: extract
	$(call TIMED,characterise) $(PYTHON) -m erdiv.characterise.library --build $(BUILD) -j $(CORES)

# Verilog models with path delays from the typical Liberty
verilog: lib
	$(call TIMED,verilog) sh -c 'for cell in $$($(PYTHON) -m erdiv list); do \
	    $(PYTHON) -m erdiv.characterise.verilog $$cell $(BUILD)/verilog --liberty $(TYPICAL) || exit 1; done'

# erdiv_block placed and routed by the flow, in a run folder of its own
block: lib
	rm -rf $(FLOW_RUN) $(BUILD)/block
	mkdir -p $(FLOW_RUN) $(BUILD)/block
	$(call TIMED,block) sh -c 'cd $(FLOW_RUN) && env -u MAKEFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/config.mk ERDIV_ROOT=$(CURDIR) ERDIV_BUILD=$(abspath $(BUILD)) > flow.log 2>&1' \
	    || { tail -n 40 $(FLOW_RUN)/flow.log; exit 1; }
	cp $(FLOW_OUT)/6_final.odb $(FLOW_OUT)/6_final.gds $(BUILD)/block/
	grep -h -E 'Core area:' $(FLOW_LOGS)/2_1_floorplan.log | sed 's/^/block: /'
	grep -h -E '^#stdCell(GenAp|ValidPlanarAp|ValidViaAp)' $(FLOW_LOGS)/5_2_route.log | sed 's/^/block: /'
	grep -h -E 'Number of violations =' $(FLOW_LOGS)/5_2_route.log | tail -n 1 | sed 's/^/block: /'
	grep -h -E 'Total wire length =' $(FLOW_LOGS)/5_2_route.log | head -n 1 | sed 's/^/block: /'
	grep -h -E 'Design area' $(FLOW_LOGS)/6_report.log | tail -n 1 | sed 's/^/block: /'
	$(PYTHON) block/picture.py $(BUILD)/block/6_final.gds doc/erdiv_block.png \
	    --layers $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp --size 800

# pin access of every built cell at each offset of the stock Metal2 tracks
PIN_ACCESS := $(BUILD)/reports/pin_access

pin-access:
	mkdir -p $(BUILD)/reports
	env FLOW_HOME=$(FLOW_HOME) NUM_CORES=$(CORES) PIN_ACCESS_REPORT=$(PIN_ACCESS).txt \
	    CELL_LEFS="$(sort $(wildcard $(BUILD)/lef/erdiv_*.lef))" \
	    openroad -no_init -no_splash -exit block/pin_access.tcl > $(PIN_ACCESS).log 2>&1 \
	    || { tail -n 20 $(PIN_ACCESS).log; exit 1; }
	cat $(PIN_ACCESS).txt

# copy the built views over the committed ones
views: verilog
	$(PYTHON) -m erdiv views --build $(BUILD)

# tests, then the whole sign-off run
test: verilog block
	$(call TIMED,pytest) $(PYTHON) -m pytest tests -q -p no:cacheprovider
	$(call TIMED,signoff) signoff run $(CONFIG)

pytest: $(STAMP)
	$(PYTHON) -m pytest tests -q -p no:cacheprovider

signoff: verilog block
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

# cell area per um of gate width and the AND2's delay beside the kit's cells
density: extract
	$(PYTHON) -m erdiv.study.density --build $(BUILD)

# lowest clock rate of the TSPC cells at 125 C on every process corner, the
# standby leakage table and the density table, outside CI
study: leakage density
	$(PYTHON) -m erdiv.study.lowest_rate -j $(CORES) --folder $(BUILD)/study/lowest_rate

# standby leakage of every cell beside the kit's, parked each way, outside CI
leakage: extract
	$(PYTHON) -m erdiv.study.leakage -j $(CORES) --folder $(BUILD)/study/leakage

clean:
	rm -rf $(BUILD)
