* Extracted netlist written for this test: no capacitor at all
.subckt cell vss xa xb
X0 xa xa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
.ends cell
