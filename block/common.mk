# common.mk -- shared ORFS settings of the Mezadd blocks (included by block/<design>/config.mk).
#
# Every design folder sets BLOCK_TOP (the RTL module), BLOCK_NICK (the ORFS nickname) and
# BLOCK_KIT (0 = our cells, 1 = kit-only twin), optionally BLOCK_FA_MAP, and includes this
# file. Run through block/flow.tcl (make block), which passes
#   WORK_HOME     build/block/<design>      (ORFS logs/, objects/, results/, reports/ under it)
#   MEZADD_VIEWS  folder holding our per-macro GDS (written by flow/views.tcl)
# No hooks: placement, power grid, CTS and routing are ORFS's own, with our cells as ordinary
# standard cells of the rows.
MEZADD_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BLOCK_DIR   := $(MEZADD_ROOT)/block

export DESIGN_NAME     = $(BLOCK_TOP)
export DESIGN_NICKNAME = $(BLOCK_NICK)
export PLATFORM        = ihp-sg13g2

# Only the kit under $PDK_ROOT: the standard-cell views come from its libs.ref, not from
# ORFS's platform copies.
PDK_ROOT ?= /opt/pdk
KIT_SC := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
export TECH_LEF       = $(KIT_SC)/lef/sg13g2_tech.lef
export SC_LEF         = $(KIT_SC)/lef/sg13g2_stdcell.lef
export GDS_FILES      = $(KIT_SC)/gds/sg13g2_stdcell.gds $(ADDITIONAL_GDS)
export CDL_FILE       = $(KIT_SC)/cdl/sg13g2_stdcell.cdl

# the clock (block/flow.tcl passes a copy of it with the run's period: SDC_FILE=...)
export SDC_FILE ?= $(BLOCK_DIR)/constraint.sdc
# the platform's power grid with its TopMetal straps at half the pitch, so that 65 % cores of
# the small blocks fit it (block/pdn.tcl)
export PDN_TCL  = $(BLOCK_DIR)/pdn.tcl

# Plain RTL (a + b, a * b, a + b + c + ...). Synthesis, chosen per run (block/flow.tcl):
#   MEZADD_ADDER  the carry lookahead of every carry-propagate adder ($lcu): ks, the platform's
#                 Kogge-Stone (ORFS's default), or bk, Yosys's own Brent-Kung. The twin runs both
#                 and keeps the better at slow; ours runs the twin's.
#   MEZADD_MODE   ours only: tree (default) or area.
#     tree: full adders only in the carry-save trees of products, multiply-accumulates and sums
#           of more than two operands (block/synth/tree_macc.v), each tree ahead of one final
#           adder with the lookahead above; a two-operand a + b is the kit's lookahead adder.
#     area: every carry-propagate adder a ripple (block/synth/lcu_ripple.v) and every full adder
#           extract_fa then finds in the netlist (ADDER_MAP_FILE) one of our cells.
MEZADD_ADDER ?= ks
MEZADD_MODE  ?= tree
LCU_MAP_ks := $(FLOW_HOME)/platforms/common/lcu_kogge_stone.v
LCU_MAP_bk := $(BLOCK_DIR)/synth/lcu_yosys.v
ifeq ($(LCU_MAP_$(MEZADD_ADDER)),)
$(error MEZADD_ADDER=$(MEZADD_ADDER): ks or bk)
endif
# block/rtl/fa_kit.v: behavioural models of the cell names an RTL file may instantiate (add4x8's
# compressors); read only for the twin, unused modules are dropped by synthesis.
ifeq ($(BLOCK_KIT),1)
export VERILOG_FILES = $(BLOCK_DIR)/rtl/$(BLOCK_TOP).v $(BLOCK_DIR)/rtl/fa_kit.v
export TYP_LIB_FILES  = $(KIT_SC)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_SC)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export SYNTH_OPERATIONS_ARGS = -extra-map $(LCU_MAP_$(MEZADD_ADDER))
else
export VERILOG_FILES = $(BLOCK_DIR)/rtl/$(BLOCK_TOP).v
# MEZADD_MACROS: our macros, both variants of every cell of lib/cells.tcl (block/flow.tcl passes them)
MEZADD_MACROS ?=
# MEZADD_LEF: the LEF the router sees: lib/mezadd.lef, the routing abstract (flow/abstract.py)
MEZADD_LEF ?= $(MEZADD_ROOT)/lib/mezadd.lef
export ADDITIONAL_LEFS      = $(MEZADD_LEF)
export ADDITIONAL_TYP_LIBS  = $(MEZADD_ROOT)/lib/mezadd_typ.lib
export ADDITIONAL_SLOW_LIBS = $(MEZADD_ROOT)/lib/mezadd_slow.lib
export ADDITIONAL_GDS       = $(foreach m,$(MEZADD_MACROS),$(MEZADD_VIEWS)/$(m).gds)
export TYP_LIB_FILES  = $(KIT_SC)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(ADDITIONAL_TYP_LIBS)
export SLOW_LIB_FILES = $(KIT_SC)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(ADDITIONAL_SLOW_LIBS)
# the full-adder map: mirror28_x1 (fa_map.v) or, where a design asks, mirror28_x2 (fa_map_x2.v)
BLOCK_FA_MAP ?= fa_map.v
ifeq ($(MEZADD_MODE),tree)
export SYNTH_OPERATIONS_ARGS = -extra-map $(BLOCK_DIR)/synth/tree_macc.v \
    -extra-map $(BLOCK_DIR)/synth/$(BLOCK_FA_MAP) -extra-map $(LCU_MAP_$(MEZADD_ADDER))
else ifeq ($(MEZADD_MODE),area)
export SYNTH_OPERATIONS_ARGS = -extra-map $(BLOCK_DIR)/synth/lcu_ripple.v
export ADDER_MAP_FILE = $(BLOCK_DIR)/synth/$(BLOCK_FA_MAP)
else
$(error MEZADD_MODE=$(MEZADD_MODE): tree or area)
endif
# abc and the resizer never pick our cells (multi-output cells; DONT_USE_CELLS)
export DONT_USE_CELLS += $(MEZADD_MACROS)
endif
export LIB_FILES = $(TYP_LIB_FILES)

# Seeds: none of this flow's steps draws a random number unless asked. Yosys and ABC take no
# seed; OpenROAD's placers take none; the detailed router's only one, OR_SEED (-or_seed, a
# developer argument that shuffles its order), is left unset, so it routes in its own fixed
# order. The testbenches state their seeds (block/tb/).

# Core sized from the cell area, the same rule for ours and the kit twin.
export CORE_UTILIZATION ?= 65
# (global placement raises PLACE_DENSITY to the minimum feasible density where buffers and
# tie cells fill the core beyond it: GPL-0302)
export PLACE_DENSITY    ?= 0.75
export TNS_END_PERCENT   = 100
# A block of this size that routes converges in the first few detailed-route iterations;
# beyond that the router only circles around a violation it cannot remove (measured on an
# 8x8 multiplier: one Metal2 spacing between two cells' pins at a row boundary, unchanged
# from iteration 5 to 64, 7 minutes). 10 instead of ORFS's 64: what is left goes to the
# sign-off DRC and LVS, which judge.
export DETAILED_ROUTE_END_ITERATION = 10
