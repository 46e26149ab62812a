Design review
=============

The design review of the architecture looked for four kinds of fault: ordinary
operation, behaviour at limits, errors and mode changes, and the budgets. It gave
13 findings. A second reading of the plan added findings 14 to 16, probes
of the first cells added finding 17, and a reading of the common-mode loop
paragraphs added findings 18 to 22. The architecture carries a fix for each.
Review benches on the sized schematic then found the two faults of the
gain-margin repair (the rows headed "Review benches"), and one reviewer who
had no part in that repair read it against the requirements and the plan,
with runs of its own, and gave the five rows headed "Review of the repair".
Findings 23 to 32 came from a probe of the amplifier's groups and a reading
of the floorplan, and one reviewer who had no part in drawing the groups
read that work against the requirements and the plan, built cells of its
own and ran signoff on them, and gave the rows headed "Review of the
groups". This table keeps every finding with the test or run that
covers it. The amplifier exists as a sized schematic netlist with its loop,
step, offset, supply, startup and cmloop benches, and every MOS group of it
is a signed-off cell, placed but not routed. Each row that needs a part not
built yet stands in signoff/pending under ``fda_sky130:*`` or a row of its
own. The geometric checks work on MOS cells, and what they still lack for the
resistor and MIM arrays stands there under ``views:geometry``. The figures of
the amplifier come from ``signoff run signoff/fda_sky130.toml`` of 2026-12-23
on the schematic with the mended common-mode loop, unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1\. Latch with both outputs at VSS
     - From an all-zero start at ss_cold the NMOS pair is off, and the fixed
       200 uA of M3/M4 is more than the 100 uA sinks can take. Both
       first-stage outputs rise to VDD, both outputs sit at VSS, and in unity
       feedback this holds the pair off for good.
     - high
     - At most a sixth of each folding source is fixed, which keeps it below
       the sink current. The common-mode loop alone can then bring back the
       operating point.
     - benches/fda/startup.sp runs an operating point from an all-zero start
       (``.nodeset all=0``) and a ramp of VDD, VCM and IBIAS from 0 V, and our
       own row ``startup`` holds the output common mode within 100 mV of VCM at
       ss_cold and fs_cold. The schematic gives 0.62 mV at ss_cold and 0.65 mV
       at fs_cold (signoff run of 2026-12-23 on the even sizes of 08b01bf;
       0.01 and 0.28 mV on the sizes before them, 58.4 and 57.6 mV before the
       gain-margin repair, 14.3 and 11.2 mV before the common-mode loop was
       mended). The row stays open in signoff/pending until the layout
       exists. The fixed part of each folding source is 40 uA, under a sixth
       of 350 uA, against sinks of 200 uA.
   * - 2\. The quartered tail leaves no operating point
     - With the tail cut to 100 uA, each folding node carries 50 uA more than
       it can sink at any setting of the old common-mode loop. The fault run
       then finds no operating point, which is not a catch.
     - high
     - The fix of finding 1 keeps the fold biased with a quartered tail. A
       second simulation of the faulted copy must show the output common mode
       at VCM and a UGF near gm1 / (2 pi Cc) of the smaller current, and until
       it does the fault stays a listed miss.
     - The tail fault is not planted yet (``fda_sky130:*``). A probe of the
       first sizing with M0 cut from 40 to 10 fingers found an operating
       point at tt, with a UGF of 46.1 MHz against 45.2 MHz from gm1 / (2 pi
       Cc) of the sizing script at 100 uA, 0.1 % settling of 65.1 ns on both
       edges, and a phase margin of 78 deg. So the ugf and settling rows catch
       it at tt. Its output common mode sat 144 mV from VCM, which is more
       than the 100 mV that the fix asks for, so this part of the second
       simulation is a miss. With the mended common-mode loop the same probe
       reads a UGF of 46.7 MHz and a common-mode error of 189 mV, so the
       miss stood. After the gain-margin repair (cascoded error-pair loads,
       M0 at 7 of 30 fingers) the probe reads a UGF of 28.7 MHz, settling of
       122.7 ns and a common-mode error of 74.3 mV at tt, and tests/test_fda.py
       runs the case as a plain test, so the listed miss is closed. On the
       even sizes of 08b01bf (M0 at 15 of 60 fingers) the same runs read
       30.8 MHz, 114.0 ns and 71.5 mV at tt (titlay.bench, 2026-12-23,
       doc/status.md).
   * - 3\. The ring check is blind to passive arrays and enclosing rings
     - The check looked only at diffusion, so a resistor or MIM array without
       its ring passed. A pair whose ring was deleted also passed inside the
       amplifier's outer ring, and two groups sharing a ring side broke the
       one-hole rule.
     - high
     - Every match group and every unmatched primitive has a ring with one
       hole that holds all the units of that group (gates, resistor bodies,
       MIM top plates and dummies) and none of another. No two rings share a
       side.
     - For MOS cells, ``python3 -m titlay.geometry`` (``make geometry``, and
       tests/test_geometry.py on a fresh build of every reference cell). It
       finds each group's ring as a tap polygon with one hole, of the group's
       kind, whose hole holds every unit of the group and its dummies, no
       unit of another group and no other tap. It reads every layer of the
       ring's stack that the kit table names (RING_STACK, on sky130A tap,
       licon, li, mcon and met1, with the tap's implant and well from RINGS):
       each conductor is one closed loop over the tap, and each cut is the
       kit's square and lines the straight part of every side with no gap
       as wide as one more cut and its space. Must-fail cases in
       tests/cases/geometry: a pair's ring deleted, a slit of one grid step
       in the tap, a side without licon, a slit in the metal1, a ring
       deleted under a larger ring that encloses two pairs, and one of the
       three rings of a cascode mirror deleted. The review's draw of 40
       random layout faults (seed 20261222) let three ring faults through
       the earlier check, which read only licon and metal1; each is now a
       must-fail case of ``layer_cut.py`` in test_ring_stack_cut_fails: 745
       nm of mcon across the right side of pair_nmos_w5_l1_m24, 890 nm of
       mcon across the bottom side of the M4/M3 ring of
       mirror_pmos_w5_l2_r1, and 970 nm of li cut from the top side of
       pair_nmos_w1p92_l1_m8. ``cuts_spread.py`` opens a gap in the mcon and
       in the licon of a lone ring at the limit (passes at one cut and its
       space less 5 nm, fails at one cut and its space). The draw's one
       escape that was not a ring fault, one active finger of M2 of mirror_pmos_w5_l2_r2 moved
       20 nm, shifts M2's centroid by 2.5 nm, inside the specification's one
       grid step; test_mirror_finger_moved_along_its_row keeps it as a case
       that must pass, with 40 nm (5.0 nm, passes) and 45 nm (5.6 nm,
       fails). The fault ``ring_deleted`` of
       signoff/primitives_sky130.toml (tests/faults/ring_deleted.patch)
       drops the ring of pair_nmos_w5_l1_m8, and ``signoff run`` shows the
       ring check catching it. The resistor-array and MIM-array cases come
       with those arrays and stand under ``views:geometry``.
   * - 4\. Centroid and dummy checks fit only MOS, and ABAB can never pass
     - Centroids were taken from gate areas and dummies were found only as MOS
       fingers, so resistor and MIM arrays escaped both checks. An
       interdigitated ABAB row puts the two centroids one pitch apart, and
       the 5 nm rule can never hold for it.
     - medium
     - Units are MOS gates, resistor bodies and MIM top plates, and dummies
       are found by their tied terminals. Matched groups are placed only in
       common-centroid patterns, and ABAB is refused.
     - For MOS cells. tests/test_description.py checks that the description
       refuses any pattern but common centroid. titlay.geometry takes units
       as MOS gates (poly over diffusion) with their nets from klayout.db's
       LayoutToNetlist, finds dummies by gate, source and drain on one net,
       and maps the other units onto the description's devices. Its centroid
       check fails a pair with one device's gates moved by 10 nm in x or in
       y and passes the same move of 5 nm (tests/test_geometry.py), and its
       dummy check fails a pair with one dummy removed. The resistor bodies
       and MIM top plates, and the case of a MIM array split into a left and
       a right half, come with the arrays under ``views:geometry``.
   * - 5\. The input pair is too small for the offset row
     - With the kit's tt_mm models, 60 diode-connected W = 40 L = 1 pairs at
       200 uA gave a sigma of VGS difference of 1.95 mV. The pair alone then
       reaches a 3 sigma of 5.9 mV against the 6 mV row.
     - high
     - The pair is sized for a sigma of at most 1.3 mV, near 120 um2 a device
       at L of 1 um or more. The size comes from a measured tt_mm table.
     - The offset row, 30 tt_mm samples of benches/fda/offset.sp on the
       schematic, gives a 3 sigma from -3.89 to 4.89 mV (signoff run of
       2026-12-23 on the even sizes of 08b01bf). The sizing script sizes the
       pair from tables/sky130A/mismatch_nmos_hv.csv at 56 fingers of
       W = 5 um, L = 1 um a side (280 um2 a device) and predicts 1.95 mV for
       the pair and 3.99 mV with the folding sources and the sinks, whose
       part reaches the input divided by gm1 and takes most of it. The
       estimate read 18 % under the simulation, so its target of 4.0 mV sits
       that far under the row. 120 samples of each netlist, run once outside
       signoff, gave a sigma of 1.31 mV on the sizes before and 1.41 mV on
       these, a difference within the sampling error of 120 samples. The row
       stays open until the layout exists.
   * - 6\. gm/ID near 11 is not reached at W/L of 40
     - At 200 uA the measured gm was 1.28 mS at tt and 0.97 mS at ss and
       125 C. With 3.5 pF this gives a UGF of only 44 MHz at ss_hot, below
       the 50 MHz limit.
     - high
     - The sizing script solves gm1 and offset together from committed gm/ID
       and mismatch tables, at ss_hot with cap high. It prints the pair's
       3 sigma next to the predicted UGF.
     - tests/test_fda.py compares the predictions at tt with the loop bench on
       the schematic within 3 dB, 25 % and 10 deg. The sizing script predicts
       95.4 dB, 121.9 MHz and 74.4 deg, and the run gives 93.3 dB, 117.7 MHz
       and 69.9 deg. The ugf row holds at every corner, least 79.0 MHz at
       ss_hot with cap high, where the script predicts 83.2 MHz. The row
       stays open until the layout exists.
   * - 7\. m= on a kit subcircuit gives one mismatch draw
     - The sky130 devices are subcircuits, so W = 5 L = 1 with m = 8 gets a
       single mismatch draw for all eight fingers. It gave 6.0 mV of sigma
       against 1.95 mV for eight repeated instances. The kit's mult is no way
       out, because the LVS in signoff multiplies only by m.
     - medium
     - Netlists and xschem symbols always repeat the kit device instance, and
       neither m= nor mult= is written.
     - tests/test_mismatch.py runs 24 fixed-seed tt_mm samples of a W = 5
       L = 1 pair with eight repeated instances against a single W = 40 L = 1
       pair and requires the sigmas to agree within a factor of 1.5. An m = 8
       netlist that the test writes fails that comparison.
       tests/test_netlist.py checks that no written netlist holds m= or mult=.
   * - 8\. CI time is unbacked
     - Each amplifier configuration starts near 116 ngspice runs, and the THD
       swing search added up to 8 more a corner. The 30 minutes on eight
       cores was a guess, and later machines may have only two cores.
     - medium
     - The THD search runs inside one ngspice run, and CMRR and PSRR come from
       one rejection run a sample. Each ``signoff run`` is timed with eight
       cores and with two, and CI must end within 60 minutes on two cores.
     - doc/ci_budget.md keeps the wall time of ``signoff run
       signoff/fda_sky130.toml`` on the schematic, 31 s on eight cores and
       90 s on two. The thd, rejection and cmloop benches and the layout
       checks are not in it yet.
   * - 9\. Slew rate, supply and gain figures were wrong
     - The slew rate is (I_tail / 2) / Cc, which is 57 V/us and not 85, so
       settling takes near 30 to 35 ns at tt and 35 to 40 ns at ss_hot. That
       is still within 60 ns. The supply sum counted the tail twice (1.8 mA,
       not 2.2), and the second stage gives about 32 dB at L = 0.5 um.
     - low
     - The budget table is corrected. The sizing script computes the slew
       rate at the high cap corner, and a test compares it with the step
       bench at ss_hot.
     - tests/test_fda.py runs a rising 2 Vpp step (tests/cases/fda_slew.sp)
       at ss, 125 C, 2.97 V with res and cap high, and compares the slope of
       the middle volt with the predicted slew rate within 20 %. The script
       predicts 61.0 V/us a side and the simulation gives 59.1 V/us. The
       supply current is compared at tt within 15 %, 2.02 mA predicted
       against 2.16 mA simulated. The settling row holds at every corner,
       most 27.5 ns at ss_hot.
   * - 10\. xschem writes no fda subcircuit
     - Without ``lvs_netlist``, xschem 3.4.7 writes the top cell of a
       schematic only as comments. build/KIT/spice/fda.spice would then hold
       no ``fda`` subcircuit, and LVS and every bench would stop at tt on both
       kits.
     - high
     - The xschem command sets ``lvs_netlist 1``. The configuration's
       ``ports`` key states the port order that the benches' DUT line uses.
     - ``make`` itself and the first LVS of the amplifier. Not built yet, and
       listed in signoff/pending under ``fda_sky130:*``.
   * - 11\. The cmloop bench can't open the common-mode loop
     - The averaging resistors were tied to OUTP and OUTM inside the block, so
       a probe in the outer feedback wires opened only the weak path through
       the input pair's common mode. Its gain never crosses 0 dB, and pm_deg
       would be void or would describe another loop.
     - medium
     - The outer ends of the resistors are the ports CMSP and CMSM, wired to
       OUTP and OUTM in every bench and application. The cmloop bench puts
       its common-mode probe in those wires.
     - The description has the ports CMSP and CMSM, which tests/test_fda.py
       checks in the netlist's port line, and every bench wires them to OUTP
       and OUTM outside the block. benches/fda/cmloop.sp puts an in-phase
       probe in those wires. tests/test_benches.py runs it on
       tests/cases/fda_standin_cmloop.sp, whose common-mode loop has a margin
       known from a hand calculation, and the bench agrees within 0.25 deg.
   * - 12\. MIM arrays over the output devices fail the ring check
     - With the compensation MIM arrays over the output devices, the MIM
       ring's hole would hold MOS gates and the output ring's hole would hold
       MIM plates. A p-tap ring would also have to cross the n-well of M21,
       so the first amplifier layout would fail our ring check and the ring
       fault could not pass on a clean copy.
     - medium
     - The MIM arrays sit beside the output devices in rings of their own.
       This costs near 3,500 um2 of plate on sky130 and 4,700 um2 on sg13g2.
     - The ring check on the built amplifier. Not built yet, and listed in
       signoff/pending under ``fda_sky130:*``.
   * - 13\. The Verilog-A model needed figures that don't exist at build time
     - The model was to be filled from measured tt figures, which appear only
       in the last step of ``make check``. A clean checkout had nothing to
       fill it from, so its comparison test would fail or skip. Generated
       datasheets were also placed under doc/, although make builds them and
       they are never committed.
     - medium
     - make fills the model from the sizing script's predictions and a tt
       ``signoff sim`` run on the schematic. The datasheet is written under
       build/ after ``signoff run``.
     - The model's comparison test on a clean clone in CI. Not built yet, and
       listed in signoff/pending under ``fda_sky130:*``.
   * - 14\. The dummy check passes with dummies missing
     - A check that only asks each row to begin and end with a dummy passes a
       row with two dummies at each end (D D A B B A D D) whose outer dummy is
       removed, and a MIM array whose whole top dummy row is removed. We
       tried the first on sky130A. An NMOS pair of 8 fingers a side with two
       dummies at each row end, and a copy with the outer dummy gate of every
       row end removed (24 gates down to 20), both passed drc and lvs of
       ``signoff run --only drc,lvs``, with the same area of 361.13 um2.
       Nothing but our own dummy check can see it.
     - high
     - The dummy check compares the count and places of the dummies with the
       description: the stated number at each row end, and every perimeter
       site of a MIM array.
     - For MOS rows. The dummy check of titlay.geometry counts the dummies
       in from each row end and compares them with the group's stated
       number, and refuses a dummy between active units. A pair drawn with
       two dummies at each end passes, and the same pair with only the outer
       dummy of one row end removed fails with 1 found of 2 stated
       (tests/test_geometry.py). tests/test_layout.py also counts the gates
       of every reference cell through the hierarchy. The MIM array's top
       dummy row comes with the array under ``views:geometry``.
   * - 15\. The supply bench ran the amplifier open loop
     - Open loop, 0.1 mV of extracted offset at 85 dB of gain asks for 1.8 V
       of differential output, and a little more rails the outputs. Each
       class-AB stage then has one device in triode and the other near its
       least current, so a block that draws 3.3 mA can read near 2 mA and
       pass the 3 mA row.
     - high
     - The supply bench runs in unity feedback like the offset bench, and the
       run fails when OUTP minus OUTM is more than 20 mV from zero.
     - benches/fda/supply.sp runs in unity feedback and ends in an error,
       with no current printed, when OUTP minus OUTM is more than 20 mV from
       zero. tests/test_benches.py checks that on a railed stand-in and on
       stand-ins 25 mV and 15 mV apart. The schematic draws at most 2.33 mA,
       at ff_cold. The row stays open until the layout exists.
   * - 16\. The corner crossings ran a bench that can't see most rows
     - Only the shortest bench ran at the crossings, which for the amplifier
       is the supply bench, a single operating point. A phase margin of 40
       degrees or a THD of -50 dB at sf, -55 C and 2.97 V would go unseen.
     - medium
     - At every crossing the loop, step, thd and supply benches run once each,
       outside CI, and every figure is compared with its binding row.
     - ``make crossings``. Not built yet, listed in signoff/pending under
       ``study:crossings``.
   * - 17\. Flat views can't hold the amplifier under 50 KB
     - Drawn flat with only the contact cuts arrayed, an NMOS pair of 24
       fingers a side wrote 45.9 KB of GDS and a PMOS pair of 64 fingers a
       side 108.3 KB, about 0.78 KB a finger. The amplifier has several
       hundred fingers besides its MIM and resistor units.
     - high
     - Each row is drawn as one period of its pattern, written once as a cell
       and placed as an array, with the dummies and row ends as cells of
       their own. The netlist can repeat a period subcircuit by instance
       lines, never by m=.
     - pair_pmos_w5_l1_m64 in signoff/primitives_sky130.toml (drc, lvs, pex,
       lef and its offset row), every view of every cell under 50 KB in
       tests/test_build.py, and the growth of a pair's GDS with m in
       tests/test_layout.py. doc/status.md gives the bytes a finger.
   * - 18\. Nothing in CI checks the common-mode loop
     - The only row on cmloop.pm_deg was the specification's stretch row,
       which gates nothing, and every binding bench drives the amplifier
       differentially. The first sizing read 10.5 to 27.6 deg over the seven
       corners and passed CI.
     - high
     - Our own row ``cmloop_margin`` holds cmloop.pm_deg at 45 deg or more at
       every corner, and cmloop prints its unity crossing for the sizing test.
     - The row in signoff/fda_sky130.toml, with stand-in cases at 44.5 and
       45.5 deg (and 59.5 and 60.5 deg for the stretch row) in
       tests/test_benches.py. The mended schematic reads 67.2 deg at ss_cold
       and at least 68.4 deg elsewhere. The row stays open in signoff/pending
       until the layout exists. tests/test_cmloop.py compares the sizing's
       predicted crossing and margin with cmloop at tt.
   * - 19\. A capacitor on the error pair's output makes the margin worse
     - The compensation capacitors already make the first-stage outputs the
       dominant common-mode pole, so the error pair's output cmd is the
       second pole, and a capacitor there lowers it further.
     - high
     - No capacitor on cmd. The mend moves the cmd pole up instead.
     - No capacitor was added to cmd. The error pair's tail went to 200 uA
       (mirror ratio 2.5) and the PMOS mirrors to L = 1 um, which the sizing
       puts at a cmd pole near 200 MHz at tt against a crossing of 26 MHz
       (cmloop). An ideal capacitor from the sense node to VSS was tried for
       diagnosis and left, because its lag stayed (doc/status.md).
   * - 20\. A lower loop gain can undo start-up and the quartered tail
     - Shrinking the controlled part of each folding source starves the fold,
       and moving the shortfall into the fixed part brings back the latch of
       finding 1. A degenerated error pair doubles the quartered tail's
       common-mode error.
     - high
     - The controlled part is not made smaller, the fixed part stays at most
       50 uA, the controlled full scale stays at least 1.5 times its need at
       every corner, and every repair reruns startup and the quartered tail.
     - The controlled part carries 310 uA and the fixed part 40 uA, under
       the 200 uA sinks. blocks/fda/sizing.py refuses a mirror ratio whose
       full scale is under 1.5 times the need, and tests/test_fda.py drives a
       replica of MCD with its cascode at the whole 310 uA tail into a
       replica of M3c whose drain sits at the amplifier's folding node, at
       all seven corners. Startup reads 0.65 mV at most (row of 100 mV), and
       the quartered tail 71.5 mV of common-mode error at tt (finding 2).
       Stronger-inverted error pairs, tried on the way, failed startup.
   * - 21\. The corner crossings can't see the common-mode loop
     - The crossings ran only differential benches, and the likely worst case
       for the common-mode loop, fs at -55 C with the MIM low, is no locked
       corner.
     - medium
     - cmloop and startup run at every crossing, held to our own rows, and
       the crossings include fs at -55 C with the MIM low.
     - In part. The crossings are not run yet (``study:crossings``). fs at
       -55 C and 2.97 V with the MIM and resistors low was run once with
       titlay.bench: cmloop 65.8 deg at 39.5 MHz, startup 57.6 mV, loop
       64.7 deg, settling 27.3 ns (doc/status.md).
   * - 22\. The bench's test can't see a negative margin
     - A two-pole stand-in always reads between 0 and 90 deg, so a phase
       wrapped into plus or minus 180 deg would print 350 deg for 190 deg of
       lag and pass every row.
     - medium
     - cmloop reads the phase continuously from 1 Hz, and a three-pole
       stand-in near -10 deg must print a negative figure.
     - tests/test_benches.py runs a three-pole stand-in at a hand margin of
       -10.0 deg, which prints -10.0 deg, and a stand-in whose loop is
       regenerative at DC, which prints a negative margin. A loop gain that
       never falls through 0 dB stops the run with an error instead of a
       margin. The bench reads a loop that starts at -180 deg from -180 deg,
       which the amplifier's opened loop does (doc/status.md says why), and
       tests/test_cmloop.py checks the amplifier's margin against a step on
       VCM. Of two falls through 0 dB the bench prints the one with less
       margin in either order: a resonance after the first fall makes the
       second one worse, and a notch at 20 MHz in the stand-in makes the
       first one worse (a hand calculation gives 22.2 deg there and 58.6 deg
       at the second fall; the bench prints 22.5 deg).
   * - Review benches: the differential loop has almost no gain margin
     - Above the unity crossing the loop gain came back to -1.1 to -1.7 dB
       where its phase passed -180 deg (408 to 654 MHz), and the closed loop
       peaked by 14.5 dB at tt. loop.sp read only the first crossing, where
       the phase margin was 64 to 74 deg, so no row saw it. The inner loop
       of the cascode compensation resonates there, with a peak near
       gm1 / (gm5 + gm7).
     - high
     - loop.sp and cmloop.sp read the gain margin at every pass of the phase
       through -180 deg above the crossing, our rows hold both at 6 dB, and
       the sizing lowers gm1 against the cascodes (150 uA a side against
       200 uA cascodes at L = 0.5 um) and predicts the margin from a
       half-circuit model.
     - Rows gain_margin and cmloop_gain_margin of signoff/fda_sky130.toml,
       8.0 and 17.0 dB at worst on the schematic. tests/test_benches.py holds
       both readings against hand calculations of stand-ins (a case each
       side of 6 dB, two passes in both orders, no pass), and
       tests/test_fda.py the model against the bench at tt within 3 dB.
       The budget's 10 dB is not reached (doc/status.md, The gain margin).
   * - Review benches: the common-mode feedback runs at the edge of saturation
     - M3c and M4c sat 12 to 27 mV from the edge of saturation, copied 0.82
       to 0.88 of MCD's current, and the output common mode sat 49 to 76 mV
       above VCM. The error pair's tail had 46 mV at ss_hot.
     - high
     - The error pair's loads are diodes with cascodes at the folding
       cascodes' density, the shorter cascodes give the folding sources their
       headroom, and M23/M24 at 18 fingers give M25 its own. Our row holds the
       output common mode within 20 mV at every corner.
     - Row output_cm, 1.73 mV at worst. tests/test_headroom.py holds every
       device of the common-mode feedback at 100 mV or more at every corner
       (least 116 mV, M25 at fs_cold) and the sizing's estimate of M3c and
       M25 within 25 % at tt.
   * - Review of the repair: the 100 mV rule held too few devices
     - The repair first held only the nine devices that the common-mode
       feedback adds, while the loop runs on through the folding cascodes,
       the sinks, the class-AB control and the output devices. M5 kept
       80 mV at ff_hot and M7 38 mV at sf_hot at DC, and under a 4 Vpp sine
       M5 came to 34 mV at ff_hot and M7 to 15 mV at sf_hot (the reviewer's
       runs on the sizes of commit 9fb6356).
     - high
     - COMMON_MODE_DEVICES in blocks/fda/sizing.py lists every device of the
       loop. MPC at L = 2.8 um, the NMOS mirrors at 5 uA a finger and MBC at
       L = 3 um give M5 115 mV, M7 124 mV and M9 120 mV at their worst
       corners.
     - tests/test_headroom.py holds every device of the loop and the tail at
       100 mV or more at every locked corner, and at ss_cold and fs_cold
       with VCM 50 mV under and 300 mV over VDD/2. Under the 4 Vpp sine M5
       still dips to 68.9 mV at ff_hot (doc/status.md), which no row or test
       holds.
   * - Review of the repair: the cascode bias line costs common-mode margin
     - bpc is driven by MPC alone (about 19 kOhm at ss_cold) and carries
       70 fingers of gate, which the folding nodes drive in the common mode.
       With the common-mode crossing at 62 MHz that pole sat under it and
       took 6 to 7 deg, and it was the prediction error that the first
       sizing's miss could not explain.
     - medium
     - A MIM capacitor of 10 units from bpc to VDD (CBP) and one from bnc to
       VSS (CBN).
     - cmloop reads 66.2 deg at worst (61.2 deg in variant V8 without the
       capacitors). tests/test_cmloop.py holds the prediction within 4 deg
       on the committed sizes, and the first sizing's case passes again, so
       its listed miss is closed.
   * - Review of the repair: the loop bench read the phase margin at the first crossing only
     - The loop gain has a shelf near -2.3 dB above the crossing at ss_cold,
       and a bump of 2 dB from extraction would cross 0 dB again with the
       phase above -180 deg, which neither reading would see.
     - low
     - loop.sp reads the phase margin as the least over every fall of the
       loop gain through 0 dB, and prints crossings and pm_mhz.
     - tests/test_benches.py: two falls with the worse one first and then
       second, a case each side of 55 deg at the second fall, and loops that
       never fall through 0 dB, which must fail.
   * - Review of the repair: stale figures and a broken table
     - Two rows stood outside this table, the corner table below still held
       the sizes of 964adba, and the sizing's ss_cold headroom table had no
       body effect (0.621 V against 0.495 V simulated for the folding
       source).
     - low
     - The rows and figures are brought up to date, and the sizing's path
       headroom takes the body effect of the cascodes and of both pairs.
     - This file reads clean with docutils, and tests/test_headroom.py
       compares the sizing's estimate with the simulation.
   * - Review of the repair: the error pair's tail holds only near VDD/2
     - At fs_cold M25 kept 116 mV at VCM = VDD/2, 80 mV at 50 mV under it,
       and went into triode at 200 mV under (the reviewer's runs on the
       sizes of 9fb6356).
     - low
     - The NMOS mirrors at 5 uA a finger give M25 160 mV at fs_cold, and
       doc/status.md states the range, VDD/2 - 50 mV to VDD/2 + 300 mV.
     - tests/test_headroom.py runs both ends of the range at ss_cold and
       fs_cold. A run of the deck at five corners found M25 at 87 mV with
       VCM 100 mV under VDD/2, outside the stated range.
   * - 23\. Wells on signal nets were never joined to their source
     - M17a, M17b and MR17 have their body on xa, xb and rp, and the join
       rule named only rails, so the probe's cells failed LVS ("the port xa
       is open") and the geometric check stopped on "label xa sits on 2
       separate nets".
     - high
     - A source on the ring's net is joined to the ring at each of its
       buses inside the cell, whatever the net, and each of the three is a
       lone device in an n-tap ring and n-well of its own on that net.
     - fda_m17a, fda_m17b and fda_mr17 pass drc, lvs, pex and lef in
       ``signoff run signoff/fda_groups_sky130.toml`` (SIGNOFF PASS,
       2026-12-23), and pattern_own_well does on ihp-sg13g2. tests/test_groups.py
       checks the ports and ring of fda_m17a, and
       tests/test_geometry.py::test_rail_pair_unjoined_from_its_ring_fails
       removes the joins of a rail pair, which must fail.
   * - 24\. The amplifier's GDS can't fit under 50 KB as the cells are named
     - Every primitive named its own leaf cells, so the probe's 24 cells came
       to 170 KB.
     - high
     - Row cells and cut cells are named by their content and shared by
       every cell of one layout, the build places every group cell into an
       unrouted build/sky130A/gds/fda_placed.gds and prints its size, and
       views:fda stands in signoff/pending while it is over.
     - fda_placed.gds is 132,934 bytes on the sizes of 08b01bf, against
       213 KB for the 22 cells written apart. Sharing does not bring it under
       50 KB, because most of the bytes are each group's own ring and
       connectors, so views:fda is open with what takes the bytes
       (doc/status.md). tests/test_groups.py finds no two cells of the
       placement that draw the same. Every group cell's
       view is under 50 KB (tests/test_groups.py, and the build refuses a
       larger one).
   * - 25\. Matched output devices contradict the floorplan
     - M21a/M21b and M22a/M22b were one interleaved array each, while the
       floorplan puts each side at its own outer edge, so the clean block
       would fail its ring and centroid checks.
     - medium
     - The output devices are lone devices (ALONE in
       blocks/fda/description.py), each with a ring of its own, at the outer
       edges of FLOORPLAN.
     - fda_m21a, fda_m21b, fda_m22a and fda_m22b pass the geometric checks
       (``make geometry``) and sign-off. Their mismatch is in every
       mismatch sample of the offset row already, because the netlist
       gives each finger its own draw. A process gradient between the two
       edges is modelled nowhere.
   * - 26\. One bias ring for NMOS and PMOS, and rows across nets, break the checks
     - A ring holds one kind and one net, and a row that joined devices of
       different source nets would need breaks with ends that lack their
       dummy.
     - medium
     - ``Block.group`` refuses devices of two kinds or bodies, each device
       of such a group is drawn in rows of its own with dummies at both
       ends, and the centroid check leaves these groups out.
     - tests/test_groups.py::test_a_group_mixes_no_kinds_or_bodies, the
       dummy check on fda_bias_n, fda_bias_p, fda_replica_n, fda_replica_p,
       fda_tail and fda_error_tail, and
       tests/test_geometry.py::test_shared_ring_without_a_dummy_fails, on
       both kits.
   * - 27\. Swapped rows don't bring all four folding sources together
     - Swapping fixed and controlled parts between two rows leaves the fixed
       and controlled centroids about 35 um apart.
     - medium
     - Each row of the folding sources is mirror-symmetric in fixed against
       controlled units, with as many fixed units of side A as of side B.
     - tests/test_groups.py::test_four_rows_meet_at_the_centre (4 : 4 : 26
       : 26 among others), a centroid spread of 0.0 nm on fda_fold,
       tests/test_geometry.py::test_four_with_a_fixed_finger_across_the_middle_fails
       (a fixed finger moved across the middle misses by 3,990 nm on
       sky130A), and our rows fold_fixed_balance and
       fold_controlled_balance on the extracted cell.
   * - 28\. The floorplan splits the bias groups
     - One pattern-none group for each ring kind and body net put devices
       of three places of the floorplan in one ring, which no ring can hold.
     - high
     - One group for each place: tail, error_tail, bias_n, bias_p,
       replica_n and replica_p (SHARED in blocks/fda/description.py), each a
       cell with one ring in one band of FLOORPLAN.
     - The ring check passes on each of those cells, the build refuses a
       drawn group that stands in no band, twice, or a band that names no
       group (tests/test_groups.py::test_floorplan_errors), and
       tests/test_geometry.py::test_shared_ring_deleted_fails and
       test_shared_ring_tap_deleted_fails delete a shared ring.
   * - 29\. The amplifier's passives have no grouping that the checks can pass
     - The compensation capacitors were four lone devices of 7 units, and
       each sense resistor eight one-unit devices.
     - high
     - Each sense resistor is one device of 8 series units (``series`` of
       ``Block.device``) and RSP with RSM is the group sense, CCPA with CCNA
       and CCPB with CCNB are the groups comp_a and comp_b, CSP with CSM is
       shunt, and the sizing gives every capacitor an even count of units
       (8 of 10.6 um for the compensation, 2 of 7.8 um for the shunts).
     - blocks/fda/sizing.py refuses an odd device in a match group
       (tests/test_fda.py), and
       tests/test_groups.py::test_every_matched_device_of_the_amplifier_has_an_even_m.
       The passive groups are drawn with the arrays, so views:resistor_array
       and views:mim_array stand open for them.
   * - 30\. Mirrored routes can't reach the B side of a centred group
     - Every net left at the left, so a mirrored route of side A would end on
       side A's own bus.
     - high
     - A matched group brings its A nets out at its left edge and its B
       nets at its right edge at equal heights, a net of both sides at both,
       with connectors of one length, and B rows of an odd count of one
       device drawn the other way round.
     - The exits check of titlay.geometry on every group cell and pattern
       cell, with tests/test_geometry.py::test_pair_sides_swapped_between_the_edges_fails
       (only the exits check sees it) and test_exit_label_off_its_mirror.
       ``make capacitance`` (titlay.capacitance with ``signoff extract``)
       holds each mirrored pair of nets of every matched cell within 5 %,
       and finds 1.3 % at worst.
   * - 31\. Vertical metal2 can't cross a cell
     - The cells' horizontal metal2 buses and the mirrors' metal3 ports left
       no vertical metal2 route across a cell.
     - high
     - Each group cell keeps li, metal1 and metal2 inside its ring and uses
       no metal3, so the channels carry the routes. The routing itself comes
       with the block's layout.
     - tests/test_groups.py::test_every_amplifier_cell_keeps_its_metal_inside_its_ring
       and test_every_pattern_cell_keeps_its_metal_inside_its_ring. The
       channel routes and the metal4 crossings are not built yet (the
       fda_sky130:* row of signoff/pending).
   * - 32\. The capacitance pair check has no netlist in CI and misreads resistance extraction
     - pytest runs before ``signoff run``, and resistance extraction splits
       a net into pieces.
     - medium
     - titlay.capacitance runs ``signoff extract`` itself, sums each net's
       ``NET__*`` pieces into NET, and fails on a missing netlist, a line it can't
       read, a netlist without capacitors and a missing net.
     - tests/test_capacitance.py, on netlists written for the test. It runs
       on the group cells now (``make capacitance``), and the block's own
       run waits for the routed layout.
   * - Review of the groups: tall groups fail latch-up
     - The ring is a group's only tap. The sinks at W = 6 um in two row
       pairs failed LU.2 of sky130A (11 errors), and at 80 fingers a side
       in four row pairs 44 errors, while every group of the amplifier
       passed.
     - high
     - The drawing measures the largest distance from diffusion to the ring
       and refuses the group, by name, when it reaches the kit's latch-up
       distance (15 um on sky130A, 20 um on ihp-sg13g2, in the kit tables).
       A row is split into row pairs only beyond 100 um, so the sinks keep
       one row pair.
     - tests/test_groups.py::test_a_group_too_tall_for_its_ring_is_refused,
       test_latchup_reach_of_a_box (both orders of two boxes) and
       test_every_amplifier_group_keeps_its_latchup_margin. The amplifier's
       groups reach 9.24 um at most.
   * - Review of the groups: four-device groups of some even counts refused
     - 6 : 6 : 10 : 10 and 2 : 2 : 6 : 6 were refused (21 cases of fixed 2 to
       12 and controlled 2 to 28), because a row of a multiple of 4 units in
       the ABBA phase pairs each mirror place with its own side, and the
       error did not name the group.
     - medium
     - Such rows take the phase AABB, whose mirror places hold one unit of
       each side, so every even count is drawn, and rows_for names the
       block and group in every refusal.
     - tests/test_groups.py::test_four_rows_meet_at_the_centre with (2, 6),
       (6, 10) and (2, 2) among its cases, and test_four_rows_refuse_odd_counts.
   * - Review of the groups: the exits check failed a clean matched mirror
     - A mirror whose diode net is a drain of side A and the gate of both
       passed drc and lvs, but each label of that net was held against one
       partner only, so exits missed.
     - medium
     - Each label is held against the labels of every partner of its net.
     - pattern_mirror, a new pattern cell, passes on both kits
       (tests/test_geometry.py::test_pattern_cell_passes) and is signed off
       on ihp-sg13g2.
   * - Review of the groups: leaf cells were not fully shared
     - Period, dummy and short-repeat cells were named after their whole
       row, so 32 of the 108 cells of fda_placed.gds were copies, and the
       file was 171,984 bytes.
     - medium
     - Each part of a row is named by its own content.
     - fda_placed.gds is now 132,934 bytes with 76 cells, and
       tests/test_groups.py::test_no_two_cells_of_the_placement_draw_the_same
       compares every cell's shapes and placements.
   * - Review of the groups: unmatched groups refused mixed W
     - Bias devices of W = 5 and 2 um in one place were refused, though each
       has rows of its own.
     - low
     - Row cells are drawn for each W and L, and the room for the buses is
       checked row by row.
     - pattern_shared holds devices of W = 5 and 3 um and is signed off on
       ihp-sg13g2 and checked on both kits.
   * - Review of the groups: the group benches could not see the wiring
     - With capacitance-only extraction every finger has equal junctions,
       so the benches read 1e-9 of their units, the schematic's figure.
     - low
     - The benched cells (fda_pair, fda_fold, fda_sink, pattern_pair,
       pattern_four) are extracted with parasitics = "rc".
     - The runs of 2026-12-23 read an offset of 0.2 uV and balances of
       0.0001 to 0.001 % on sky130A, within our rows.
   * - Review of the groups: the placement did not follow the floorplan's axis
     - Each band was centred as a whole, so the pair sat 6.7 um off the axis,
       the tail 31 um off, and M17a and M17b were not at mirror places.
     - low
     - Each band of FLOORPLAN names its centred group, placed on the axis,
       and pairs of groups placed at equal distances either side.
     - tests/test_groups.py::test_centred_groups_sit_on_the_axis_and_twins_mirror.
   * - Review of the groups: comp_a and comp_b read as two sides
     - Each holds the two compensation capacitors of one side, but a
       matched group of two devices read them as side A and side B, so the
       exits and capacitance checks would compare fa with sa once the MIM
       array is drawn.
     - low
     - A matched group can be one-sided (``mirrored=False``), and comp_a and
       comp_b are.
     - Not drawn yet (views:mim_array).
       tests/test_groups.py::test_the_compensation_groups_have_one_side.
   * - Review of the groups: stale text
     - The pair's area row in signoff/fda_groups_sky130.toml said 58 fingers.
     - low
     - It says 56.
     - Read again.

The schematic against the binding rows
--------------------------------------

Every binding row and our own rows at every corner, on
build/sky130A/spice/fda.spice with the even sizes of 08b01bf (signoff run of
2026-12-23). All are met on the schematic. Each stays open in
signoff/pending until the routed layout and its extraction exist, and thd
and swing are not measured yet because the thd bench is not written.

.. list-table::
   :header-rows: 1

   * - Corner
     - dc_gain (dB, at least 70)
     - ugf (MHz, at least 50)
     - phase_margin (deg, at least 55)
     - settling (ns, at most 60, rise and fall)
     - supply_current (mA, at most 3)
     - startup (mV, at most 100)
     - cmloop_margin (deg, at least 45)
     - gain_margin (dB, at least 6)
     - cmloop_gain_margin (dB, at least 6)
     - output_cm (mV, within 20)
   * - tt
     - 83.7
     - 100.1
     - 72.7
     - 27.8
     - 2.45
     - outside the row
     - 70.0
     - 8.54
     - 20.4
     - -1.12
   * - ss_hot
     - 80.0
     - 66.8
     - 75.9
     - 34.1 and 34.1
     - 2.32
     - outside the row
     - 72.6
     - 8.94
     - 21.7
     - 0.58
   * - ff_cold
     - 86.1
     - 155.5
     - 68.7
     - 22.9 and 22.9
     - 2.62
     - outside the row
     - 67.0
     - 8.09
     - 19.0
     - -1.54
   * - ss_cold
     - 87.4
     - 151.3
     - 68.0
     - 22.8 and 22.8
     - 2.24
     - 0.62
     - 66.0
     - 7.44
     - 18.4
     - -0.62
   * - ff_hot
     - 76.8
     - 67.5
     - 75.7
     - 34.1 and 34.1
     - 2.42
     - outside the row
     - 72.7
     - 9.33
     - 21.6
     - 0.51
   * - sf_hot
     - 80.2
     - 78.3
     - 74.6
     - 29.9 and 29.9
     - 2.58
     - outside the row
     - 71.3
     - 8.84
     - 20.7
     - -1.08
   * - fs_cold
     - 86.1
     - 132.5
     - 71.1
     - 25.9 and 25.9
     - 2.28
     - 0.65
     - 68.4
     - 7.75
     - 19.6
     - -0.65

The offset row runs 30 tt_mm samples at tt only, and gives a 3 sigma from
-3.89 to 4.89 mV against the limits of -6 and 6 mV. The startup row is
ours and runs at ss_cold and fs_cold only.
