# CI time budget

CI must end within 60 minutes on a machine with two cores. We time each `signoff run` whole, once with every core of the machine and once held to two cores with `taskset -c 0,1`, on the same build and one run after the other, so that nothing else shares the cores.

| configuration | 8 cores | 2 cores (taskset -c 0,1) | date | machine |
|---|---|---|---|---|
| signoff/fda_sky130.toml | 111 s | 330 s | 2026-12-23 | 8 cores (nproc), signoff 1.6c |
| signoff/primitives_sky130.toml | 10 s | 12 s | 2026-12-22 | 8 cores (nproc), signoff 1.6c |
| signoff/primitives_sg13g2.toml | 11 s | 23 s | 2026-12-23 | 8 cores (nproc), signoff 1.6c |
| signoff/fda_groups_sky130.toml | 7 s | 13 s | 2026-12-23 | 8 cores (nproc), signoff 1.6c |
| signoff/fda_groups_sg13g2.toml | 6 s | 11 s | 2026-12-23 | 8 cores (nproc), signoff 1.6c |

The amplifier run holds 60 ngspice runs on the schematic netlist: loop, step, supply and cmloop at the seven locked corners, startup at ss_cold and fs_cold, and 30 mismatch samples of the offset bench at tt. It grew from 41 and 102 s when the loop and cmloop benches went from 50 to 200 points a decade (for the gain margin, whose resonance has a Q near 19) and the netlist from 438 to about 775 kit instances (774 on the sizes of 08b01bf). The step bench is still the longest single run. Both timings ended SIGNOFF OPEN with the same figures, with nothing else running on the machine.

The whole of .ci/run on a clean clone of commit 00fdff7 (install, the builds of both kits with the group and pattern cells, pytest, the geometric and capacitance checks, and the five signoff runs) took 486 s with eight cores, of which pytest took 363 s (810 tests). It was 569 s on commit 3be7c56, before the groups. It was not timed on two cores.

The primitives run holds drc, lvs, pex and lef of 13 cells, three pair benches and four mirror benches at three corners each, and the ring fault. Its verdict was SIGNOFF OPEN both times, for the two lone rings that lvs can't match. The ihp-sg13g2 run holds the same on its own 13 cells. Its KLayout DRC takes about 9 s of it, and its verdict was SIGNOFF OPEN both times, for the same two rings.

The groups runs hold drc, lvs, pex and lef of the amplifier's 22 group cells on sky130A and of the 8 pattern cells on ihp-sg13g2, and the pair and balance benches of three and two of them at three corners, extracted with wire resistance. Both ended SIGNOFF PASS all four times. `make capacitance` adds 4.6 s of `signoff extract` with eight cores (not timed on two).

The amplifier's figures are of the schematic alone. The thd and rejection benches, the layout checks and the extracted netlist will add to them, and each of those is timed again when it lands.
