# common.mk -- shared ORFS settings of the Mezadd blocks (included by block/<design>/config.mk).
#
# Every design folder sets BLOCK_TOP (the RTL module), BLOCK_KIT (0 = our cells, 1 = kit-only
# twin) and includes this file. Run through block/flow.tcl (make block), which passes
#   WORK_HOME     build/block/<design>      (ORFS logs/, objects/, results/, reports/ under it)
#   MEZADD_VIEWS  folder holding our per-macro GDS (written by flow/views.tcl)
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

export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

ifeq ($(BLOCK_KIT),1)
export VERILOG_FILES = $(BLOCK_DIR)/rtl/$(BLOCK_TOP).v $(BLOCK_DIR)/rtl/fa_kit.v
export TYP_LIB_FILES  = $(KIT_SC)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_SC)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
else
export VERILOG_FILES = $(BLOCK_DIR)/rtl/$(BLOCK_TOP).v
MEZADD_MACROS = mirror28_x1_even mirror28_x1_odd mirror28_x2_even mirror28_x2_odd domino27_x1_even domino27_x1_odd
# MEZADD_LEF: the LEF the router sees: lib/mezadd.lef, the routing abstract (flow/abstract.py)
MEZADD_LEF ?= $(MEZADD_ROOT)/lib/mezadd.lef
export ADDITIONAL_LEFS      = $(MEZADD_LEF)
export ADDITIONAL_TYP_LIBS  = $(MEZADD_ROOT)/lib/mezadd_typ.lib
export ADDITIONAL_SLOW_LIBS = $(MEZADD_ROOT)/lib/mezadd_slow.lib
export ADDITIONAL_GDS       = $(foreach m,$(MEZADD_MACROS),$(MEZADD_VIEWS)/$(m).gds)
export TYP_LIB_FILES  = $(KIT_SC)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(ADDITIONAL_TYP_LIBS)
export SLOW_LIB_FILES = $(KIT_SC)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(ADDITIONAL_SLOW_LIBS)
# our cells are placed by name only: never picked by abc or the resizer
export DONT_USE_CELLS += $(MEZADD_MACROS)
# dont_touch on our cells after the power grid (set earlier, PDN skips them: ODB-0383),
# lifted on the domino cells for CTS only, which must connect their CLK pins (block/hooks/)
export POST_PDN_TCL = $(BLOCK_DIR)/hooks/post_pdn.tcl
export PRE_CTS_TCL  = $(BLOCK_DIR)/hooks/pre_cts.tcl
export POST_CTS_TCL = $(BLOCK_DIR)/hooks/post_cts.tcl
endif
export LIB_FILES = $(TYP_LIB_FILES)

# Core sized from the cell area, the same rule for ours and the kit twin.
export CORE_UTILIZATION ?= 40
export PLACE_DENSITY    ?= 0.60
export TNS_END_PERCENT   = 100
