# the nmos reference pair with two dummy units at each row end
name = "pair_two_dummies"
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
dummies = 2
ring = "ptap"
