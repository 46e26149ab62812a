# Status of the reference sets

The figures below come from `signoff run signoff/primitives_sky130.toml` on the built reference set (signoff 1.6c, 2026-12-23, 8 cores), after the groups' exits moved side B's nets to the right edge and joined every source on the ring's net to the ring. That made the pairs 10 to 25 % larger than before (pair_nmos_w5_l1_m8 was 317.18 um2, pair_nmos_w5_l1_m24 668.73 um2), because each now has connectors and exit stubs at both edges, and the mirrors about 4 % larger.

| cell | drawn | area (um2) | wiring (fF) | drc | lvs | pex | lef |
|---|---|---|---|---|---|---|---|
| ring_ptap | p-tap ring, hole 10 by 6 um | 84.36 | 0.0 | pass | open, see below | pass | pass |
| ring_ntap | n-tap ring in an n-well, hole 10 by 6 um | 90.09 | 13.0 | pass | open, see below | pass | pass |
| pair_nmos_w5_l1_m8 | NMOS pair, W = 5 um, L = 1 um, 8 a side | 365.95 | 48.4 | pass | pass | pass | pass |
| pair_pmos_w5_l1_m8 | PMOS pair, W = 5 um, L = 1 um, 8 a side | 377.52 | 101.2 | pass | pass | pass | pass |
| pair_nmos_w5_l1_m24 | NMOS pair, 120 um2 a device | 757.07 | 108.9 | pass | pass | pass | pass |
| pair_nmos_w1p92_l1_m8 | NMOS pair at the narrowest W, 1.92 um | 243.30 | 36.3 | pass | pass | pass | pass |
| pair_nmos_w5_l0p5_m8 | NMOS pair at the kit's shortest L, 0.5 um | 274.05 | 41.7 | pass | pass | pass | pass |
| pair_pmos_w1p92_l0p5_m8 | PMOS pair at both edges | 190.43 | 56.3 | pass | pass | pass | pass |
| pair_pmos_w5_l1_m64 | PMOS pair, W = 5 um, L = 1 um, 64 a side, netlist in period subcircuits | 1768.81 | 507.0 | pass | pass | pass | pass |
| mirror_nmos_w5_l2_r1 | NMOS wide-swing cascode mirror, 1 to 1 | 2183.36 | 107.7 | pass | pass | pass | pass |
| mirror_nmos_w5_l2_r2 | NMOS wide-swing cascode mirror, 1 to 2 | 2523.07 | 126.8 | pass | pass | pass | pass |
| mirror_pmos_w5_l2_r1 | PMOS wide-swing cascode mirror, 1 to 1 | 2225.28 | 245.4 | pass | pass | pass | pass |
| mirror_pmos_w5_l2_r2 | PMOS wide-swing cascode mirror, 1 to 2 | 2566.39 | 291.1 | pass | pass | pass | pass |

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

The figures below come from `signoff run signoff/primitives_sg13g2.toml` (signoff 1.6c, 2026-12-23, 8 cores), on the same drawing as the sky130A table.

| cell | drawn | area (um2) | wiring (fF) | drc | lvs | pex | lef |
|---|---|---|---|---|---|---|---|
| ring_ptap | p-tap ring, hole 10 by 6 um | 85.87 | 0.0 | pass | open, as on sky130A | pass | pass |
| ring_ntap | n-tap ring in an n-well, hole 10 by 6 um | 96.80 | 0.9 | pass | open, as on sky130A | pass | pass |
| pair_nmos_w5_l1_m8 | NMOS pair, W = 5 um, L = 1 um, 8 a side | 379.17 | 56.0 | pass | pass | pass | pass |
| pair_pmos_w5_l1_m8 | PMOS pair, W = 5 um, L = 1 um, 8 a side | 401.32 | 57.9 | pass | pass | pass | pass |
| pair_nmos_w5_l1_m24 | NMOS pair, 120 um2 a device | 786.77 | 124.5 | pass | pass | pass | pass |
| pair_nmos_w1p94_l1_m8 | NMOS pair at the narrowest W, 1.94 um | 253.46 | 42.3 | pass | pass | pass | pass |
| pair_nmos_w5_l0p45_m8 | NMOS pair at the kit's shortest L, 0.45 um | 277.64 | 43.0 | pass | pass | pass | pass |
| pair_pmos_w1p94_l0p4_m8 | PMOS pair at both edges, L = 0.40 um | 194.79 | 32.0 | pass | pass | pass | pass |
| pair_pmos_w5_l1_m64 | PMOS pair, 64 a side, netlist in period subcircuits | 1871.19 | 301.4 | pass | pass | pass | pass |
| mirror_nmos_w5_l2_r1 | NMOS wide-swing cascode mirror, 1 to 1 | 2222.48 | 134.0 | pass | pass | pass | pass |
| mirror_nmos_w5_l2_r2 | NMOS wide-swing cascode mirror, 1 to 2 | 2569.38 | 156.7 | pass | pass | pass | pass |
| mirror_pmos_w5_l2_r1 | PMOS wide-swing cascode mirror, 1 to 1 | 2301.24 | 137.8 | pass | pass | pass | pass |
| mirror_pmos_w5_l2_r2 | PMOS wide-swing cascode mirror, 1 to 2 | 2650.82 | 159.6 | pass | pass | pass | pass |

The run ends SIGNOFF OPEN, for the same reason as on sky130A: lvs refuses the two lone rings, which stand in signoff/pending with a 'tool:' reason. The kit's KLayout deck finds no error in any cell, and lvs matches W, L and the count of every device of the eleven other cells. The first build failed pSD.i and pSD.i1 in the five PMOS cells (pSD was drawn 0.18 um around the diffusion), which the 0.40 um enclosure mended. The ring fault of the configuration (tests/faults/ring_deleted.patch, the same patch as on sky130A) is caught by the ring check.

The pair benches give systematic offsets under 7e-5 mV at every corner. That is more than the 2e-9 mV on sky130A and still far under the 0.1 mV row. The mirror ratios lie within 0.4 % of the drawn ones. An sg13_hv_pmos has a much higher output resistance than the sky130 pfet at these sizes (ro of four fingers at 40 uA and 1 V is 3.8 MOhm at tt, against 0.59 MOhm), so the PMOS mirrors measure 40 to 154 MOhm, and our own rows for them are set at 20 MOhm (1 to 1) and 10 MOhm (1 to 2), above what a mirror whose cascode does not work would give. The GDS of the cells is 0.9 to 30 KB, under the sky130A figures, because Cont and Metal1 take fewer shapes than licon, li, mcon and metal1.

## Size of the views

A pair is written as a hierarchy: one period of a row (ABBA with its strips, gate heads, pads and vias) is a cell placed as an array, the dummies at each row end are cells of their own, and the lower row is the upper row's cell mirrored. The table compares the GDS of pairs at W = 5 um, L = 1 um, built with `diff_pair.build` on `reference.pair` at commit b4499db (flat, with only the contact cuts arrayed), when the hierarchy came in, and with the exits at both edges and the cells named by content (2026-12-23).

| pair | flat GDS (bytes) | hierarchical GDS, b4499db's drawing (bytes) | hierarchical GDS, exits at both edges (bytes) |
|---|---|---|---|
| NMOS, 8 a side | 20,880 | 9,688 | 10,248 |
| NMOS, 24 a side | 45,894 | 9,718 | 10,250 |
| PMOS, 40 a side | 70,854 | 9,718 | 10,250 |
| PMOS, 64 a side | 108,294 | 9,718 | 10,250 |

The flat form grew by about 780 bytes a finger. The hierarchical form does not grow with the fingers at all. The flattened shapes of the flat and the first hierarchical form were compared layer by layer for all four pairs, and their XOR was empty. The second hierarchical form adds the connectors, vias and exit stubs of side B's right edge. tests/test_layout.py holds the growth from 8 to 64 fingers a side under 200 bytes.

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

`make geometry` runs `python3 -m titlay.geometry` on every built reference cell and pattern cell of sky130A and ihp-sg13g2, and on every group cell of the amplifier. It reads each GDS with the cell's description and extracts the nets with klayout.db's LayoutToNetlist over the kit's layer connections. Units are MOS gates (poly over diffusion), NMOS or PMOS by the implant and well over them. A unit whose gate, source and drain are on one net is a dummy, and the other units are mapped onto the description's devices by their nets, with the ports known by their labels. Then four checks run, each printing its worst figure:

| check | passes when |
|---|---|
| rings | every match group and every device drawn alone has a tap ring of its own kind with one hole, whose every conductor of the kit's ring stack is one closed loop and whose every cut lines all four sides, and the hole holds all the group's units with their dummies, no unit of another group and no other tap |
| dummies | every row of a group has exactly the stated number of dummies at each end and none between its active units |
| centroids | the area-weighted centroids of the devices of each match group lie within 5 nm of each other, in x and in y |
| exits | in a cell of one matched group, every label of a side A net lies left of the ring's axis and every label of a side B net right of it, each within 5 nm of the mirror image of its partner's, and a net of both sides is labelled on both |

It exits 1 on a miss and 2 when it can't run (a missing or unreadable GDS, a cell not in the file, a layer that the kit table doesn't name, a bad description or a crash). On the run of this page (`make geometry`, 2026-12-23) all 62 cells passed: the reference cells and pattern cells of both kits and the amplifier's 22 group cells, with a worst centroid spread of 0.0 nm, every row end holding its one stated dummy, and a mirror error of 0.0 nm in each of the 31 cells of one matched group. A cell of several groups (the mirrors) routes them inside itself and labels its own ports, so its exits are not read. The must-fail cases are in tests/cases/geometry and are listed in doc/design_review.rst under findings 3, 4, 14 and 23 to 30. On ihp-sg13g2, tests/test_geometry.py runs the deleted ring (of a pair and of a mirror's group), the removed dummy and the centroid shifted by 10 nm in x and in y, which must fail, and the shift of 5 nm, which must pass.

## The amplifier's groups

Every MOS group of the amplifier is drawn as a cell of its own, with its devices, one ring, and every net the devices touch as a port. blocks/fda/description.py lists the groups by their place in the floorplan (MATCHES, SHARED and ALONE) and the bands of the floorplan (FLOORPLAN). `make` builds them with `python3 -m titlay.build --kit sky130A --out build/sky130A --block blocks/fda/description.py --sizes blocks/fda/sizes_sky130A.toml`, and signoff/fda_groups_sky130.toml signs them off. The passive groups (sense, comp_a, comp_b, shunt and the bypasses CBP and CBN) are drawn with the resistor and MIM arrays, and stand in signoff/pending under views:resistor_array and views:mim_array until then.

### Patterns

`device_array.rows_for` picks the rows from the group's devices:

- **Two devices on one source** (the pair, the error pair, the sinks and the error pair's loads) are drawn as a row over its swap, ABBA... over BAAB... cut to the row's length. Every place then holds each device once over the two rows, so both centroids fall on the middle for any even m. A row that would be longer than 100 um is split into row pairs. The sinks, 40 fingers a side at L = 2 um, fit one row pair of 93 um.
- **Two devices sharing only a gate** (the folding and summing cascodes, the class-AB NMOS M18 and the error pair's load cascodes) are drawn in one-device rows A, B, B, A from the top, as the cascodes of the mirror are.
- **The folding sources** are a row over its swap in sides A and B, with the fixed units at mirror-image places of each row, spread along it, as many on side A as on side B. The four centroids then meet at the middle. In a row of a multiple of 4 units ABBA pairs each place with one of its own side, so an odd count of fixed pairs takes the phase AABB instead, whose mirror places hold one unit of each side. Any even counts can be drawn that way (6 : 6 : 10 : 10, for example).
- **Unmatched devices** (the tail M0, the error pair's tail M25, the NMOS and PMOS bias devices, and the class-AB replicas of each kind) are drawn one device to a row, a long device split into rows of nearly equal length, with dummies at both ends of every row and one ring for the group. Their W and L may differ from row to row.
- **Lone devices** (M21a, M21b, M22a, M22b, and M17a, M17b and MR17, whose bodies are xa, xb and rp) have a ring of their own. The ring of M17a is an n-tap ring in an n-well of its own on xa, and its source bus is joined to that ring.

A source on the ring's net (VSS, VDD, or the signal net that is also the body) is joined to the ring at each of its buses by a via on the ring's metal1, inside the cell. This mends the 16 LVS failures of the earlier probe ("the port vss is open").

The ring is a group's only tap, so a tall group can leave diffusion too far from it for the kit's latch-up rule (LU.2 and LU.3 of sky130A, 15 um, and LU.a and LU.b of ihp-sg13g2, 20 um). The drawing measures the largest distance from any diffusion to the ring and refuses the group when it reaches the rule, with the group's name. The amplifier's groups reach 9.24 um at most (fda_bias_n, measured with the drawing's own figure on the sizes of 08b01bf). A review build of the sinks at W = 6 um in two row pairs failed LU.2 before this check existed.

A matched group brings the nets of its A devices out at its left edge and those of its B devices at its right edge. The same pin of A and B leaves at the same height, each on metal2 to the ring's outer edge, where it is labelled, and a net of both sides (a shared gate, or a shared source that is not the ring's) leaves at both edges. Both connectors of a pair of nets run the same length, and in one-device rows of an odd count the B rows are drawn the other way round, so that they are the mirror image of the A rows. Rows that hold both sides (ABBA over BAAB) are not their own mirror images when a row is a multiple of 4 units, so those groups are mirrored only at their connectors and exits, and the capacitance check below judges them. Every cell keeps its metal (li, metal1, metal2) inside its ring and uses no metal3, so the channels between cells are free for routing.

`make capacitance` extracts every matched group cell with `signoff extract` and compares the capacitance of each mirrored pair of nets (titlay.capacitance, at most 5 % apart). On the run of this page the worst pair was inp and inm of the pair and sense and vcm of the error pair, 1.3 % apart, and the first-stage outputs xa and xb were 0.4 % apart in the folding cascodes and 0.6 % in M18. Before the B rows of M18 were turned round, xa and xb there differed by 9.5 %, because the left-end strips of the B rows (yb) faced xa's connector.

### Sign-off of the cells

`signoff run signoff/fda_groups_sky130.toml` (signoff 1.6c, 2026-12-23, 8 cores, the sizes of 08b01bf) ends SIGNOFF PASS. Every cell passes drc, lvs (W, L and the count of every device), pex and lef, and every view is under 50 KB. Our own rows hold the extracted pair to a systematic offset within 0.1 mV, and side B over side A of the fixed and controlled folding sources and of the sinks within 0.2 % (benches/groups, side A a diode and side B held at its drain voltage), at tt, ss_hot and ff_cold. These three cells are extracted with wire resistance (parasitics = "rc"), because with capacitance alone their DC figures equal the schematic's. The worst figures were an offset of 0.2 uV and balances of 0.0002 %, 0.001 % and 0.0001 %, the wiring's own mismatch. A finger lost on one side would read several per cent, though LVS would fail first.

| cell | devices | pattern | area (um2) | wiring (fF) | GDS (KB) |
|---|---|---|---|---|---|
| fda_pair | M1, M2 | pair rows, 56 a side | 1539.3 | 229.8 | 10.0 |
| fda_fold | M3f, M4f, M3c, M4c | four devices, 4 : 4 : 12 : 12 | 576.3 | 151.7 | 18.5 |
| fda_fold_cascode | M5, M6 | one-device rows, 20 a side | 536.5 | 151.1 | 9.0 |
| fda_sum_cascode | M7, M8 | one-device rows, 20 a side | 522.0 | 75.8 | 9.0 |
| fda_sink | M9, M10 | pair rows on VSS, 40 a side | 1710.9 | 193.1 | 9.3 |
| fda_ab_nmos | M18a, M18b | one-device rows, 10 a side | 501.5 | 58.1 | 9.8 |
| fda_error_pair | M23, M24 | pair rows, 18 a side | 610.4 | 86.0 | 11.5 |
| fda_error_load | MCD, MCR | pair rows on VDD, 6 a side | 294.2 | 76.0 | 10.8 |
| fda_error_cascode | MCDC, MCRC | one-device rows, 16 a side | 483.7 | 134.3 | 9.0 |
| fda_tail | M0 | unmatched, 60 fingers in two rows | 1302.2 | 120.7 | 6.7 |
| fda_error_tail | M25 | unmatched, 62 fingers in two rows | 1340.8 | 126.7 | 7.5 |
| fda_bias_n | MB1, MB1C, MBC, MNP, MNC | unmatched | 799.4 | 53.4 | 15.4 |
| fda_bias_p | MPBC, MP1, MP1C, MPC | unmatched | 484.4 | 90.9 | 14.8 |
| fda_replica_n | MRS, MR22, MR18 | unmatched | 486.6 | 26.2 | 14.4 |
| fda_replica_p | MR21, MRP | unmatched | 179.0 | 35.0 | 10.0 |
| fda_m21a | M21a | alone | 268.8 | 68.0 | 7.1 |
| fda_m21b | M21b | alone | 268.8 | 68.0 | 7.1 |
| fda_m22a | M22a | alone | 257.8 | 33.6 | 7.1 |
| fda_m22b | M22b | alone | 257.8 | 33.6 | 7.1 |
| fda_m17a | M17a | alone, n-well on xa | 337.7 | 73.8 | 6.3 |
| fda_m17b | M17b | alone, n-well on xb | 337.7 | 73.8 | 6.3 |
| fda_mr17 | MR17 | alone, n-well on rp | 110.0 | 20.5 | 6.0 |

The 22 cells take 13,206 um2 in all, against the specification's stretch area of 50,000 um2 for the whole amplifier. The passives add about 6,300 um2 of MIM plate (the compensation 3,595 um2, the bypasses 2,000 um2, the shunts 243 um2) and the sense resistors about 570 um2 of body, before rings, dummies and routing.

### The placed cells

`make` also writes build/sky130A/gds/fda_placed.gds, which places the 22 cells unrouted in the bands of FLOORPLAN. Each band has its centred group on the axis x = 0 and pairs of groups at equal distances either side of it, so the twins M17a and M17b, M21a and M21b, and M22a and M22b lie at mirror places, and the tail sits under the pair. Cells are 4 um apart and so are the bands. Row parts (a period, the dummies at each end, a repeat cut short) and cut cells are named by their own content, so one copy serves every row and group that draws it. The file is 132,934 bytes, over the 50 KB of a view, so views:fda stands in signoff/pending. Of the bytes, about 54 KB are the group cells' own shapes (the rings, the implants, and the connector metal, vias and exit stubs, of which the labels and pins take 11 KB), about 37 KB are the shapes of the rows and their parts, and the rest are the 833 cell placements and the records of the 76 cells. The 22 cells written apart come to 213 KB. Before the row parts were named by their own content, a review found 32 of the then 108 cells to be copies of others, and the file was 171,984 bytes.

### The patterns on ihp-sg13g2

titlay/reference.py (`patterns`) describes one small group of each pattern, built on both kits as pattern_NAME cells. `signoff run signoff/fda_groups_sg13g2.toml` (2026-12-23, 8 cores) ends SIGNOFF PASS on ihp-sg13g2. With wire resistance the pair's extracted offset is 0.5 uV at worst and the balances of the four-device group 0.0002 % and 0.0003 %.

| cell | what it holds | area (um2) | wiring (fF) | GDS (KB) |
|---|---|---|---|---|
| pattern_pair | a pair of m = 6, whose rows are no multiple of 4 | 328.2 | 47.3 | 8.7 |
| pattern_rail_pair | a pair on VSS, joined to its ring | 328.9 | 43.5 | 7.0 |
| pattern_stack | two devices sharing only a gate, one-device rows | 347.8 | 43.8 | 7.2 |
| pattern_four | fixed and controlled parts of two sides, 2 : 2 : 4 : 4 | 348.8 | 50.3 | 9.0 |
| pattern_mirror | a matched mirror, whose diode's net is a drain of side A and the gate of both | 328.9 | 41.4 | 7.6 |
| pattern_shared | three unmatched devices of W = 5 and 3 um and L = 2, 0.5 and 3 um in one ring | 338.7 | 23.2 | 9.9 |
| pattern_alone | a lone PMOS on VDD | 94.2 | 7.0 | 5.1 |
| pattern_own_well | a lone PMOS in an n-well of its own on a signal net | 105.9 | 6.1 | 4.6 |

## The amplifier on the schematic

The amplifier is sized (blocks/fda/sizes_sky130A.toml) and its netlist is written from blocks/fda/description.py, with 774 repeated kit instances and no ideal element. Every MOS group of it is drawn and signed off as a cell (The amplifier's groups, above), but the block is not routed yet. `signoff run signoff/fda_sky130.toml` of 2026-12-23 on the sizes of this page (commit 08b01bf) held the schematic to every binding row that has a bench and to our own rows (startup, cmloop_margin, gain_margin, cmloop_gain_margin and output_cm) at every locked corner, and every one was met. The run ends SIGNOFF OPEN, because each row stays open in signoff/pending until the layout and its extraction exist, and the thd and rejection benches are not written yet.

The next table records the gain-margin repair of the subsections below. Its "before" column is `signoff run` on the sizes of commit 964adba, with the loop and cmloop benches of this page (which read the gain margins and the output common mode), on 2026-12-23. Its "after" column is the same run on the sizes that the repair committed (e70cd76), before the even multiplicities of the next subsection changed them.

| row | before | after | where (after) | limit |
|---|---|---|---|---|
| dc_gain | 77.4 dB at ff_hot | 77.1 dB | ff_hot | at least 70 dB |
| ugf | 83.8 MHz at ss_hot | 67.2 MHz | ss_hot | at least 50 MHz |
| phase_margin | 64.0 deg at ss_cold | 67.6 deg | ss_cold | at least 55 deg |
| settling | 33.4 ns at ss_hot | 34.1 ns | ss_hot | at most 60 ns |
| offset, 3 sigma of 30 samples | -3.83 to 3.61 mV | -3.70 to 3.99 mV | tt | within 6 mV |
| supply_current | 2.52 mA at ff_cold | 2.61 mA | ff_cold | at most 3 mA |
| startup (ours) | 58.4 mV at ss_cold | 1.02 mV | fs_cold | at most 100 mV |
| cmloop_margin (ours) | 67.2 deg at ss_cold | 66.2 deg | ss_cold | at least 45 deg |
| cmfb_phase_margin (stretch) | 67.2 deg at ss_cold | 66.2 deg | ss_cold | at least 60 deg |
| gain_margin (ours) | 1.10 dB at ss_hot | 7.35 dB | ss_cold | at least 6 dB |
| cmloop_gain_margin (ours) | 20.5 dB at ss_cold | 18.6 dB | ss_cold | at least 6 dB |
| output_cm (ours) | 75.5 mV at ss_hot | 1.78 mV | ff_cold | within 20 mV |

### Even multiplicities for the layout

The layout centres every match group in a common-centroid array, so each device of a group needs an even m, and blocks/fda/sizing.py now refuses sizes that give one an odd m. Commit 08b01bf moved the sizes of e70cd76 to even counts, as below. Its commit message and the sizing's comments give the details.

| device | e70cd76 | 08b01bf | reason |
|---|---|---|---|
| M3f, M4f (fixed folding part) | 5 fingers, 50 uA | 4 fingers, 40 uA | the fixed part stays at most 50 uA and a sixth of the 350 uA fold, and 4 is the even count of 10 uA fingers under that |
| M3c, M4c (controlled part) | 12 fingers, 300 uA | 12 fingers, 310 uA | the rest of the fold |
| M25 (error pair's tail) | 60 fingers, 300 uA | 62 fingers, 310 uA | the tail equals the controlled part, so the mirror ratio from MCD stays 2 at 5 uA a finger |
| MCDC, MCRC | 15 fingers | 16 fingers | 155 uA asks 15.5 fingers at the density of the bias references' cascodes, and they take the nearest even count |
| M1, M2 | 58 fingers | 56 fingers | the least even count whose offset estimate meets 4.0 mV (3.99 mV, `make sizes` of 2026-12-23) |
| CCPA, CCPB, CCNA, CCNB | 9 units of 10 um | 8 units of 10.6 um | an even count, with the unit grown so that Cc stays near what the UGF target asks (899 um2 of plate against 900 um2) |
| CSP, CSM | 1 unit of 11 um | 2 units of 7.8 um | the 0.25 pF sense shunt in two units |

`signoff run signoff/fda_sky130.toml` on the sizes of 08b01bf (2026-12-23) met every row again. In the next table the "before" column is the "after" column of the table above, and the "after" column is that run.

| row | before (e70cd76) | after (08b01bf) | where (after) | limit |
|---|---|---|---|---|
| dc_gain | 77.1 dB at ff_hot | 76.75 dB | ff_hot | at least 70 dB |
| ugf | 67.2 MHz at ss_hot | 66.82 MHz | ss_hot | at least 50 MHz |
| phase_margin | 67.6 deg at ss_cold | 67.97 deg | ss_cold | at least 55 deg |
| settling | 34.1 ns at ss_hot | 34.15 ns | ss_hot | at most 60 ns |
| offset, 3 sigma of 30 samples | -3.70 to 3.99 mV | -3.89 to 4.89 mV | tt | within 6 mV |
| supply_current | 2.61 mA at ff_cold | 2.62 mA | ff_cold | at most 3 mA |
| startup (ours) | 1.02 mV at fs_cold | 0.65 mV | fs_cold | at most 100 mV |
| cmloop_margin (ours) | 66.2 deg at ss_cold | 66.03 deg | ss_cold | at least 45 deg |
| cmfb_phase_margin (stretch) | 66.2 deg at ss_cold | 66.03 deg | ss_cold | at least 60 deg |
| gain_margin (ours) | 7.35 dB at ss_cold | 7.44 dB | ss_cold | at least 6 dB |
| cmloop_gain_margin (ours) | 18.6 dB at ss_cold | 18.42 dB | ss_cold | at least 6 dB |
| output_cm (ours) | -1.78 mV at ff_cold | -1.54 mV | ff_cold | within 20 mV |

Every row moved by less than a tenth of its margin except the offset, whose upper end rose from 3.99 to 4.89 mV while the sizing's estimate is 3.99 mV. Among the devices, M3c now carries 310 uA in the same 12 fingers and lost 5 to 9 mV of headroom at DC and under the 4 Vpp swing (see the tables below). It keeps 125 mV at worst at DC and 128 mV under the swing.

Every corner of the run on 08b01bf is given below. The gain-margin frequencies come from the loop bench (titlay.bench with the kit's corner files, 2026-12-23), which read the same loop figures as the signoff run and one fall through 0 dB at every corner.

| corner | gain (dB) | UGF (MHz) | PM (deg) | gain margin (dB at MHz) | settling (ns) | output CM (mV) | cm margin (deg) | cm gain margin (dB) | supply (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 83.69 | 100.1 | 72.69 | 8.54 at 576 | 27.81 | -1.12 | 69.96 | 20.36 | 2.446 |
| ss_hot | 80.04 | 66.82 | 75.89 | 8.94 at 468 | 34.15 | 0.58 | 72.61 | 21.68 | 2.318 |
| ff_cold | 86.14 | 155.5 | 68.74 | 8.09 at 724 | 22.86 | -1.54 | 66.96 | 18.97 | 2.625 |
| ss_cold | 87.39 | 151.3 | 67.97 | 7.44 at 647 | 22.80 | -0.62 | 66.03 | 18.42 | 2.241 |
| ff_hot | 76.75 | 67.53 | 75.71 | 9.33 at 480 | 34.11 | 0.51 | 72.75 | 21.63 | 2.420 |
| sf_hot | 80.15 | 78.33 | 74.57 | 8.84 at 483 | 29.87 | -1.08 | 71.29 | 20.69 | 2.576 |
| fs_cold | 86.05 | 132.5 | 71.07 | 7.75 at 678 | 25.95 | -0.65 | 68.43 | 19.58 | 2.284 |

### The gain margin

The loop bench reads the gain margin as the least distance of |T| under 0 dB wherever the continuously read phase passes -180 deg (or a further 360 deg) above the unity crossing, and the phase margin as the least over every fall of |T| through 0 dB. On the sizes of 964adba it read a gain margin of 1.1 to 1.7 dB at 408 to 654 MHz, while the phase margin at the crossing read 64 to 74 deg.

The cause is the inner loop of the cascode compensation. Above about gm5 / Cc the compensation capacitors no longer see an AC ground at the cascode sources (the folding node fa and the sink's source sa), so those nodes follow the output. The cascodes M5 and M7, the gates of M21 and M22 and the output node then form a loop of two integrators, which resonates where its gain falls through 0 dB. At that resonance the loop gain of the whole amplifier has about -180 deg of phase and a magnitude near gm1 / (gm5 + gm7), raised a little by the ratio of node to compensation capacitance. On the old sizes gm1 was 2.38 mS against 0.63 and 0.96 mS of the cascodes at tt, so the loop came back to about -1.3 dB there. Capacitance on ya or sa (which extraction adds) makes it worse, and so does a larger pair.

So the repair takes gm1 down against the cascodes' gm, and gives the cascodes more gm for their gate:

- The pair runs at 150 uA a side instead of 200 (M0 of 60 fingers), and the summing branch at 200 uA instead of 100, with the folding sources at 350 uA (40 uA fixed and 310 uA controlled since 08b01bf, 50 and 300 uA in the repair).
- The folding and sink cascodes run at L = 0.5 um with 20 fingers, at the density of the bias references' cascodes (MP1C and MB1C, now also at L = 0.5 um), so every mirror's output sits at its reference's drain voltage. At L = 0.5 um the cascode's VSG is about 0.2 V lower, which moves that much of the stack to the folding sources and the sinks.
- The class-AB control M17/M18 doubles (20 and 10 fingers) to carry the larger branch at the same density, so its replicas stay as they were.
- The sizing's UGF target is 65 MHz at ss_hot, under the budget's 80 MHz, because the common-mode loop crosses at its own gm over the same compensation capacitors, and a larger Cc keeps its margin. The pair is sized against an offset estimate of 4.0 mV, which gave 58 fingers in the repair and gives 56 on the sizes of this page.

blocks/fda/sizing.py predicts the gain margin from a half-circuit model: every device of side A between the pair and the output as gm, gmb, gds and its capacitances from the tables, the two compensation capacitors, the load and the sense resistors, solved at 200 points a decade and read as the bench reads it. It refuses sizes whose predicted margin is under 9 dB at any corner. On the sizes of this page the model reads 1.6 to 3.0 dB high and puts the resonance 17 to 26 % high, as the table below shows. It has no drain-voltage dependence of the capacitances, and M9 sits near the edge of saturation, where its gate-drain capacitance grows. tests/test_fda.py compares it with the loop bench at tt within 3 dB and a factor of 1.3 in frequency, which a margin doubled or halved from the simulated one misses.

The predicted column is `make sizes` and the other is the loop bench (titlay.bench with the kit's corner files), both on the sizes of 08b01bf on 2026-12-23.

| corner | predicted (dB at MHz) | loop bench (dB at MHz) |
|---|---|---|
| tt | 10.60 at 683 | 8.54 at 576 |
| ss_hot | 10.78 at 561 | 8.94 at 468 |
| ff_cold | 10.40 at 852 | 8.09 at 724 |
| ss_cold | 10.45 at 814 | 7.44 at 647 |
| ff_hot | 10.90 at 572 | 9.33 at 480 |
| sf_hot | 10.88 at 567 | 8.84 at 483 |
| fs_cold | 10.66 at 844 | 7.75 at 678 |

The budget asks 10 dB and the schematic reaches 7.44 to 9.33 dB. A smaller gm1 would give more, but the offset of the folding sources and sinks reaches the input divided by gm1, and it takes most of the offset (3.2 and 1.4 mV of the 4.0 mV estimate, `make sizes` of 2026-12-23). Variant V3 below reached 9.1 to 11.4 dB at a 200 uA tail with an offset estimate of 5.7 mV, which the 6 mV row can't carry. The steps from V7 to V9 below, which give the cascodes their headroom, cost 0.65 dB of it on the sizes before 08b01bf.

### The output common mode and the headroom of the common-mode loop

The controlled folding sources copy the error pair's diode MCD only as well as their drain voltage matches MCD's. With the plain diode MCD sat at its VSG near 1.2 V while M3c sat at 0.46 V, 12 to 27 mV from the edge of saturation, so M3c copied 0.82 to 0.88 of MCD's current and the error pair ran 1.3 to 1.6 to 1 to make up the difference, which put the output common mode 49 to 76 mV above VCM.

The loads of the error pair are now diodes with a cascode on the folding cascodes' bias (MCD with MCDC, MCR with MCRC), as the input of the improved wide-swing mirror is (video-chain thesis, chapter 5, section 1.3.3). MCDC runs near the density of M5 (16 fingers at 155 uA against 20 at 200 uA), so MCD's drain sits near the folding node's voltage (587 against 575 mV from VDD at tt, in the headroom run below) and M3c copies it to within its mismatch. The error pair's tail is 310 uA (155 uA in MCD of 6 fingers), so the mirror ratio to M3c is 2, and M23/M24 have 18 fingers. The output common mode now sits within 1.6 mV of VCM at every corner (1.54 mV at ff_cold in the signoff run of 2026-12-23).

Every device of the common-mode loop keeps 100 mV: the error pair, its tail and loads, the folding sources, and the stages that the loop shares with the differential signal (the folding and sink cascodes, the sinks, the class-AB control and the output devices). Three changes set the stack to do that at every corner:

- The cascode bias diode MPC runs at L = 2.8 um instead of 3, which moves about 35 mV from the folding sources to their cascodes, so M5 keeps 115 mV at ff_hot and M3c 125 mV at ss_cold (131 mV before 08b01bf raised its current to 310 uA).
- The NMOS mirrors run at 5 uA a finger instead of 10 (the sinks M9/M10 have 40 fingers, M0 60 and M25 62), which takes about 45 mV off the sinks' VDSAT.
- MBC runs at L = 3 um instead of 4, which gives that room to the sink cascode. Its source follows MBC (in strong inversion) while its drain follows the gate of M22 (L = 0.5 um), and the two move apart with temperature, so without the wider sinks no setting of MBC gave both M9 (least at fs_cold) and M7 (least at sf_hot) 100 mV.

tests/test_headroom.py runs tests/cases/fda_headroom.sp at every locked corner with the kit's corner files and holds every device of the loop, and the tail M0, at 100 mV or more. The figures below are |VDS| minus |VDSAT| in mV of the first finger of each device (titlay.bench with the kit's corner files and the test's corner_header, 2026-12-23, the sizes of 08b01bf).

| device | tt | ss_hot | ff_cold | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|---|
| M23 | 1117 | 875 | 1361 | 907 | 932 | 1148 | 1087 |
| M25 | 359 | 219 | 504 | 189 | 282 | 569 | 159 |
| MCD | 158 | 151 | 163 | 133 | 178 | 153 | 162 |
| MCDC | 735 | 551 | 890 | 1003 | 442 | 596 | 844 |
| M3c | 147 | 136 | 154 | 125 | 160 | 139 | 153 |
| M3f | 300 | 325 | 272 | 249 | 341 | 327 | 270 |
| M5 | 443 | 225 | 630 | 733 | 115 | 297 | 562 |
| M7 | 474 | 358 | 563 | 709 | 210 | 124 | 795 |
| M9 | 198 | 202 | 194 | 142 | 247 | 274 | 120 |
| M17a | 979 | 698 | 1290 | 418 | 932 | 1475 | 515 |
| M18a | 979 | 702 | 1285 | 431 | 930 | 1452 | 537 |
| M21a | 1394 | 1171 | 1609 | 1291 | 1179 | 1484 | 1296 |
| M22a | 1531 | 1327 | 1729 | 1402 | 1331 | 1654 | 1403 |
| M0 | 428 | 309 | 557 | 243 | 370 | 658 | 212 |

The sizing script prints its own estimate of the same headroom at every corner (common_mode_headroom, with the body effect of the cascodes and of the error pair), and tests/test_headroom.py holds it within 25 % of the simulation at tt for M3c, M25, M5, M7 and M9.

These figures hold for VCM at VDD/2. tests/test_headroom.py also runs the deck at ss_cold and fs_cold with VCM 50 mV under and 300 mV over VDD/2, where every device keeps 100 mV and the output common mode stays within 20 mV. On the sizes of 08b01bf the least there is 120 mV (M9 at fs_cold) and the output common mode stays within 2.7 mV (titlay.bench as the test runs it, 2026-12-23). Further down the error pair's tail runs out. In a run of the same deck at the seven locked corners (2026-12-23, not in the tests), M25 kept 85 mV at fs_cold with VCM 100 mV under VDD/2, 18 mV at 200 mV under, and went into triode at 300 mV under, where the output common mode missed VCM by 35 mV. At 200 mV under, the tail M0 also falls to 98 mV at ss_cold and 70 mV at fs_cold. The amplifier's VCM range is therefore VDD/2 - 50 mV to VDD/2 + 300 mV.

A 4 Vpp differential output at 1 MHz (tests/cases/fda_swing_headroom.sp, the follower of the step bench with a sine in the feedback paths, run with titlay.bench and the kit's corner files on 2026-12-23, the sizes of 08b01bf) leaves M3c and M4c at least 128.0 mV at ss_hot and 151.5 mV at ff_hot over the last two of five periods, and 132.0 and 148.0 mV at sf_hot and fs_cold. The least falls 35 to 55 ns after the falling zero crossing of the output, where the compensation current into the folding node is largest, not at the peaks (138.2 and 134.2 mV at ss_hot). The same runs read the cascodes too. M5 dips to 68.9 mV at ff_hot and M7 to 100.5 mV at sf_hot over the sine, as they did before 08b01bf. No row holds the headroom under a signal.

### The cascode bias lines

The gate lines of the cascodes (bpc for M5, M6, MCDC and MCRC, bnc for M7 and M8) are driven by the diodes MPC and MBC at 20 uA, about 19 kOhm for bpc at ss_cold, and carry 72 and 40 fingers of gate. In the common mode the folding nodes drive bpc through the gate-source capacitance of the cascodes, and without a bypass that pole would come under the loop's crossing (32 to 65 MHz in cmloop on the sizes of 08b01bf, 2026-12-23). On the sizes of V7 it took 6 to 7 deg of common-mode margin (a review run with an ideal capacitor on bpc read 67.4 deg against 60.8 at ss_cold). Each line now has a MIM capacitor of 10 units (about 2 pF) to its rail (CBP to VDD, CBN to VSS). Variant V8 below read 61.2 deg at ss_cold without them and V9 66.2 deg with them (V9 also moves MBC), and the same review run found the differential loop unchanged by 2 pF on bpc (8.00 dB and 66.8 deg at ss_cold on the sizes of V7). Those runs were on the sizes before 08b01bf and were not repeated. With the lines bypassed the sizing's prediction of the common-mode margin, which takes them as AC ground, reads 70.8 deg at tt against 70.0 deg simulated (`make sizes` and cmloop on 08b01bf, 2026-12-23), and tests/test_cmloop.py now holds it within 4 deg on the committed sizes.

### Attempts

Each line is a run of the seven locked corners on 2026-12-23 of the loop, cmloop, step, supply and startup benches and the headroom deck, with titlay.bench and the headers that signoff writes for each corner. V1 to V5b, V7 and V8 are sizes edited for the run (not kept), and V6, V6b and V9 are the sizing script's output. Each figure is the worst over the seven corners. The headroom columns are the least of M3c, M25 and the cascodes M5 and M7. These runs are a record of the sizes before 08b01bf (V9 is the sizes of e70cd76), and they were not repeated on the even sizes.

| variant | gain margin (dB) | output CM (mV) | M3c (mV) | M25 (mV) | M5, M7 (mV) | cm margin (deg) | why it was left |
|---|---|---|---|---|---|---|---|
| sizes of 964adba | 1.10 | 75.5 | 13.8 | 46.1 | 145, 93 | 67.2 | the starting point |
| V1: cascodes at L = 0.5 um, 20 fingers | 5.37 | 45.9 | 202 | 35.0 | 77, 13 | 66.8 | gain margin short, common mode off |
| V2: V1 with a 200 uA tail, 200 uA sinks, Cc of 4 units | 7.77 | 52.8 | 155 | 37.5 | 83, 29 | 60.4 | common mode off, M25 short, offset estimate 5.7 mV |
| V3: V2 with cascoded error-pair loads, MP1C and MB1C at L = 0.5 um, M23 of 8 fingers, Cc of 5 units | 9.07 | 3.97 | 153 | 93.0 | 80, 39 | 50.7 | offset estimate 5.7 mV, M25 short |
| V4: V3 with a 300 uA tail, 350 uA folding sources, a pair of 48 fingers, Cc of 7 units | 7.53 | 4.24 | 153 | 93.1 | 80, 38 | 49.9 | M25 short |
| V5a: V4 with M23 of 10 fingers | 7.53 | 2.54 | 153 | 106 | 80, 38 | 47.9 | common-mode margin thin |
| V5b: V4 with M23 of 12 fingers, Cc of 8 units | 8.13 | 1.61 | 153 | 116 | 80, 38 | 49.8 | taken into the sizing script |
| V6: sizing script, offset target 4.5 mV (pair of 40, Cc of 8 units) | 8.76 | 1.54 | 153 | 116 | 80, 38 | 49.6 | offset -5.49 to 5.29 mV in a signoff run |
| V6b: sizing script, offset target 4.0 mV (pair of 58, Cc of 9 units) | 8.00 | 1.73 | 153 | 116 | 80, 38 | 52.7 | common-mode margin under the stretch row at four corners |
| V7: V6b with a 300 uA error pair tail, ratio 2 (MCD of 6, M23 of 18 fingers) | 8.00 | 1.73 | 153 | 116 | 80, 38 | 60.8 | M5 and M7 short (a review finding) |
| V8: V7 with NMOS mirrors at 5 uA a finger, MPC at L = 2.8 um, MBC at L = 3.5 um | 7.56 | 1.44 | 129 | 161 | 116, 79 | 61.2 | M7 short |
| V9: V8 with MBC at L = 3 um and the bias lines bypassed | 7.35 | 1.78 | 131 | 160 | 115, 124 | 66.2 | committed in e70cd76, made even in 08b01bf |

### Corner crossing

At fs, -55 C and 2.97 V with the MIM and resistors low, which no locked corner has, the same benches read a gain of 86.0 dB, 152.5 MHz, 68.7 deg and a gain margin of 7.26 dB at 666 MHz, settling of 22.6 ns, 2.28 mA, an output common mode 0.65 mV from VCM, a common-mode margin of 66.4 deg and a common-mode gain margin of 18.7 dB, and the same headroom as fs_cold (titlay.bench with the kit's combined files, 2026-12-23, the sizes of 08b01bf). The gain margin there is 0.19 dB under the least of the locked corners, and it is the least of all the runs of this page. The other crossings (study:crossings) are not run with every bench yet. A review run at fs, 2.97 V and 125 C on the sizes of V7 found M5 at 22 mV. The headroom deck at that crossing with typical passives, on the sizes of 08b01bf, finds M5 at 57 mV and every other device at 158 mV or more (titlay.bench with the kit's combined files, 2026-12-23). M5 is short there, and no row or test holds that crossing yet.

### Quartered tail

With M0 at 15 of its 60 fingers the schematic keeps its operating point. At tt the UGF falls to 30.8 MHz and the 0.1 % settling rises to 114.0 ns, so the ugf and settling rows catch the fault, and tests/test_fda.py holds the UGF within 25 % of gm1 / (2 pi Cc) of the smaller tail (29.3 MHz by the sizing's model). The output common mode after the all-zero start sits 71.5 mV from VCM at tt and 55.8 and 55.3 mV at ss_cold and fs_cold, under the 100 mV that the fault's second simulation asks for (titlay.bench with the kit's corner files, 2026-12-23, the sizes of 08b01bf). The error pair must unbalance to take the controlled folding sources from 310 uA down to about 197 uA (M3c's current at tt, printed by a copy of the headroom deck on 2026-12-23), and that is the whole of this error now that the loads copy exactly. misses:fda_quartered_tail_common_mode is closed, and tests/test_fda.py runs the case as a plain test.

### What the repair costs

Against the sizes of 964adba, the repair and the even sizes of 08b01bf together cost the following (the signoff runs of 2026-12-23).

- The gain margin is 7.44 dB at worst, against the budget's 10 dB.
- The UGF at ss_hot fell from 83.8 to 66.82 MHz, under the budget's 80 MHz and over the 50 MHz row, and settling at ss_hot rose from 33.4 to 34.15 ns.
- The supply current at ff_cold rose from 2.52 to 2.62 mA, most of it the larger error pair.
- The common-mode margin fell from 67.2 to 66.03 deg at ss_cold, with the bias lines bypassed. Without the bypass it read 60.8 deg on the sizes of V7, which was not repeated.
- The DC gain at ff_hot fell from 77.4 to 76.75 dB.
- Two MIM capacitors of about 2 pF each (10 units of 100 um2 of plate, 2,000 um2 in all) join the floorplan.
- The budget's stage table in the architecture (tail 400 uA, folding sources 300 uA, sinks 100 uA, a plain diode load for the error pair, no bypass of the bias lines) no longer describes the design.

### The common-mode loop before this repair

The common-mode loop runs from the sense node through the error pair M23/M24 and its loads into the controlled folding sources M3c/M4c, and from the folding nodes through the same Miller-compensated stages as the differential signal. benches/fda/cmloop.sp opens it with Tian's injection in the wires from OUTP to CMSP and from OUTM to CMSM, with the differential loop closed, and prints the least margin over every fall of the loop gain through 0 dB.

In the first sizing (kept as tests/cases/fda_sizes_first.toml, with the cascodes of the error pair's loads and the bypass capacitors of the bias lines added so that the current description can draw it) the diode MCD (5 fingers at L = 2 um, 50 uA) drove the gates of 50 folding fingers at L = 2 um. Its pole sat near 26 MHz at tt, right at the loop's crossing, and the margin was 10.5 to 27.6 deg over the corners. The error pair's tail then went from 100 uA to 200 uA and the PMOS mirrors from L = 2 um to L = 1 um, which lifted that pole near 200 MHz and gave 67.2 to 74.4 deg, at the cost of M3c running at the edge of saturation, which this page's repair removes.

Note that the loop gain reads about 44 to 58 dB at DC with a phase of -180 deg (cmloop on the sizes of 08b01bf, 2026-12-23). Once the sense wires are opened, the input pair's own common-mode path through the unity-feedback wires is regenerative, and the opened loop has a right-half-plane pole near 0.1 to 0.7 MHz, where the phase has risen 45 deg from -180 deg (0.17 MHz at tt, in a copy of cmloop that prints that frequency, the same day). The closed loop is stable, because the sense path's transconductance is far larger than that of the tail's output conductance, and the loop gain gains phase from that pole before it crosses. The bench reads the margin and the gain margin from -180 deg.

**Second simulation.** tests/cases/fda_cmstep.sp steps VCM by 20 mV at unity differential feedback, and tests/test_cmloop.py turns the overshoot of the sense node into a two-pole margin, within 0.75 to 1.33 of cmloop's margin, on the committed sizes and on the first sizes.

**Prediction.** blocks/fda/sizing.py predicts the loop's crossing and margin from the tables, with the first-stage outputs as the dominant pole, the cmd pole, the pole at the source of MCD's cascode, the output and sink poles, and the sense node's pole-zero pair. tests/test_cmloop.py holds the crossing within a factor of 1.6 and the margin within 12 deg at tt on both sizings (4 deg on the committed sizes), and shows that a prediction without the cmd pole misses the first sizing. The first sizing reads 23.6 deg against 31.1 deg predicted, which is the regenerative path and the bias nodes that the prediction leaves out. At ss_cold on the committed sizes the prediction reads 68.1 deg against 66.0 deg simulated (`make sizes` and cmloop on 08b01bf, 2026-12-23).

**Full scale.** tests/test_fda.py copies MCD with its cascode at the whole 310 uA tail onto a replica of M3c whose drain sits at the amplifier's folding node at each locked corner (process, supply and temperature, not the passive corners), and holds it at 1.5 times the 310 uA need or more.
