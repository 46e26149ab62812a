One rppd of W = 1 um and L = 20 um, written for the OSDI start-up tests
Xr a 0 0 rppd w=1u l=20u
Va a 0 1
.control
op
let r = -1/i(va)
print r
.endc
.end
