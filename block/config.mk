# ==========================================================================
# config.mk   flow set-up of erdiv_block on ihp-sg13g2
# ==========================================================================

ERDIV_ROOT  ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
ERDIV_BUILD ?= $(ERDIV_ROOT)/build
ERDIV_LEFS  := $(sort $(wildcard $(ERDIV_BUILD)/lef/erdiv_*.lef))
ERDIV_CELLS := $(basename $(notdir $(ERDIV_LEFS)))

ifeq ($(ERDIV_CELLS),)
  $(error no ERDIV LEF in $(ERDIV_BUILD)/lef: build the cells first with make cells)
endif

# --------------------------------------------------------------------------
# design
# --------------------------------------------------------------------------

export DESIGN_NAME     = erdiv_block
export DESIGN_NICKNAME = erdiv_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(ERDIV_ROOT)/block/erdiv_block.v
export SDC_FILE        = $(ERDIV_ROOT)/block/constraint.sdc

# --------------------------------------------------------------------------
# ERDIV views, as just built
# --------------------------------------------------------------------------

export ADDITIONAL_LEFS      = $(ERDIV_LEFS)
export ADDITIONAL_GDS       = $(addprefix $(ERDIV_BUILD)/gds/,$(addsuffix .gds,$(ERDIV_CELLS)))

# The platform builds its Liberty lists from these three and ignores
# ADDITIONAL_LIBS. The ss file serves the fast list until an ff corner exists.
export ADDITIONAL_TYP_LIBS  = $(ERDIV_BUILD)/lib/erdiv_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ERDIV_BUILD)/lib/erdiv_ss_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(ERDIV_BUILD)/lib/erdiv_ss_1p08V_125C.lib

# Synthesis must never map static logic onto a Domino or DOE gate.
export DONT_USE_CELLS      += $(ERDIV_CELLS)

# --------------------------------------------------------------------------
# floorplan
# --------------------------------------------------------------------------

# The die and the core are whole sites wide and whole rows high, and the core
# starts a whole number of sites and rows from the die's origin. Routing uses
# the platform's own tracks, as a user's design does.
export DIE_AREA             = 0 0 94.08 94.50
export CORE_AREA            = 17.76 18.90 76.32 75.60
export PRE_FLOORPLAN_TCL    = $(ERDIV_ROOT)/block/clock_nets.tcl

# --------------------------------------------------------------------------
# clock tree
# --------------------------------------------------------------------------

# The phases stay ideal, because a tree would buffer CLK apart from CLKD, and
# the tree builder stops on the phase nets' dont_touch (ODB-0372). The clocks are
# taken away for the tree step only and read again after it, so that step's
# own repair and metrics see no phase clock.
export PRE_CTS_TCL          = $(ERDIV_ROOT)/block/phases_ideal.tcl
export POST_CTS_TCL         = $(ERDIV_ROOT)/block/phases_restore.tcl
export ERDIV_SDC            = $(SDC_FILE)

# --------------------------------------------------------------------------
# place, route, fill
# --------------------------------------------------------------------------

# Timing-driven placement lets remove_buffers delete the output buffers.
export GPL_TIMING_DRIVEN    = 0

# The power ring's via stacks reach Metal3 at every row on the left and right
# sides, and a port placed there met one (Metal3 spacing of DIV_CLK to VDD),
# so the ports go on the top and bottom sides.
export PLACE_PINS_ARGS      = -exclude left:* -exclude right:*

# Decap cells break M1.b beside other cells, so fill with fill cells only.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export NUM_CORES           := $(shell nproc)
