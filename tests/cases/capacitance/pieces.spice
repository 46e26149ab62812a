* Extracted netlist written for this test: xa in two pieces, xb in one
.subckt cell vss xa xb abn
X0 xa abn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X1 xb abn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
C0 xa vss 10e-15
C1 xa__1 vss 5e-15
C2 xb vss 12e-15
C3 xa xb 1e-15
C4 abn vss 3e-15
.ends cell
