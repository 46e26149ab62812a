name = "pair"
ports = "da db
[[device]
