# mul4 with Mezadd full adders (block/rtl/mul4.v); see block/common.mk
BLOCK_TOP  = mul4
BLOCK_NICK = mul4
BLOCK_KIT  = 0
# a 4x4 core at 40 % is too narrow for the kit power grid (PDN-0185) and three stacks: 25 % for both
export CORE_UTILIZATION = 25
include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk
