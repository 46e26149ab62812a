FDA headroom of the controlled folding sources and the cascodes over a 4 Vpp differential output at 1 MHz
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ibias vdd ibias 20u
Xdut vdd 0 inp inm outp outm vcm cmsp cmsm ibias fda
Cloadp outp 0 2p
Cloadm outm 0 2p

* common-mode sense
Vsensep cmsp outp 0
Vsensem cmsm outm 0

* 1 V in each feedback path in antiphase, so the outputs follow a 2 V peak
* differential sine and both inputs stay at VCM
Vsinep outp inm sin(0 1 1meg 0 0 0)
Vsinem outm inp sin(0 1 1meg 0 0 180)

.control
set num_threads=1
save all @m.xdut.xm3c_0.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xm3c_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xm4c_0.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xm4c_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xm5_0.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xm5_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xm7_0.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xm7_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
tran 1n 5u 0 1n
let vod = v(outp) - v(outm)
let headroom_m3c = 1000 * (abs(@m.xdut.xm3c_0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xm3c_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let headroom_m4c = 1000 * (abs(@m.xdut.xm4c_0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xm4c_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let headroom_m5 = 1000 * (abs(@m.xdut.xm5_0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xm5_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let headroom_m7 = 1000 * (abs(@m.xdut.xm7_0.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xm7_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))

* least over the last two periods, and at the peaks of the output
meas tran m3c_least min headroom_m3c from=3u to=5u
meas tran m3c_least_at min_at headroom_m3c from=3u to=5u
meas tran m4c_least min headroom_m4c from=3u to=5u
meas tran m4c_least_at min_at headroom_m4c from=3u to=5u
meas tran m5_least min headroom_m5 from=3u to=5u
meas tran m7_least min headroom_m7 from=3u to=5u
meas tran vod_high max vod from=3u to=5u
meas tran vod_high_at max_at vod from=3u to=5u
meas tran vod_low min vod from=3u to=5u
meas tran vod_low_at min_at vod from=3u to=5u
meas tran m3c_at_high find headroom_m3c at=vod_high_at
meas tran m3c_at_low find headroom_m3c at=vod_low_at
meas tran m4c_at_high find headroom_m4c at=vod_high_at
meas tran m4c_at_low find headroom_m4c at=vod_low_at
let least_m3c_at_us = m3c_least_at * 1e6
let least_m4c_at_us = m4c_least_at * 1e6
let vod_high_at_us = vod_high_at * 1e6
let vod_low_at_us = vod_low_at * 1e6
echo "least_m3c_mv = $&m3c_least"
echo "least_m3c_at_us = $&least_m3c_at_us"
echo "least_m4c_mv = $&m4c_least"
echo "least_m4c_at_us = $&least_m4c_at_us"
echo "least_m5_mv = $&m5_least"
echo "least_m7_mv = $&m7_least"
echo "vod_high_v = $&vod_high"
echo "vod_high_at_us = $&vod_high_at_us"
echo "vod_low_v = $&vod_low"
echo "vod_low_at_us = $&vod_low_at_us"
echo "headroom_m3c_high_mv = $&m3c_at_high"
echo "headroom_m3c_low_mv = $&m3c_at_low"
echo "headroom_m4c_high_mv = $&m4c_at_high"
echo "headroom_m4c_low_mv = $&m4c_at_low"
.endc
.end
