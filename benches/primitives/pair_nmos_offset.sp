NMOS pair, both sides diode-connected at 200 uA, systematic offset
Vdd vdd 0 {vdd}
Ia vdd da 200u
Ib vdd db 200u
Xdut da db da db 0 0 pair_nmos_w5_l1_m24
.control
op
let offset = (v(da) - v(db)) * 1000
let vgs = v(da)
echo "offset_mv = $&offset"
echo "vgs_v = $&vgs"
.endc
.end
