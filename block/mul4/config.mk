# mul4 (a * b) with Mezadd full adders (block/rtl/mul4.v, block/synth/fa_map.v); see block/common.mk
BLOCK_TOP  = mul4
BLOCK_NICK = mul4
BLOCK_KIT  = 0
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
