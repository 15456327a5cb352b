# add8 with Mezadd full adders (block/rtl/add8.v: plain + mapped onto mirror28_x2,
# block/synth/fa_map_x2.v); see block/common.mk
BLOCK_TOP    = add8
BLOCK_NICK   = add8
BLOCK_KIT    = 0
BLOCK_FA_MAP = fa_map_x2.v
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
