# Status of the sky130A reference set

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

tests/test_mirror.py compares Rout at tt with gm3 ro3 ro2 from the device tables (cascode_mirror.output_resistance). The measured figure is 0.68 of the hand figure for NMOS and 0.514 for PMOS, so the PMOS cells pass the factor of 2 by only 3 %. The hand figure is high because the tables stop at |VDS| = 0.3 V, while M2 really sits near its saturation voltage. With alpha = 1 the thesis's bias puts VDS of M1 and M2 at VDSsat by design, and the body effect of M3 takes the NMOS cell a little below it (0.218 V against a VDSAT of 0.220 V at tt, and 0.270 V against 0.283 V at ss_hot). The same comparison also runs at ss_hot and ff_cold. At ss_hot the PMOS cells measure 0.48 of the hand figure, outside the factor of 2, and at ff_cold the hand VDS of the NMOS M2 is 0.235 V, under the tables' lowest 0.3 V, so no hand figure can be read. These four cases stay in tests/test_mirror.py as expected failures and are listed under misses: in signoff/pending. The amplifier's own bias (mbc of L = 4 um against the 2.9 um of the table) keeps a margin that the reference cells do not.

The area is large for the devices it holds, 2100 to 2500 um2 against 200 to 280 um2 of active gate, because each of the three groups has its own ring and the channel runs above all of them.

## Geometric checks

`make geometry` runs `python3 -m titlay.geometry --kit sky130A build/sky130A/gds/*.gds`. It reads each GDS with the cell's description and extracts the nets with klayout.db's LayoutToNetlist over the kit's layer connections. Units are MOS gates (poly over diffusion), NMOS or PMOS by the implant and well over them. A unit whose gate, source and drain are on one net is a dummy, and the other units are mapped onto the description's devices by their nets, with the ports known by their labels. Then three checks run, each printing its worst figure:

| check | passes when |
|---|---|
| rings | every match group and every device drawn alone has a tap ring of its own kind with one hole, licon on all four sides and one closed metal1 loop, and the hole holds all the group's units with their dummies, no unit of another group and no other tap |
| dummies | every row of a group has exactly the stated number of dummies at each end and none between its active units |
| centroids | the area-weighted centroids of the devices of each match group lie within 5 nm of each other, in x and in y |

It exits 1 on a miss and 2 when it can't run (a missing or unreadable GDS, a cell not in the file, a layer that the kit table doesn't name, a bad description or a crash). On the run of this page every reference cell passed, with a worst centroid spread of 0.0 nm and every row end holding its one stated dummy. The must-fail cases are in tests/cases/geometry and are listed in doc/design_review.rst under findings 3, 4 and 14.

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
