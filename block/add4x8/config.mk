# add4x8 with Mezadd cells (block/rtl/add4x8.v: a row of eight comp42_x1 compressors by name,
# then plain + mapped onto mirror28_x1, block/synth/fa_map.v); see block/common.mk
BLOCK_TOP  = add4x8
BLOCK_NICK = add4x8
BLOCK_KIT  = 0
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
