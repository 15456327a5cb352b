# mul4, kit-only twin: the same RTL, no full-adder map; see block/common.mk
BLOCK_TOP  = mul4
BLOCK_NICK = mul4_kit
BLOCK_KIT  = 1
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
