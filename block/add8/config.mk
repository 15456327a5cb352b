# add8 with Mezadd full adders (block/rtl/add8.v); see block/common.mk
BLOCK_TOP  = add8
BLOCK_NICK = add8
BLOCK_KIT  = 0
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
