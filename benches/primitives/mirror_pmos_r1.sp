PMOS wide-swing cascode mirror of ratio 1, 40 uA in, output held at VDD/2
Vdd vdd 0 {vdd}
Iin in 0 40u
Ibias bias 0 40u
Vout out 0 {vdd/2} ac 1
Xdut in out bias vdd mirror_pmos_w5_l2_r1
.control
op
let iin = 40
let iout = i(vout) * 1e6
let ratio = iout / iin
let vin = v(in)
let vbias = v(bias)
let vds2 = v(vdd) - v(xdut.y)
echo "iout_ua = $&iout"
echo "ratio = $&ratio"
echo "vin_v = $&vin"
echo "vbias_v = $&vbias"
echo "vds2_v = $&vds2"
ac lin 1 10 10
let rout = -1 / real(i(vout)) / 1e6
echo "rout_mohm = $&rout"
.endc
.end
