# The characterizer against the kit's Liberty

Written by `make liberty` (flow/libkit.tcl): flow/liberty.tcl re-characterizes sg13g2_inv_1 and sg13g2_xor2_1 from the kit's own pre-layout netlists, as it characterizes our cells, at each Liberty corner of the library, and every delay and transition entry (7 x 7 table points) is divided by the kit's Liberty entry. Tolerance, fixed before the first run: every entry within 0.80-1.20, each table's mean within 0.90-1.10. The worst point is the entry farthest from 1 (input slew, load).

- typ (typ_1p20V_25C): 0 of 20 tables outside the tolerance
- slow (slow_1p08V_125C): 0 of 20 tables outside the tolerance
- fast (fast_1p32V_m40C): 4 of 20 tables outside the tolerance

| corner | cell | table (pin input when key) | min | max | mean | worst point | verdict |
|---|---|---|---|---|---|---|---|
| typ | sg13g2_inv_1 | Y A - cell_rise | 0.985 | 1.020 | 0.997 | 0.0186 ns, 0.001 pF | within |
| typ | sg13g2_inv_1 | Y A - cell_fall | 0.985 | 1.036 | 1.004 | 2.5074 ns, 0.001 pF | within |
| typ | sg13g2_inv_1 | Y A - rise_transition | 0.974 | 1.070 | 0.999 | 2.5074 ns, 0.001 pF | within |
| typ | sg13g2_inv_1 | Y A - fall_transition | 0.982 | 1.078 | 1.004 | 2.5074 ns, 0.001 pF | within |
| typ | sg13g2_xor2_1 | X A !B cell_rise | 0.995 | 1.032 | 1.006 | 2.5074 ns, 0.001 pF | within |
| typ | sg13g2_xor2_1 | X A !B cell_fall | 0.987 | 1.011 | 0.997 | 0.0966 ns, 0.3 pF | within |
| typ | sg13g2_xor2_1 | X A !B rise_transition | 0.990 | 1.100 | 1.007 | 1.263 ns, 0.001 pF | within |
| typ | sg13g2_xor2_1 | X A !B fall_transition | 0.985 | 1.199 | 1.005 | 2.5074 ns, 0.001 pF | within |
| typ | sg13g2_xor2_1 | X A B cell_rise | 0.964 | 1.075 | 0.993 | 2.5074 ns, 0.001 pF | within |
| typ | sg13g2_xor2_1 | X A B cell_fall | 0.998 | 1.074 | 1.012 | 2.5074 ns, 0.001 pF | within |
| typ | sg13g2_xor2_1 | X A B rise_transition | 0.989 | 1.109 | 1.009 | 0.3294 ns, 0.001 pF | within |
| typ | sg13g2_xor2_1 | X A B fall_transition | 0.993 | 1.069 | 1.009 | 2.5074 ns, 0.001 pF | within |
| typ | sg13g2_xor2_1 | X B !A cell_rise | 0.993 | 1.020 | 1.000 | 2.5074 ns, 0.001 pF | within |
| typ | sg13g2_xor2_1 | X B !A cell_fall | 0.985 | 1.000 | 0.991 | 0.0966 ns, 0.0234 pF | within |
| typ | sg13g2_xor2_1 | X B !A rise_transition | 0.988 | 1.181 | 1.007 | 2.5074 ns, 0.001 pF | within |
| typ | sg13g2_xor2_1 | X B !A fall_transition | 0.984 | 1.118 | 0.999 | 2.5074 ns, 0.001 pF | within |
| typ | sg13g2_xor2_1 | X B A cell_rise | 0.942 | 1.068 | 0.989 | 2.5074 ns, 0.001 pF | within |
| typ | sg13g2_xor2_1 | X B A cell_fall | 0.998 | 1.071 | 1.013 | 2.5074 ns, 0.001 pF | within |
| typ | sg13g2_xor2_1 | X B A rise_transition | 0.982 | 1.133 | 1.010 | 0.3294 ns, 0.001 pF | within |
| typ | sg13g2_xor2_1 | X B A fall_transition | 0.991 | 1.075 | 1.009 | 2.5074 ns, 0.001 pF | within |
| slow | sg13g2_inv_1 | Y A - cell_rise | 0.979 | 1.028 | 1.001 | 0.0186 ns, 0.001 pF | within |
| slow | sg13g2_inv_1 | Y A - cell_fall | 0.981 | 1.018 | 1.003 | 0.3294 ns, 0.001 pF | within |
| slow | sg13g2_inv_1 | Y A - rise_transition | 0.971 | 1.009 | 0.998 | 0.3294 ns, 0.001 pF | within |
| slow | sg13g2_inv_1 | Y A - fall_transition | 0.982 | 1.015 | 1.000 | 0.3294 ns, 0.001 pF | within |
| slow | sg13g2_xor2_1 | X A !B cell_rise | 0.997 | 1.031 | 1.007 | 2.5074 ns, 0.001 pF | within |
| slow | sg13g2_xor2_1 | X A !B cell_fall | 0.951 | 1.017 | 0.997 | 0.0186 ns, 0.3 pF | within |
| slow | sg13g2_xor2_1 | X A !B rise_transition | 0.996 | 1.111 | 1.008 | 2.5074 ns, 0.001 pF | within |
| slow | sg13g2_xor2_1 | X A !B fall_transition | 0.991 | 1.138 | 1.006 | 2.5074 ns, 0.001 pF | within |
| slow | sg13g2_xor2_1 | X A B cell_rise | 0.975 | 1.055 | 0.997 | 2.5074 ns, 0.001 pF | within |
| slow | sg13g2_xor2_1 | X A B cell_fall | 1.000 | 1.058 | 1.014 | 2.5074 ns, 0.001 pF | within |
| slow | sg13g2_xor2_1 | X A B rise_transition | 0.992 | 1.136 | 1.016 | 0.6408 ns, 0.001 pF | within |
| slow | sg13g2_xor2_1 | X A B fall_transition | 0.996 | 1.075 | 1.011 | 0.0186 ns, 0.001 pF | within |
| slow | sg13g2_xor2_1 | X B !A cell_rise | 0.995 | 1.022 | 1.002 | 0.0186 ns, 0.001 pF | within |
| slow | sg13g2_xor2_1 | X B !A cell_fall | 0.949 | 1.001 | 0.989 | 0.0186 ns, 0.3 pF | within |
| slow | sg13g2_xor2_1 | X B !A rise_transition | 0.990 | 1.119 | 1.010 | 2.5074 ns, 0.001 pF | within |
| slow | sg13g2_xor2_1 | X B !A fall_transition | 0.991 | 1.126 | 1.005 | 2.5074 ns, 0.001 pF | within |
| slow | sg13g2_xor2_1 | X B A cell_rise | 0.947 | 1.031 | 0.990 | 0.3294 ns, 0.001 pF | within |
| slow | sg13g2_xor2_1 | X B A cell_fall | 0.999 | 1.052 | 1.013 | 2.5074 ns, 0.001 pF | within |
| slow | sg13g2_xor2_1 | X B A rise_transition | 0.993 | 1.143 | 1.015 | 0.6408 ns, 0.001 pF | within |
| slow | sg13g2_xor2_1 | X B A fall_transition | 0.996 | 1.073 | 1.011 | 0.0186 ns, 0.001 pF | within |
| fast | sg13g2_inv_1 | Y A - cell_rise | 0.974 | 1.010 | 0.998 | 2.5074 ns, 0.001 pF | within |
| fast | sg13g2_inv_1 | Y A - cell_fall | 0.973 | 1.020 | 1.002 | 0.174 ns, 0.001 pF | within |
| fast | sg13g2_inv_1 | Y A - rise_transition | 0.980 | 1.092 | 1.000 | 2.5074 ns, 0.001 pF | within |
| fast | sg13g2_inv_1 | Y A - fall_transition | 0.981 | 1.043 | 1.001 | 2.5074 ns, 0.001 pF | within |
| fast | sg13g2_xor2_1 | X A !B cell_rise | 0.993 | 1.026 | 1.004 | 2.5074 ns, 0.0234 pF | within |
| fast | sg13g2_xor2_1 | X A !B cell_fall | 0.984 | 1.026 | 0.999 | 1.263 ns, 0.001 pF | within |
| fast | sg13g2_xor2_1 | X A !B rise_transition | 0.992 | 1.385 | 1.018 | 2.5074 ns, 0.001 pF | outside |
| fast | sg13g2_xor2_1 | X A !B fall_transition | 0.981 | 1.435 | 1.017 | 2.5074 ns, 0.001 pF | outside |
| fast | sg13g2_xor2_1 | X A B cell_rise | 0.960 | 1.077 | 0.995 | 2.5074 ns, 0.001 pF | within |
| fast | sg13g2_xor2_1 | X A B cell_fall | 0.996 | 1.048 | 1.010 | 2.5074 ns, 0.001 pF | within |
| fast | sg13g2_xor2_1 | X A B rise_transition | 0.987 | 1.104 | 1.006 | 0.174 ns, 0.001 pF | within |
| fast | sg13g2_xor2_1 | X A B fall_transition | 0.994 | 1.074 | 1.010 | 2.5074 ns, 0.001 pF | within |
| fast | sg13g2_xor2_1 | X B !A cell_rise | 0.988 | 1.011 | 0.997 | 0.0966 ns, 0.3 pF | within |
| fast | sg13g2_xor2_1 | X B !A cell_fall | 0.983 | 1.016 | 0.992 | 0.0966 ns, 0.3 pF | within |
| fast | sg13g2_xor2_1 | X B !A rise_transition | 0.981 | 1.349 | 1.011 | 2.5074 ns, 0.001 pF | outside |
| fast | sg13g2_xor2_1 | X B !A fall_transition | 0.978 | 1.231 | 1.009 | 2.5074 ns, 0.001 pF | outside |
| fast | sg13g2_xor2_1 | X B A cell_rise | 0.945 | 1.064 | 0.993 | 1.263 ns, 0.001 pF | within |
| fast | sg13g2_xor2_1 | X B A cell_fall | 0.996 | 1.049 | 1.012 | 1.263 ns, 0.001 pF | within |
| fast | sg13g2_xor2_1 | X B A rise_transition | 0.985 | 1.115 | 1.009 | 0.174 ns, 0.001 pF | within |
| fast | sg13g2_xor2_1 | X B A fall_transition | 0.993 | 1.063 | 1.009 | 0.0186 ns, 0.001 pF | within |
