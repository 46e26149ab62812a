* Stand-in of fda_pair written for this test: two transconductors of 1 mS
* above 0.8 V of VGS, the threshold of side B standin_offset higher
.subckt fda_pair vss inp inm tail fa fb
Ga fa tail value={1m * max(v(inp) - v(tail) - 0.8, 0)}
Gb fb tail value={1m * max(v(inm) - v(tail) - 0.8 - standin_offset, 0)}
.ends fda_pair
