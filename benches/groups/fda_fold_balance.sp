Folding sources of the amplifier, each part alone, side A diode-connected and side B held at its drain voltage
Vdd vdd 0 {vdd}

* fixed part at 10 uA a finger, the controlled gates off at VDD
Ifixed fa1 0 40u
Efixed fb1 0 fa1 0 1
Xfixed vdd fa1 fa1 fb1 vdd fda_fold

* controlled part at 25 uA a finger, the fixed gates off at VDD
Icontrolled fa2 0 300u
Econtrolled fb2 0 fa2 0 1
Xcontrolled vdd vdd fa2 fb2 fa2 fda_fold
.control
op
let fixed = (i(efixed) / 40u - 1) * 100
let controlled = (i(econtrolled) / 300u - 1) * 100
echo "fixed_pct = $&fixed"
echo "controlled_pct = $&controlled"
.endc
.end
