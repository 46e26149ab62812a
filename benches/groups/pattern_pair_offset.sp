Pair of m = 6 of the patterns, both sides diode-connected at 100 uA, systematic offset
Vdd vdd 0 {vdd}
Ia vdd da 100u
Ib vdd db 100u
Xdut 0 da db da db 0 pattern_pair
.control
op
let offset = (v(da) - v(db)) * 1000
echo "offset_mv = $&offset"
.endc
.end
