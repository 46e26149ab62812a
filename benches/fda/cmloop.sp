FDA common-mode loop gain at unity differential feedback, Tian's injection in the sense wires
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ibias vdd ibias 20u
Xdut vdd 0 inp inm outp outm vcm cmsp cmsm ibias fda
Cloadp outp 0 2p
Cloadm outm 0 2p

* unity differential feedback
Vfeedbackp inm outp 0
Vfeedbackm inp outm 0

* probe in both sense wires, in phase, so it opens the common-mode loop alone
Vprobep cmsp outp dc 0 ac 0
Vprobem cmsm outm dc 0 ac 0
Iprobep 0 cmsp dc 0 ac 0
Iprobem 0 cmsm dc 0 ac 0

.control
set num_threads=1

* voltage injection
alter @vprobep[acmag]=1
alter @vprobem[acmag]=1
ac dec 50 1 10g
let vleft = (v(outp) + v(outm)) / 2
let vright = (v(cmsp) + v(cmsm)) / 2

* current injection
alter @vprobep[acmag]=0
alter @vprobem[acmag]=0
alter @iprobep[acmag]=1
alter @iprobem[acmag]=1
ac dec 50 1 10g
let ileft = (i(vprobep) + i(vprobem)) / 2
let iright = 1 - ileft

* Tian's T = (Tv Ti - 1)/(Tv + Ti + 2), as in the differential loop bench
let vl = ac1.vleft
let vr = ac1.vright
let loop = -(vl*ileft + vr*iright) / (vr*ileft - vl*iright + 2*vr*iright)
let loop_db = db(loop)

* Phase read continuously from the lowest frequency. A loop gain that is
* negative at DC starts near -180 or +180 degrees, and both are read as 180
* degrees of lag. In the amplifier that happens because the input pair's
* own common-mode path through the feedback wires is regenerative once the
* sense wires are opened. The loop then gains phase from that open-loop
* right-half-plane pole before it crosses, and the margin is still read
* from -180 degrees.
let loop_deg = cph(loop) * 180 / pi
if loop_deg[0] > 90
  let loop_deg = loop_deg - 360
end
let freq = real(frequency)
let points = length(loop_db)

* least margin over every fall of the loop gain through 0 dB
let crossings = 0
let pm_deg = 1e3
let ugf_hz = 0
let k = 1
while k < points
  let before = loop_db[k - 1]
  let after = loop_db[k]
  if before >= 0
    if after < 0
      let share = before / (before - after)
      let phase = loop_deg[k - 1] + share * (loop_deg[k] - loop_deg[k - 1])
      let margin = 180 + phase
      let crossings = crossings + 1
      if margin < pm_deg
        let pm_deg = margin
        let ugf_hz = freq[k - 1] * (freq[k] / freq[k - 1]) ^ share
      end
    end
  end
  let k = k + 1
end

* figures; a loop gain that never falls through 0 dB leaves no margin to
* read, and then no margin is printed
let dc_gain_db = loop_db[0]
let dc_deg = loop_deg[0]
echo "dc_gain_db = $&dc_gain_db"
echo "dc_deg = $&dc_deg"
echo "crossings = $&crossings"
if crossings > 0
  let ugf_mhz = ugf_hz / 1e6
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
else
  echo "error: the common-mode loop gain never falls through 0 dB"
end
.endc
.end
