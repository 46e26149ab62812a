* Stand-in of fda_fold written for this test: each finger group a linear
* transconductor of 1 mS above 0.8 V of VSG, side B standin_fixed and
* standin_controlled above side A
.subckt fda_fold vdd bp fa fb cmd
Gfixeda vdd fa value={1m * max(v(vdd) - v(bp) - 0.8, 0)}
Gfixedb vdd fb value={(1 + standin_fixed) * 1m * max(v(vdd) - v(bp) - 0.8, 0)}
Gcontrolleda vdd fa value={1m * max(v(vdd) - v(cmd) - 0.8, 0)}
Gcontrolledb vdd fb value={(1 + standin_controlled) * 1m * max(v(vdd) - v(cmd) - 0.8, 0)}
Rleaka fa 0 1e9
Rleakb fb 0 1e9
.ends fda_fold
