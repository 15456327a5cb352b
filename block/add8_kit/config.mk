# add8, kit-only twin: the same RTL, the domino as a behavioural full adder (block/rtl/fa_kit.v),
# no full-adder map; see block/common.mk
BLOCK_TOP  = add8
BLOCK_NICK = add8_kit
BLOCK_KIT  = 1
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
