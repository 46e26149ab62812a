FDA differential loop gain at unity feedback, Tian's voltage and current injection
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ibias vdd ibias 20u
Xdut vdd 0 inp inm outp outm vcm cmsp cmsm ibias fda
Cloadp outp 0 2p
Cloadm outm 0 2p

* common-mode sense on the amplifier side of the probe
Vsensep cmsp outp 0
Vsensem cmsm outm 0

* probe in both feedback paths, the OUTM side in antiphase
Vprobep inm outp dc 0 ac 0
Vprobem inp outm dc 0 ac 0 180
Iprobep 0 inm dc 0 ac 0
Iprobem 0 inp dc 0 ac 0 180

.control
set num_threads=1
op

* voltage injection
alter @vprobep[acmag]=0.5
alter @vprobem[acmag]=0.5
ac dec 200 1 10g
let vleft = v(outp) - v(outm)
let vright = v(inm) - v(inp)

* current injection
alter @vprobep[acmag]=0
alter @vprobem[acmag]=0
alter @iprobep[acmag]=0.5
alter @iprobem[acmag]=0.5
ac dec 200 1 10g
let ileft = (i(vprobep) - i(vprobem)) / 2
let iright = 0.5 - ileft

* Tv = -vleft/vright and Ti = ileft/iright combine as T = (Tv Ti - 1)/(Tv + Ti + 2),
* written without a division by iright, which is 0 for an ideal input
let vl = ac1.vleft
let vr = ac1.vright
let loop = -(vl*ileft + vr*iright) / (vr*ileft - vl*iright + 2*vr*iright)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi

* Output common mode at the operating point that the ac runs linearise
* around, read before the sweeps
let vocm_mv = 1000 * ((op1.v(outp) + op1.v(outm)) / 2 - op1.v(vcm))

* Least margin over every fall of the loop gain through 0 dB, each fall
* placed by |T| in dB and log f between the two points around it. The
* first fall is the unity-gain frequency, and the gain margin is read above
* it.
let freq = real(frequency)
let points = length(loop_db)
let crossings = 0
let pm_deg = 1e3
let pm_hz = 0
let ugf_hz = 0
let k = 1
while k < points
  let before = loop_db[k - 1]
  let after = loop_db[k]
  if before >= 0
    if after < 0
      let share = before / (before - after)
      let fall_hz = freq[k - 1] * (freq[k] / freq[k - 1]) ^ share
      let margin = 180 + loop_deg[k - 1] + share * (loop_deg[k] - loop_deg[k - 1])
      let crossings = crossings + 1
      if crossings = 1
        let ugf_hz = fall_hz
      end
      if margin < pm_deg
        let pm_deg = margin
        let pm_hz = fall_hz
      end
    end
  end
  let k = k + 1
end

* Gain margin: the least distance of the loop gain under 0 dB wherever the
* phase passes -180 deg, or a further multiple of 360 deg, above the unity
* crossing. The phase is read continuously, so a fall through -180 deg, a
* turn back up through it and a second fall each count. Each pass is placed
* by the phase between the two points around it, and its gain and
* frequency follow from the same share.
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
    if pass_hz >= ugf_hz
      let margin = -(loop_db[k - 1] + share * (loop_db[k] - loop_db[k - 1]))
      let gm_falls = gm_falls + 1
      if margin < gm_db
        let gm_db = margin
        let gm_hz = pass_hz
      end
    end
  end
  let k = k + 1
end

* Figures. A loop gain that never falls through 0 dB has no margin to read,
* so the run prints an error line in its place. A phase that never reaches
* -180 deg above the crossing leaves the gain margin unread within the
* sweep, and then only its count is printed, so that a row on gm_db finds
* no figure and fails.
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"
echo "crossings = $&crossings"
echo "vocm_mv = $&vocm_mv"
if crossings > 0
  let ugf_mhz = ugf_hz / 1e6
  let pm_mhz = pm_hz / 1e6
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
  echo "pm_mhz = $&pm_mhz"
  echo "gm_falls = $&gm_falls"
  if gm_falls > 0
    let gm_mhz = gm_hz / 1e6
    echo "gm_db = $&gm_db"
    echo "gm_mhz = $&gm_mhz"
  end
else
  echo "error: the differential loop gain never falls through 0 dB"
end
.endc
.end
