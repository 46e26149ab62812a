Four-device group of the patterns, each part alone, side A diode-connected and side B held at its drain voltage
Vdd vdd 0 {vdd}

* fixed part of 2 fingers, the controlled gates off at VDD
Ifixed fa1 0 20u
Efixed fb1 0 fa1 0 1
Xfixed vdd fa1 fb1 fa1 vdd pattern_four

* controlled part of 4 fingers, the fixed gates off at VDD
Icontrolled fa2 0 80u
Econtrolled fb2 0 fa2 0 1
Xcontrolled vdd fa2 fb2 vdd fa2 pattern_four
.control
op
let fixed = (i(efixed) / 20u - 1) * 100
let controlled = (i(econtrolled) / 80u - 1) * 100
echo "fixed_pct = $&fixed"
echo "controlled_pct = $&controlled"
.endc
.end
