# mul4 with Mezadd full adders (block/rtl/mul4.v); see block/common.mk
BLOCK_TOP  = mul4
BLOCK_NICK = mul4
BLOCK_KIT  = 0
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
