# two nmos reference pairs side by side, each in its own ring, inside one
# more ring around both
name = "two_pairs"
ports = "da1 db1 ga1 gb1 tail1 da2 db2 ga2 gb2 tail2 vss"

[[device]]
name = "ma1"
kind = "nmos_hv"
d = "da1"
g = "ga1"
s = "tail1"
b = "vss"
w = 5
l = 1
m = 8

[[device]]
name = "mb1"
kind = "nmos_hv"
d = "db1"
g = "gb1"
s = "tail1"
b = "vss"
w = 5
l = 1
m = 8

[[device]]
name = "ma2"
kind = "nmos_hv"
d = "da2"
g = "ga2"
s = "tail2"
b = "vss"
w = 5
l = 1
m = 8

[[device]]
name = "mb2"
kind = "nmos_hv"
d = "db2"
g = "gb2"
s = "tail2"
b = "vss"
w = 5
l = 1
m = 8

[[match]]
devices = ["ma1", "mb1"]
pattern = "common_centroid"
dummies = 1
ring = "ptap"

[[match]]
devices = ["ma2", "mb2"]
pattern = "common_centroid"
dummies = 1
ring = "ptap"
