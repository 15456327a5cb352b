# add6x8 (a + b + c + d + e + f) with Mezadd full adders in its carry-save tree (block/rtl/add6x8.v,
# block/synth/tree_macc.v); see block/common.mk
BLOCK_TOP  = add6x8
BLOCK_NICK = add6x8
BLOCK_KIT  = 0
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
