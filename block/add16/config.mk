# add16 (a + b + ci) with Mezadd full adders (block/rtl/add16.v, block/synth/fa_map.v); see block/common.mk
BLOCK_TOP  = add16
BLOCK_NICK = add16
BLOCK_KIT  = 0
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
