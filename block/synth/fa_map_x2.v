// fa_map_x2.v -- block/synth/fa_map.v onto the x2 full adders (mirror28_x2_even / _odd).
`define MEZADD_FA_X2
`include "fa_map.v"
