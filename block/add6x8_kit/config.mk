# add6x8, kit-only twin: the same RTL without our cells; see block/common.mk
BLOCK_TOP  = add6x8
BLOCK_NICK = add6x8_kit
BLOCK_KIT  = 1
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
