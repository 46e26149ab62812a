FDA output common mode after a 20 mV step on VCM, at unity differential feedback
Vdd vdd 0 {vdd}
Vcm vcm 0 pwl(0 {vdd/2} 20n {vdd/2} 20.1n {vdd/2 + 0.02})
Ibias vdd ibias 20u
Xdut vdd 0 inp inm outp outm vcm cmsp cmsm ibias fda
Cloadp outp 0 2p
Cloadm outm 0 2p

* unity differential feedback
Vfeedbackp inm outp 0
Vfeedbackm inp outm 0

* common-mode sense
Vsensep cmsp outp 0
Vsensem cmsm outm 0

.control
set num_threads=1
tran 0.5n 520n 0 0.5n
let vocm = (v(outp) + v(outm)) / 2
let vsense = v(xdut.sense)

* before the edge, at the end, and the peak between
meas tran vcm_before find v(vcm) at=19n
meas tran vcm_after find v(vcm) at=520n
meas tran before find vocm at=19n
meas tran after find vocm at=520n
meas tran peak max vocm from=20n to=520n

* The sense node follows T / (1 + T) of the loop that cmloop opens. The
* outputs add the inverse of the sense network, whose shunt capacitors lift
* the step's first edge.
meas tran sense_before find vsense at=19n
meas tran sense_after find vsense at=520n
meas tran sense_peak max vsense from=20n to=520n

* spread over the last 100 ns, to show the window was long enough
meas tran tail_max max vocm from=420n to=520n
meas tran tail_min min vocm from=420n to=520n

let step_mv = (vcm_after - vcm_before) * 1000
let change_mv = (after - before) * 1000
echo "step_mv = $&step_mv"
echo "change_mv = $&change_mv"

* An output that stays put or runs away would read as no overshoot, so the
* deck stops with an error unless the change is within half a step of the step.
if abs(change_mv - step_mv) > step_mv / 2
  echo "error: the output common mode did not follow VCM"
else
  let overshoot_pct = 100 * (peak - after) / (after - before)
  let sense_overshoot_pct = 100 * (sense_peak - sense_after) / (sense_after - sense_before)
  let tail_pct = 100 * (tail_max - tail_min) / (after - before)
  echo "overshoot_pct = $&overshoot_pct"
  echo "sense_overshoot_pct = $&sense_overshoot_pct"
  echo "tail_pct = $&tail_pct"
end
.endc
.end
