* Extracted netlist written for this test: one capacitor has no value
.subckt cell vss xa xb
C0 xa vss 10e-15
C1 xb vss
.ends cell
