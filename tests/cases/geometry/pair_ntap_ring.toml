# the nmos reference pair described with an n-tap ring, which its p-tap ring is not
name = "pair_nmos_with_ntap_ring"
ports = "da db ga gb tail vss"

[[device]]
name = "ma"
kind = "nmos_hv"
d = "da"
g = "ga"
s = "tail"
b = "vss"
w = 5
l = 1
m = 8

[[device]]
name = "mb"
kind = "nmos_hv"
d = "db"
g = "gb"
s = "tail"
b = "vss"
w = 5
l = 1
m = 8

[[match]]
devices = ["ma", "mb"]
pattern = "common_centroid"
dummies = 1
ring = "ntap"
