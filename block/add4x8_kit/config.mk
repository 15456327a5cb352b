# add4x8, kit-only twin: the same RTL, the compressors as behavioural logic (block/rtl/fa_kit.v),
# no full-adder map; see block/common.mk
BLOCK_TOP  = add4x8
BLOCK_NICK = add4x8_kit
BLOCK_KIT  = 1
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
