One finger of cell dut at 2 uA per um of its 5 um, |VDS| = 1 V, source vsb off the bulk: |VGS|
Vs s 0 0
Vb b 0 {-polarity*vsb}
Vd d 0 {polarity}
Vsweep x 0 0
Eg g 0 x 0 {polarity}
Xdut d g s b dut
.control
dc Vsweep 0 2.6 0.001
let current = abs(i(vd))
meas dc vg find v(x) when current=10u
echo "vgs_v = $&vg"
.endc
.end
