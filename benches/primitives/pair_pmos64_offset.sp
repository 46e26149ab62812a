PMOS pair of 64 fingers a side, both sides diode-connected at 200 uA, systematic offset
Vdd vdd 0 {vdd}
Ia da 0 200u
Ib db 0 200u
Xdut da db da db vdd vdd pair_pmos_w5_l1_m64
.control
op
let offset = (v(da) - v(db)) * 1000
let vsg = v(vdd) - v(da)
echo "offset_mv = $&offset"
echo "vsg_v = $&vsg"
.endc
.end
