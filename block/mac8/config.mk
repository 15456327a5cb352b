# mac8 (acc + a * b) with Mezadd full adders in its carry-save tree (block/rtl/mac8.v,
# block/synth/tree_macc.v); see block/common.mk
BLOCK_TOP  = mac8
BLOCK_NICK = mac8
BLOCK_KIT  = 0
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
