Summing sinks of the amplifier, side A diode-connected at 150 uA and side B held at its drain voltage
Vdd vdd 0 {vdd}
Ia vdd sa 150u
Eb sb 0 sa 0 1
Xdut 0 sa sa sb fda_sink
.control
op
let imbalance = (-i(eb) / 150u - 1) * 100
echo "imbalance_pct = $&imbalance"
.endc
.end
