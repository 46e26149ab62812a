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
op

* voltage injection
alter @vprobep[acmag]=1
alter @vprobem[acmag]=1
ac dec 200 1 10g
let vleft = (v(outp) + v(outm)) / 2
let vright = (v(cmsp) + v(cmsm)) / 2

* current injection
alter @vprobep[acmag]=0
alter @vprobem[acmag]=0
alter @iprobep[acmag]=1
alter @iprobem[acmag]=1
ac dec 200 1 10g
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
let first_hz = 0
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
      if crossings = 1
        let first_hz = freq[k - 1] * (freq[k] / freq[k - 1]) ^ share
      end
      if margin < pm_deg
        let pm_deg = margin
        let ugf_hz = freq[k - 1] * (freq[k] / freq[k - 1]) ^ share
      end
    end
  end
  let k = k + 1
end

* Gain margin, read as in the differential loop bench from the same
* reference phase as the margin: the least distance under 0 dB wherever
* the phase passes -180 deg, or a further multiple of 360 deg, above the
* first fall through 0 dB.
let gm_falls = 0
let gm_db = 1e3
let gm_hz = 0
let k = 1
while k < points
  let zone_before = floor((loop_deg[k - 1] + 180) / 360)
  let zone_after = floor((loop_deg[k] + 180) / 360)
  if zone_before <> zone_after
    let line = 360 * zone_before - 180
    if zone_after > zone_before
      let line = 360 * zone_after - 180
    end
    let share = (line - loop_deg[k - 1]) / (loop_deg[k] - loop_deg[k - 1])
    let pass_hz = freq[k - 1] * (freq[k] / freq[k - 1]) ^ share
    if crossings > 0
      if pass_hz >= first_hz
        let margin = -(loop_db[k - 1] + share * (loop_db[k] - loop_db[k - 1]))
        let gm_falls = gm_falls + 1
        if margin < gm_db
          let gm_db = margin
          let gm_hz = pass_hz
        end
      end
    end
  end
  let k = k + 1
end

* figures; a loop gain that never falls through 0 dB leaves no margin to
* read, and then no margin is printed, and a phase that never reaches
* -180 deg above the crossing prints only its count
let dc_gain_db = loop_db[0]
let dc_deg = loop_deg[0]
let vocm_mv = 1000 * ((op1.v(outp) + op1.v(outm)) / 2 - op1.v(vcm))
echo "dc_gain_db = $&dc_gain_db"
echo "dc_deg = $&dc_deg"
echo "crossings = $&crossings"
echo "vocm_mv = $&vocm_mv"
if crossings > 0
  let ugf_mhz = ugf_hz / 1e6
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
  echo "gm_falls = $&gm_falls"
  if gm_falls > 0
    let gm_mhz = gm_hz / 1e6
    echo "gm_db = $&gm_db"
    echo "gm_mhz = $&gm_mhz"
  end
else
  echo "error: the common-mode loop gain never falls through 0 dB"
end
.endc
.end
