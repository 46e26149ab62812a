Input pair of the amplifier, both sides diode-connected at 150 uA, systematic offset
Vdd vdd 0 {vdd}
Ia vdd fa 150u
Ib vdd fb 150u
Xdut 0 fa fb 0 fa fb fda_pair
.control
op
let offset = (v(fa) - v(fb)) * 1000
echo "offset_mv = $&offset"
.endc
.end
