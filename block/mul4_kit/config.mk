# mul4, kit-only twin: the same RTL with behavioural full adders (block/rtl/fa_kit.v); see block/common.mk
BLOCK_TOP  = mul4
BLOCK_NICK = mul4_kit
BLOCK_KIT  = 1
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
