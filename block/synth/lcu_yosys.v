// lcu_yosys.v -- no rule at all: the Brent-Kung lookahead of Yosys's own techmap
// (_90_lcu_brent_kung). ORFS adds the platform's Kogge-Stone map (_80_lcu_kogge_stone) only when
// SYNTH_OPERATIONS_ARGS is empty; passing this file with -extra-map fills that variable, so
// every $lcu falls to Yosys's default (block/common.mk, MEZADD_ADDER = bk).
