* Stand-in of fda_sink written for this test: a linear transconductor of
* 1 mS above 0.8 V of VGS a side, side B standin_sink above side A
.subckt fda_sink vss ibias sa sb
Ga sa vss value={1m * max(v(ibias) - v(vss) - 0.8, 0)}
Gb sb vss value={(1 + standin_sink) * 1m * max(v(ibias) - v(vss) - 0.8, 0)}
.ends fda_sink
