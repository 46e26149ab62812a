# The first sizing, as python3 blocks/fda/sizing.py wrote it before the common-mode loop was mended.
# mcdc, mcrc, cbp and cbn were added later, written for this case: the cascodes of the error pair's loads
# that the description now holds, at the density of that sizing's folding cascodes (L = 1 um, 10 uA a finger),
# and the bypass capacitors of the cascode bias lines at the current sizing's 10 units.
# W and L in um, m is the count of repeated instances

[resistor]
w = 0.69
l = 52
units = 8

[device.cbn]
w = 10.0
l = 10.0
m = 10

[device.cbp]
w = 10.0
l = 10.0
m = 10

[device.ccna]
w = 10.0
l = 10.0
m = 7

[device.ccnb]
w = 10.0
l = 10.0
m = 7

[device.ccpa]
w = 10.0
l = 10.0
m = 7

[device.ccpb]
w = 10.0
l = 10.0
m = 7

[device.csm]
w = 11.0
l = 11.0
m = 1

[device.csp]
w = 11.0
l = 11.0
m = 1

[device.m0]
w = 5.0
l = 2.0
m = 40

[device.m1]
w = 5.0
l = 1.0
m = 28

[device.m10]
w = 5.0
l = 2.0
m = 10

[device.m17a]
w = 5.0
l = 1.0
m = 10

[device.m17b]
w = 5.0
l = 1.0
m = 10

[device.m18a]
w = 5.0
l = 1.0
m = 5

[device.m18b]
w = 5.0
l = 1.0
m = 5

[device.m2]
w = 5.0
l = 1.0
m = 28

[device.m21a]
w = 5.0
l = 0.5
m = 25

[device.m21b]
w = 5.0
l = 0.5
m = 25

[device.m22a]
w = 5.0
l = 0.5
m = 25

[device.m22b]
w = 5.0
l = 0.5
m = 25

[device.m23]
w = 5.0
l = 1.0
m = 4

[device.m24]
w = 5.0
l = 1.0
m = 4

[device.m25]
w = 5.0
l = 2.0
m = 10

[device.m3c]
w = 5.0
l = 2.0
m = 25

[device.m3f]
w = 5.0
l = 2.0
m = 5

[device.m4c]
w = 5.0
l = 2.0
m = 25

[device.m4f]
w = 5.0
l = 2.0
m = 5

[device.m5]
w = 5.0
l = 1.0
m = 10

[device.m6]
w = 5.0
l = 1.0
m = 10

[device.m7]
w = 5.0
l = 1.0
m = 10

[device.m8]
w = 5.0
l = 1.0
m = 10

[device.m9]
w = 5.0
l = 2.0
m = 10

[device.mb1]
w = 5.0
l = 2.0
m = 2

[device.mb1c]
w = 5.0
l = 1.0
m = 2

[device.mbc]
w = 5.0
l = 4.0
m = 1

[device.mcd]
w = 5.0
l = 2.0
m = 5

[device.mcdc]
w = 5.0
l = 1.0
m = 5

[device.mcr]
w = 5.0
l = 2.0
m = 5

[device.mnc]
w = 5.0
l = 2.0
m = 2

[device.mnp]
w = 5.0
l = 2.0
m = 2

[device.mcrc]
w = 5.0
l = 1.0
m = 5

[device.mp1]
w = 5.0
l = 2.0
m = 2

[device.mp1c]
w = 5.0
l = 1.0
m = 2

[device.mpbc]
w = 5.0
l = 2.0
m = 2

[device.mpc]
w = 5.0
l = 3.0
m = 1

[device.mr17]
w = 5.0
l = 1.0
m = 4

[device.mr18]
w = 5.0
l = 1.0
m = 2

[device.mr21]
w = 5.0
l = 0.5
m = 1

[device.mr22]
w = 5.0
l = 0.5
m = 1

[device.mrp]
w = 5.0
l = 2.0
m = 2

[device.mrs]
w = 5.0
l = 2.0
m = 2
