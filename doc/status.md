# Status of the reference sets

The figures below come from `signoff run signoff/primitives_sky130.toml` on the built reference set (signoff 1.6c, 2026-12-22, 8 cores), the run that added the cascode mirrors. The pairs' figures are the same as in the run before, because their drawing did not change (the flattened shapes of all seven pairs were compared with the earlier build layer by layer, and their XOR was empty).

| cell | drawn | area (um2) | wiring (fF) | drc | lvs | pex | lef |
|---|---|---|---|---|---|---|---|
| ring_ptap | p-tap ring, hole 10 by 6 um | 84.36 | 0.0 | pass | open, see below | pass | pass |
| ring_ntap | n-tap ring in an n-well, hole 10 by 6 um | 90.09 | 13.0 | pass | open, see below | pass | pass |
| pair_nmos_w5_l1_m8 | NMOS pair, W = 5 um, L = 1 um, 8 a side | 317.18 | 44.8 | pass | pass | pass | pass |
| pair_pmos_w5_l1_m8 | PMOS pair, W = 5 um, L = 1 um, 8 a side | 327.99 | 91.3 | pass | pass | pass | pass |
| pair_nmos_w5_l1_m24 | NMOS pair, 120 um2 a device | 668.73 | 106.1 | pass | pass | pass | pass |
| pair_nmos_w1p92_l1_m8 | NMOS pair at the narrowest W, 1.92 um | 198.91 | 33.4 | pass | pass | pass | pass |
| pair_nmos_w5_l0p5_m8 | NMOS pair at the kit's shortest L, 0.5 um | 234.58 | 37.9 | pass | pass | pass | pass |
| pair_pmos_w1p92_l0p5_m8 | PMOS pair at both edges | 154.57 | 48.7 | pass | pass | pass | pass |
| pair_pmos_w5_l1_m64 | PMOS pair, W = 5 um, L = 1 um, 64 a side, netlist in period subcircuits | 1580.74 | 482.8 | pass | pass | pass | pass |
| mirror_nmos_w5_l2_r1 | NMOS wide-swing cascode mirror, 1 to 1 | 2106.54 | 102.9 | pass | pass | pass | pass |
| mirror_nmos_w5_l2_r2 | NMOS wide-swing cascode mirror, 1 to 2 | 2435.07 | 120.4 | pass | pass | pass | pass |
| mirror_pmos_w5_l2_r1 | PMOS wide-swing cascode mirror, 1 to 1 | 2147.36 | 236.2 | pass | pass | pass | pass |
| mirror_pmos_w5_l2_r2 | PMOS wide-swing cascode mirror, 1 to 2 | 2477.29 | 279.5 | pass | pass | pass | pass |

The run ends SIGNOFF OPEN, not PASS. signoff's lvs refuses a cell whose schematic holds no device, and a lone ring has none, so both ring cells stand in signoff/pending with a 'tool:' reason. tests/test_layout.py stands in for them. It checks that the tap, li and metal1 of each ring are each one polygon with one hole and that the port lies on the metal, and that a gap of one grid step fails.

signoff also has an 'original' check (no cell equals a kit cell in diffusion, poly and first metal), but it runs only for kind cells, and our locked kind is analog. titlay.original stands in for it. tests/test_original.py compares every reference cell with the 266 cells of the kit's sky130_fd_pr.gds in all eight orientations and finds no twin, and it finds a copied kit cell whether it is turned, mirrored, shifted or split into subcells. The row stands in signoff/pending as views:original.

Our own rows in the configuration hold the extracted pairs, diode-connected at 200 uA a side, to a systematic offset within 0.1 mV at tt, ss_hot and ff_cold. That covers the NMOS pair of 24 fingers a side and the PMOS pairs of 8 and of 64 fingers a side. Each gave under 2e-9 mV at every corner, which is what a complete common-centroid pair with capacitance-only extraction should give. A finger lost on one side would show as several mV. The area of the 120 um2 pair is held under 1000 um2.

## The ihp-sg13g2 reference set

The same descriptions are drawn on ihp-sg13g2 with sg13_hv_nmos and sg13_hv_pmos, through the same klayout.db code as on sky130A. The kit table titlay/kits/sg13g2.py takes its layers from the kit's sg13g2.lyp and its rules from the layout rules that the KLayout deck reads (sg13g2_tech_default.json), each with the rule's name. The differences that the drawing code sees are these:

- There is no local interconnect. A strip, a gate head and the ring each go from Cont straight to Metal1, so the kit table names its contact stacks (DIFF_STACK, POLY_STACK, RING_STACK) and the row code draws whatever cuts and conductors they list.
- Device diffusion and taps are both Activ. n+ is Activ without pSD, so an NMOS row and an n-tap ring draw no implant, and the PMOS row and the p-tap ring draw pSD. The geometric check tells taps from device diffusion by their doping and well (DERIVED in the kit table).
- pSD encloses a PFET gate in ThickGateOx by 0.40 um (pSD.i1), more than the 0.18 um it needs around p+ Activ, so the tap's implant enclosure is a rule of its own in both tables.
- ThickGateOx covers the whole cell, as hvi does on sky130A, and NWell encloses the n-tap and the p+ Activ by 0.62 um (NW.c1, NW.e1).
- Cont needs 70 nm of Activ around it against licon's 60 nm, so three buses fit across 1.94 um of W, not 1.92 um. The kit's shortest L is 0.45 um for the NMOS and 0.40 um for the PMOS, so the three cells at the edges of the accepted sizes have other names than on sky130A.

The sky130A cells are unchanged by this. Their flattened shapes were compared layer by layer with a build of commit b0cc673, and the XOR was empty on every layer of all 13 cells, with equal GDS sizes.

The figures below come from `signoff run signoff/primitives_sg13g2.toml` (signoff 1.6c, 2026-12-23, 8 cores).

| cell | drawn | area (um2) | wiring (fF) | drc | lvs | pex | lef |
|---|---|---|---|---|---|---|---|
| ring_ptap | p-tap ring, hole 10 by 6 um | 85.87 | 0.0 | pass | open, as on sky130A | pass | pass |
| ring_ntap | n-tap ring in an n-well, hole 10 by 6 um | 96.80 | 0.9 | pass | open, as on sky130A | pass | pass |
| pair_nmos_w5_l1_m8 | NMOS pair, W = 5 um, L = 1 um, 8 a side | 329.18 | 51.7 | pass | pass | pass | pass |
| pair_pmos_w5_l1_m8 | PMOS pair, W = 5 um, L = 1 um, 8 a side | 349.89 | 53.4 | pass | pass | pass | pass |
| pair_nmos_w5_l1_m24 | NMOS pair, 120 um2 a device | 695.71 | 120.8 | pass | pass | pass | pass |
| pair_nmos_w1p94_l1_m8 | NMOS pair at the narrowest W, 1.94 um | 207.82 | 38.9 | pass | pass | pass | pass |
| pair_nmos_w5_l0p45_m8 | NMOS pair at the kit's shortest L, 0.45 um | 237.88 | 38.6 | pass | pass | pass | pass |
| pair_pmos_w1p94_l0p4_m8 | PMOS pair at both edges, L = 0.40 um | 158.87 | 28.4 | pass | pass | pass | pass |
| pair_pmos_w5_l1_m64 | PMOS pair, 64 a side, netlist in period subcircuits | 1676.02 | 298.9 | pass | pass | pass | pass |
| mirror_nmos_w5_l2_r1 | NMOS wide-swing cascode mirror, 1 to 1 | 2144.35 | 129.6 | pass | pass | pass | pass |
| mirror_nmos_w5_l2_r2 | NMOS wide-swing cascode mirror, 1 to 2 | 2479.84 | 151.2 | pass | pass | pass | pass |
| mirror_pmos_w5_l2_r1 | PMOS wide-swing cascode mirror, 1 to 1 | 2221.07 | 134.6 | pass | pass | pass | pass |
| mirror_pmos_w5_l2_r2 | PMOS wide-swing cascode mirror, 1 to 2 | 2559.22 | 155.4 | pass | pass | pass | pass |

The run ends SIGNOFF OPEN, for the same reason as on sky130A: lvs refuses the two lone rings, which stand in signoff/pending with a 'tool:' reason. The kit's KLayout deck finds no error in any cell, and lvs matches W, L and the count of every device of the eleven other cells. The first build failed pSD.i and pSD.i1 in the five PMOS cells (pSD was drawn 0.18 um around the diffusion), which the 0.40 um enclosure mended. The ring fault of the configuration (tests/faults/ring_deleted.patch, the same patch as on sky130A) is caught by the ring check.

The pair benches give systematic offsets under 7e-5 mV at every corner. That is more than the 2e-9 mV on sky130A and still far under the 0.1 mV row. The mirror ratios lie within 0.4 % of the drawn ones. An sg13_hv_pmos has a much higher output resistance than the sky130 pfet at these sizes (ro of four fingers at 40 uA and 1 V is 3.8 MOhm at tt, against 0.59 MOhm), so the PMOS mirrors measure 40 to 154 MOhm, and our own rows for them are set at 20 MOhm (1 to 1) and 10 MOhm (1 to 2), above what a mirror whose cascode does not work would give. The GDS of the cells is 0.9 to 30 KB, under the sky130A figures, because Cont and Metal1 take fewer shapes than licon, li, mcon and metal1.

## Size of the views

A pair is written as a hierarchy: one period of a row (ABBA with its strips, gate heads, pads and vias) is a cell placed as an array, the dummies at each row end are cells of their own, and the lower row is the upper row's cell mirrored. The table compares the GDS of pairs at W = 5 um, L = 1 um, built with `diff_pair.build` on `reference.pair` at commit b4499db (flat, with only the contact cuts arrayed) and at the commit of this page.

| pair | flat GDS (bytes) | hierarchical GDS (bytes) |
|---|---|---|
| NMOS, 8 a side | 20,880 | 9,688 |
| NMOS, 24 a side | 45,894 | 9,718 |
| PMOS, 40 a side | 70,854 | 9,718 |
| PMOS, 64 a side | 108,294 | 9,718 |

The flat form grew by about 780 bytes a finger. The hierarchical form does not grow with the fingers at all, and the 30 bytes between 8 and 24 a side come from the longer cell names. The flattened shapes of the two forms were compared layer by layer for all four pairs, and their XOR was empty. tests/test_layout.py holds the growth from 8 to 64 fingers a side under 200 bytes.

The netlist keeps one kit device line a finger, about 58 bytes each, so the flat netlist of the 64-finger pair is 7.7 KB. Written with period subcircuits (eight kit device lines in one period, repeated by 16 instance lines) it is 2.0 KB. The build's view check stops any view of 50 KB or more.

## Accepted sizes

The narrowest pair is W = 1.92 um, where three source and drain buses fit across the diffusion at 0.6 um pitch. A narrower W is refused with an error that names that minimum. At that width the via from a strip to its outer bus sits near the diffusion edge, outside the metal1 that covers the strip's mcons, and the first pairs drawn there failed KLayout's via.4a and Magic's via.5a - via.4a. The strip's metal1 now reaches to enclose the via as well. The shortest L is the kit's 0.5 um. The reference set holds a pair at each edge and one at both.

## Mismatch

tests/test_mismatch.py runs 24 fixed-seed samples with the kit's tt_mm models, both sides diode-connected at 200 uA. In the pytest run of this commit it gave these sigmas of the VGS difference.

| netlist | sigma (mV) |
|---|---|
| W = 5 um, L = 1 um, 8 repeated instances a side (titlay.netlist) | 2.23 |
| the same 8 a side as two period subcircuits of 4 | 1.62 |
| W = 40 um, L = 1 um, one instance a side | 1.67 |
| W = 5 um, L = 1 um, one instance with m=8 (written by the test) | 5.69 |

The kit's Pelgrom term for nfet_g5v0d10v5 (8.2 mV um over the square root of the area, one draw per instance) gives 1.83 mV for the first three and 5.19 mV for the last, so the simulation agrees with that hand figure within the scatter of 24 samples. The repeated and period forms each pass the factor of 1.5 against the single wide device. Note that a sigma from 24 samples scatters by about 15 %, so that limit is only about two standard deviations of the ratio. The seeds are fixed and were not changed after the first run.

The same test runs on ihp-sg13g2's mismatch models (section mos_tt_mismatch of cornerMOShv.lib), with the same seeds and W = 5 um, L = 1 um.

| netlist | sigma (mV) |
|---|---|
| 8 repeated instances a side (titlay.netlist) | 1.37 |
| the same 8 a side as two period subcircuits of 4 | 1.57 |
| W = 40 um, L = 1 um, one instance a side | 1.51 |
| one instance with m=8 (written by the test) | 2.10 |

The kit's own Pelgrom constant for sg13_hv_nmos (7 mV um a device, 9.9 mV um for the difference of two) gives 1.57 mV for the first three. Unlike sky130A, the sg13g2 subcircuit scales its mismatch with its m parameter, so the m=8 line is near the others (200 samples from the test's seed of 3000 read 1.67 mV, a run made for this page and not repeated in CI), and the test that m overstates the offset runs on sky130A alone. Note that the single device of W = 40 um lies beyond the 10 um that the kit's device generator accepts for one finger, so that row leans on the model outside its documented range.

A second test shows that the period form gives every finger its own draw. ngspice draws in the order of the expanded fingers, so the period netlist and a flat netlist written in the same order (ma 0 to 3, mb 0 to 3, ma 4 to 7, mb 4 to 7) give exactly the same six samples from one seed, and the flat netlist in its own order gives other values.

## The cascode mirrors

The mirror is the improved wide-swing cascode mirror of the video-chain thesis (chapter 5, section 1.3.3, Fig. 5.12). M1 and M4 form the composite diode at the input, M2 and M3 the output, and the diode M5 sets the cascode gates from the bias current. The reference cells take the thesis's widest swing, a bias factor alpha of 1 and n = 1, so by its Tab. 5-1 M1 to M4 share one W/L and M5 has a quarter of M1's. Each cell has four input fingers of W = 5 um, L = 2 um, and M5 is two fingers of L = 4 um.

| group | rows | ring |
|---|---|---|
| M1, M2 | ABBA over BAAB (1 to 1), or BBAABB over ABBBBA (1 to 2) | own |
| M4, M3 | four rows of one device each, M3, M4, M4, M3, centred on one axis | own |
| M5 | one row | own |

The cascodes share no net, so their fingers can't share diffusion, and each of their rows holds one device with a dummy at both ends. The three groups sit side by side with their ring tops level. Their nets leave each ring on metal2 risers from connectors at the left of the rows and meet on metal3 tracks in a channel above the rings, where the ports are labelled. Each ring reaches the rail track through a via on its top side.

The benches feed 40 uA into the input and 40 uA into the bias diode and hold the output at VDD/2. On the extracted netlists of the run above:

| cell | ratio, least and most over tt, ss_hot, ff_cold | Rout at tt (MOhm) | least Rout (MOhm) | M2's VDS at tt (V) |
|---|---|---|---|---|
| mirror_nmos_w5_l2_r1 | 1.0009 to 1.0010 | 21.1 | 15.9 at ss_hot | 0.218 |
| mirror_nmos_w5_l2_r2 | 2.0019 | 10.6 | 8.0 at ss_hot | 0.218 |
| mirror_pmos_w5_l2_r1 | 1.0002 to 1.0009 | 10.4 | 6.7 at ss_hot | 0.417 |
| mirror_pmos_w5_l2_r2 | 2.0003 to 2.0019 | 5.2 | 3.4 at ss_hot | 0.417 |

Our own rows hold the ratio within 1 % of the drawn one and Rout above 4 MOhm (1 to 1) and 2 MOhm (1 to 2) at every corner. A cascode that does not work would leave about ro of M2, which the tables put under 1.8 MOhm for four fingers at 40 uA and |VDS| = 1 V.

### The hand figure

tests/test_mirror.py compares Rout at tt, ss_hot and ff_cold on both kits with (gm3 + gmb3) ro3 ro2 from the device tables (cascode_mirror.output_resistance), within a factor of 2. The hand calculation finds VDS2 first. The wide-swing bias puts the cascode's source one VGS3 below the diode's VGS5, and the source of M3 sits VDS2 above its bulk, so VGS3 rises with VDS2. The tables give the drain current at VSB of 0, 0.25, 0.5, 0.75 and 1 V (columns id_w_vsb0pN), from which cascode_mirror finds the VDS2 where VGS5 - VGS3(VDS2) = VDS2 and the slope d|VGS3|/dVSB, which is gmb3/gm3. gds of M2 is read at VDS2 between the columns at 0.1 to 0.7 V.

The first form of the hand figure left the body effect out. It put VDS2 of the sg13g2 PMOS mirror at 0.55 V, where the bench reads 0.39 V, and because gds of M2 falls about seventeenfold from 0.3 V to 0.5 V there, it came out 2.4 to 3.4 times the measured Rout. On sky130A it failed at ss_hot (PMOS) and could not be read at ff_cold (NMOS, VDS2 under the tables' 0.3 V of then). Those four sky130A cases were listed misses, and they pass now.

On the extracted cells (`signoff sim` at each corner, 2026-12-23, the build of this commit):

| kit | cell | measured over hand Rout at tt, ss_hot, ff_cold | hand VDS2 over the bench's, tt (V) |
|---|---|---|---|
| sky130A | NMOS, 1 to 1 and 1 to 2 | 1.45, 1.09, 1.74 | 0.223 / 0.218 |
| sky130A | PMOS, 1 to 1 and 1 to 2 | 1.20, 0.75, 1.21 | 0.408 / 0.417 |
| ihp-sg13g2 | NMOS, 1 to 1 and 1 to 2 | 1.15, 1.01, 1.22 | 0.222 / 0.222 |
| ihp-sg13g2 | PMOS, 1 to 1 and 1 to 2 | 1.49, 1.05, 1.87 | 0.378 / 0.390 |

Every hand VDS2 lies within 16 mV of the bench's at all three corners, and the test holds it within 30 mV. The largest Rout gap is the sg13g2 PMOS cell at ff_cold, 1.87 times the hand figure, near the factor of 2. The hand figure still leaves out the ro2 + ro3 terms, the threshold of M5 at L = 4 um (the L = 2 um row at equal current per square stands in, 18 mV low on the sg13g2 PMOS) and gds of M3 above 1 V. tests/test_tables.py compares the body columns with a run of one device: |VGS| with the source 0.22 V (sky130A NMOS) and 0.39 V (sg13g2 PMOS) off the bulk agrees with the table within 5 mV. With alpha = 1 the thesis's bias puts VDS of M1 and M2 at VDSsat by design, and the body effect of M3 takes them a little below it. The amplifier's own bias (mbc of L = 4 um against the 2.9 um of the table) keeps a margin that the reference cells do not.

The area is large for the devices it holds, 2100 to 2500 um2 against 200 to 280 um2 of active gate, because each of the three groups has its own ring and the channel runs above all of them.

## Geometric checks

`make geometry` runs `python3 -m titlay.geometry --kit KIT build/KIT/gds/*.gds` for sky130A and ihp-sg13g2. It reads each GDS with the cell's description and extracts the nets with klayout.db's LayoutToNetlist over the kit's layer connections. Units are MOS gates (poly over diffusion), NMOS or PMOS by the implant and well over them. A unit whose gate, source and drain are on one net is a dummy, and the other units are mapped onto the description's devices by their nets, with the ports known by their labels. Then three checks run, each printing its worst figure:

| check | passes when |
|---|---|
| rings | every match group and every device drawn alone has a tap ring of its own kind with one hole, whose every conductor of the kit's ring stack is one closed loop and whose every cut lines all four sides, and the hole holds all the group's units with their dummies, no unit of another group and no other tap |
| dummies | every row of a group has exactly the stated number of dummies at each end and none between its active units |
| centroids | the area-weighted centroids of the devices of each match group lie within 5 nm of each other, in x and in y |

It exits 1 on a miss and 2 when it can't run (a missing or unreadable GDS, a cell not in the file, a layer that the kit table doesn't name, a bad description or a crash). On the run of this page every reference cell of both kits passed, with a worst centroid spread of 0.0 nm and every row end holding its one stated dummy. The must-fail cases are in tests/cases/geometry and are listed in doc/design_review.rst under findings 3, 4 and 14. On ihp-sg13g2, tests/test_geometry.py runs the deleted ring (of a pair and of a mirror's group), the removed dummy and the centroid shifted by 10 nm in x and in y, which must fail, and the shift of 5 nm, which must pass.

## What the pair does not do yet

The rows are joined at the left side only, so the two gate nets have slightly different wiring, which the capacitance-only extraction does not show in the DC offset row.

## The amplifier on the schematic

The amplifier is sized (blocks/fda/sizes_sky130A.toml) and its netlist is written from blocks/fda/description.py, with 438 repeated kit instances and no ideal element. It has no layout yet. `signoff run signoff/fda_sky130.toml` of 2026-12-23 held the schematic to every binding row that has a bench, and to our own startup and common-mode margin rows, at every locked corner, and every one was met. The run ends SIGNOFF OPEN, because each row stays open in signoff/pending until the layout and its extraction exist, and the thd and rejection benches are not written yet.

The first sizing is kept as tests/cases/fda_sizes_first.toml. The "before" column is `signoff run` of that netlist on 2026-12-23 (the same figures as the committed run of 2026-12-22, plus the cmloop bench, which did not exist then). The "after" column is the committed sizes.

| row | before | after | where (after) | limit |
|---|---|---|---|---|
| dc_gain | 83.4 dB at ff_hot | 77.4 dB | ff_hot | at least 70 dB |
| ugf | 79.0 MHz at ss_hot | 83.8 MHz | ss_hot | at least 50 MHz |
| phase_margin | 64.3 deg at ss_cold | 64.0 deg | ss_cold | at least 55 deg |
| settling | 27.5 ns at ss_hot | 33.4 ns | ss_hot | at most 60 ns |
| offset, 3 sigma of 30 samples | 4.23 mV | 3.83 mV | tt | within 6 mV |
| supply_current | 2.33 mA at ff_cold | 2.52 mA | ff_cold | at most 3 mA |
| startup (ours) | 14.3 mV at ss_cold | 58.4 mV | ss_cold | at most 100 mV |
| cmloop_margin (ours) | 10.5 deg at ss_cold | 67.2 deg | ss_cold | at least 45 deg (stretch row 60) |

doc/design_review.rst gives every corner of each row, and doc/ci_budget.md the run's wall time.

### The common-mode loop

The common-mode loop runs from the sense node through the error pair M23/M24 and its diode MCD into the controlled folding sources M3c/M4c, and from the folding nodes through the same Miller-compensated stages as the differential signal. benches/fda/cmloop.sp opens it with Tian's injection in the wires from OUTP to CMSP and from OUTM to CMSM, with the differential loop closed, and prints the least margin over every fall of the loop gain through 0 dB.

In the first sizing the diode MCD (5 fingers at L = 2 um, 50 uA) drove the gates of 50 folding fingers at L = 2 um. Its pole sat near 26 MHz at tt, right at the loop's 32 MHz crossing, and the margin was 10.5 to 27.6 deg over the corners. Two of the ways that the architecture names fix it together:

- The error pair's tail went from 100 uA to 200 uA, so MCD carries 100 uA and the mirror ratio to M3c falls from 5 to 2.5. The controlled part still carries 250 uA, and its full scale stays at 2.5 times 200 uA by the mirror ratio.
- The PMOS mirrors went from L = 2 um to L = 1 um, so M3c/M4c have 20 fingers of 5 by 1 um between them instead of 50 fingers of 5 by 2 um. The sizing predicts the cmd pole near 200 MHz at tt.

The larger mismatch of the shorter folding sources is bought back with a larger pair (34 fingers a side instead of 28), which the sizing chooses against an offset estimate of 4.0 mV. The fixed part of each folding source stays at 50 uA. The supply current grows by the extra 100 uA.

| corner | crossing (MHz) | margin (deg) |
|---|---|---|
| tt | 26.2 | 72.5 |
| ss_hot | 19.1 | 73.4 |
| ff_cold | 37.3 | 69.9 |
| ss_cold | 37.3 | 67.2 |
| ff_hot | 19.1 | 74.4 |
| sf_hot | 20.9 | 74.1 |
| fs_cold | 34.9 | 68.4 |

Note that the loop gain reads about 30 to 46 dB at DC with a phase of -180 deg. Once the sense wires are opened, the input pair's own common-mode path through the unity-feedback wires is regenerative (a rise of the inputs' common mode draws more tail current from the folding nodes, which lifts the outputs), and the opened loop has a right-half-plane pole near 0.5 MHz. The closed loop is stable, because the sense path's transconductance is far larger than that of the tail's output conductance, and the loop gain gains phase from that pole before it crosses. The bench reads the margin from -180 deg, which is the distance from the critical point at the crossing. With the inputs held at VCM (a run for diagnosis only, not a bench) the same loop reads 80 dB at DC.

**Second simulation.** tests/cases/fda_cmstep.sp steps VCM by 20 mV at unity differential feedback, and tests/test_cmloop.py turns the overshoot of the sense node into a two-pole margin. On the committed sizes at tt the sense node overshoots 0.8 % (71.3 deg against cmloop's 74.1 deg in that run), and on the first sizes 49.5 % (24.6 deg against 22.9 deg). The outputs overshoot more (7.8 % and 65.5 %), because they follow the inverse of the sense network, whose shunt capacitors lift the first edge by about 9 % above a few MHz. That is why the review read 66 % at tt in the first sizing, and why the test reads the sense node. The band of 0.75 to 1.33 catches a margin off by a factor of 2 and a loop read with the wrong sign.

**Prediction.** blocks/fda/sizing.py predicts the loop's crossing and margin from the tables, with the first-stage outputs as the dominant pole, the cmd pole, the output and sink poles, and the sense node's pole-zero pair. At tt it predicts 37.6 MHz and 74.0 deg against 26.2 MHz and 72.5 deg, and for the first sizing 33.5 MHz and 33.4 deg against 32.4 MHz and 22.9 deg. The crossing reads high in the new sizing, because M3c runs near the edge of saturation (VSD 0.455 V against a vdsat of 0.434 V at tt), so its gm is about four fifths of the table's at 1 V. The margin reads about 10 deg high in the first sizing, because the prediction leaves out the input pair's regenerative path and the bias nodes. tests/test_cmloop.py holds the crossing within a factor of 1.6 and the margin within 12 deg, and shows that a prediction without the cmd pole misses the first sizing.

**Full scale.** A replica of MCD at the whole 200 uA tail drives a replica of M3c whose drain sits at the amplifier's folding node at that corner. It reaches 383 uA (ss_cold) to 399 uA (ff_hot) against the 375 uA that is 1.5 times its need. That margin is thin, because M3c's drain sits within a few tens of mV of its saturation edge.

**Corner crossing.** At fs, -55 C and 2.97 V with the MIM and resistors low, which no locked corner has, cmloop reads 65.8 deg at 39.5 MHz, startup 57.6 mV, the differential loop 64.7 deg at 190 MHz, and settling 27.3 ns (titlay.bench with the kit's combined files, 2026-12-23).

**Quartered tail.** With M0 at a quarter the ugf row still catches the fault (46.7 MHz at tt), and the output common mode now sits 189 mV from VCM after the all-zero start, against 144 mV before. misses:fda_quartered_tail_common_mode stays.

### What the mended loop costs

- The output common mode sits 55 mV above VCM at tt and 58 mV at ss_cold, against 10 mV before. M3c carries less than 2.5 times MCD's current at its low VSD, so the error pair runs unbalanced (119 uA against 81 uA at tt). Our startup row holds it (at most 100 mV), and no row of the specification reads it. A mirror ratio of 2.75 halved it (27.9 mV) but took the worst margin to 62.7 deg.
- The offset estimate rose from 3.6 to 4.0 mV. A larger pair, which a 3.6 mV target asks for, leaves a slow tail of 2 to 3 mV on the step at ss_hot (40 to 60 ns after the edge), and the settling figure then moves a lot for a small change. Variant runs of 2026-12-23 (netlists not kept) gave 28.3 ns at 28 fingers a side, 33.4 ns at 34, 36.0 ns at 38, 43.8 ns at 42 and 71.6 ns at 44. In runs for diagnosis on the 42-finger variant, holding ibias at its operating voltage left the settling at 42.9 ns, and holding bp, abp or abn at theirs shortened it by 6 to 8 ns each, so its cause is not one bias node. It is not found yet.
- The DC gain fell by 6 dB at ff_hot, because the folding sources at L = 1 um have a lower output resistance.

### Attempts on the way

Each line is a `signoff sim` or `signoff run` of a variant netlist on 2026-12-23 (not kept), with the worst common-mode margin over the seven corners.

| variant | worst margin | why it was left |
|---|---|---|
| first sizing | 10.5 deg | the cmd pole at the crossing |
| error pair tail 200 uA, ratio 2.5, L = 2 um | 33.0 deg | the cmd pole still near the crossing |
| as above with M23/M24 at 2 fingers of L = 2 um | 48.4 deg | startup 172 mV at fs_cold, the error pair's tail out of headroom |
| tail 400 uA, ratio 1.25, L = 2 um | 59.8 to 63.3 deg | startup 180 to 382 mV, 0.3 mA more supply |
| ratio 2, 31 uA a finger at L = 2 um | 69.6 deg | gain 69.6 dB at ff_hot and startup 211 mV, M3c in triode |
| an ideal capacitor of 0.5 to 2 pF from the sense node to VSS, ratio 2.5, L = 2 um (for diagnosis) | 47.6 to 51.6 deg | the crossing falls but the lag stays |
| L = 1 um, ratio 2.5, pair at a 3.6 mV target | 69.6 deg | settling 43.8 ns on the slow tail |
| L = 1 um, ratio 2.5, pair at a 4.0 mV target | 67.2 deg | committed |
