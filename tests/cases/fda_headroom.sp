FDA headroom at DC of the devices of the common-mode loop and the tail, unity differential feedback
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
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
op

* first finger of each device, magnitudes in mV
foreach device m23 m24 m25 m7 m9 m18a m22a m0
  let vds_mv = 1000 * abs(@m.xdut.x{$device}_0.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat_mv = 1000 * abs(@m.xdut.x{$device}_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let headroom_mv = vds_mv - vdsat_mv
  echo "vds_{$device}_mv = $&vds_mv"
  echo "vdsat_{$device}_mv = $&vdsat_mv"
  echo "headroom_{$device}_mv = $&headroom_mv"
end
foreach device mcd mcr mcdc mcrc m3c m4c m3f m5 m17a m21a
  let vds_mv = 1000 * abs(@m.xdut.x{$device}_0.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat_mv = 1000 * abs(@m.xdut.x{$device}_0.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let headroom_mv = vds_mv - vdsat_mv
  echo "vds_{$device}_mv = $&vds_mv"
  echo "vdsat_{$device}_mv = $&vdsat_mv"
  echo "headroom_{$device}_mv = $&headroom_mv"
end

* output common mode against VCM
let vocm_mv = 1000 * ((v(outp) + v(outm)) / 2 - v(vcm))
echo "vocm_mv = $&vocm_mv"
.endc
.end
