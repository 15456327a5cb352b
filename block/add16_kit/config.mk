# add16, kit-only twin: the same RTL, no full-adder map; see block/common.mk
BLOCK_TOP  = add16
BLOCK_NICK = add16_kit
BLOCK_KIT  = 1
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
