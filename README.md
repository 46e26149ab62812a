# titlay

titlay is a Python library of analog layout primitives. One block description (devices, multiplicity and matching groups) is drawn on sky130A and on ihp-sg13g2 with klayout.db, through one code path, with common-centroid placement, dummy units at both row ends and a closed guard ring around each matching group. The first primitives are the guard ring, the common-centroid differential pair and the wide-swing cascode mirror, with the 3.3 V devices (sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 on sky130A, sg13_hv_nmos and sg13_hv_pmos on ihp-sg13g2). The blocks built from them (the fully differential amplifier of the video-chain thesis, then the attenuator and the VGA) follow.

## Set-up

The tools come from the chip machine image: ngspice, Magic, Netgen, KLayout and its Python module, and the process kits under `$PDK_ROOT` with sky130A and ihp-sg13g2. Then:

```sh
python3 -m pip install -e ".[test]"
```

The project also needs `signoff`, the sign-off command on the machine's PATH. It judges the built cells (DRC, LVS, extraction, LEF and the specification's rows). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is listed in signoff/pending, which is not a sign-off.

## Commands

| command | what it does |
|---|---|
| `make` | builds GDS, SPICE and LEF of every reference cell and pattern cell of every configured kit, and of every group of the amplifier on sky130A, under build/KIT/ |
| `make check` | the test command: prints signoff/pending, runs pytest and the geometric checks, then `signoff run` on every configuration, and fails on SIGNOFF FAIL or SIGNOFF ERROR |
| `make geometry` | checks the rings, dummies, centroids and exits of every built cell against its description (`python3 -m titlay.geometry`) |
| `make capacitance` | extracts every matched group cell with `signoff extract` and holds the capacitance of each mirrored pair of nets within 5 % (`python3 -m titlay.capacitance`) |
| `make lock` | copies the locked limits into signoff/ |
| `make tables` | sweeps the device tables under tables/sky130A/ and tables/ihp-sg13g2/ with ngspice (committed, about 90 s with `make -j8`) |
| `make sizes` | sizes the amplifier from the tables and writes blocks/fda/sizes_sky130A.toml (committed) |

Nothing under build/ is committed.

## Describing a block

```python
from titlay.description import Block

pair = Block("fda_pair", ports="da db ga gb tail vss")
pair.device("ma", "nmos_hv", d="da", g="ga", s="tail", b="vss", w=5, l=1, m=8)
pair.device("mb", "nmos_hv", d="db", g="gb", s="tail", b="vss", w=5, l=1, m=8)
pair.match("ma", "mb", pattern="common_centroid", dummies=1, ring="ptap")
```

The netlist repeats the kit device m times, with W and L on each instance and never an m= or mult=. On sky130 an m= gives all fingers one mismatch draw. tests/test_mismatch.py shows the difference with 24 fixed-seed tt_mm samples.

A description can also be a TOML file (tests/cases/pair_ok.toml), read with `titlay.description.from_toml`. A bad description stops with an error that names the block and the device or group.

## Layout of the pair

A pair is drawn in two rows, ABBA over BAAB, with neighbouring fingers sharing source or drain. Each row starts and ends with dummy fingers whose gate, source and drain sit on the net of the row's end strip. Sources and drains are collected on metal2 buses across the diffusion, and the gates are contacted above the upper row and below the lower one. The nets of side A (da, ga) are joined by metal1 at the left of the rows and leave at the left edge, those of side B (db, gb) are joined at the right and leave at the right edge at the same heights, and the shared source leaves at both. A p-tap ring (NMOS) or an n-tap ring in the n-well (PMOS) closes around it, with the kit's contact stack all round (licon, li, mcon and metal1 on sky130A, Cont and Metal1 on ihp-sg13g2). Each port is labelled on metal2 at the ring's outer edge, in the top cell, and a source on the ring's net is joined to the ring inside the cell.

The GDS is hierarchical, so it hardly grows with m. One period of a row (ABBA with its strips, gate heads, pads and vias) is a cell placed as an array, the dummies at each row end are cells of their own, and the lower row is the upper row's cell mirrored. Row cells and cut cells are named by their content, so every cell of one layout that draws the same row shares one copy. The diffusion, buses, implants and ring are single shapes. A pair of W = 5 um writes about 10 KB of GDS whether it has 8 or 64 fingers a side. W may go down to 1.92 um on sky130A and 1.94 um on ihp-sg13g2, where the three source and drain buses just fit across the diffusion, and L down to the kit's shortest (0.5 um on sky130A, 0.45 um for the NMOS and 0.40 um for the PMOS on ihp-sg13g2).

The netlist keeps one kit device line a finger. `titlay.netlist.write(block, kit, path, periods=[{"ma": 4, "mb": 4}])` puts the fingers of one period into a subcircuit of their own and repeats it by instance lines, which pair_pmos_w5_l1_m64 uses.

## The cascode mirror

`titlay.primitives.cascode_mirror` draws the improved wide-swing cascode mirror of the video-chain thesis (chapter 5, section 1.3.3, Fig. 5.12) from the same row code as the pair. `cascode_mirror.describe(name, kind, w, l, m, ratio, alpha, n)` sizes it by the thesis's Tab. 5-1: M3 and M4 at (W/L) / alpha^2 and the bias diode M5 at (W/L) / (n (alpha + 1)^2). The mirror pair M1/M2 (ABBA over BAAB, or BBAABB over ABBBBA for a ratio of 2) and the cascode pair M4/M3 (four rows of one device each, M3, M4, M4, M3) are each common centroid with a ring of their own, and M5 sits alone in a third ring (`Block.isolate`). The ports are `in out bias vss` (NMOS) or `in out bias vdd` (PMOS), on metal3 tracks above the rings. Ratios of 1 and 2 are drawn.

## Groups

`titlay.primitives.device_array.rows_for` picks the rows of a group by its devices. Every matched device needs an even m, and a multiplicity that no pattern takes is refused with the group's name.

| group | pattern |
|---|---|
| two devices with a shared source (`Block.match`) | a row over its swap, ABBA... over BAAB..., for any even m, split into row pairs when a row would pass 100 um |
| two devices sharing only a gate | one-device rows, A, B, B, A from the top |
| four devices, fixed A, fixed B, controlled A, controlled B | a row over its swap, each row mirror-symmetric in fixed against controlled units, for any even counts |
| unmatched devices of one kind and body (`Block.group`) | each device in rows of its own, of its own W and L, dummies at both ends of every row, one ring |
| one device alone (`Block.isolate`) | as above, in a ring of its own, which may sit on a signal net |

`python3 -m titlay.build --kit KIT --out build/KIT --block SCRIPT --sizes SIZES` draws every MOS group of a described block as a cell of its own (its devices, and every net they touch as a port) and places them, unrouted, band by band as the script's FLOORPLAN lists them (each band's centred group on the axis and pairs of groups at mirror places beside it), in build/KIT/gds/NAME_placed.gds. `--patterns` does the same for one small group of each pattern (titlay/reference.py). A group whose diffusion would lie as far from its ring as the kit's latch-up rule allows is refused, because the ring is its only tap. signoff/fda_groups_sky130.toml signs off the amplifier's 22 group cells and signoff/fda_groups_sg13g2.toml the pattern cells on ihp-sg13g2.

## Geometric checks

LVS and R-C extraction can't see a missing ring or dummy, so `python3 -m titlay.geometry --kit KIT GDS...` reads each built cell with its description and checks that every group has a closed, contacted ring of its own around all its units and no other, that every row has the stated number of dummies at each end, and that the centroids of matched devices lie within one grid step. It also checks that a matched group's A nets leave at its left edge and its B nets at its right edge, mirrored about its axis. It prints the worst figure of each check and exits 1 on a miss and 2 when it can't run. `--description FILE.toml` checks a cell that is not in the reference set, and `--block SCRIPT --sizes SIZES` or `--patterns` the group cells. doc/status.md has the details.

## The amplifier

blocks/fda holds the fully differential amplifier of the video-chain thesis: an NMOS input pair, a folded cascode with wide-swing sinks, a class-AB output stage with floating class-AB control, Miller compensation to the cascode sources, and common-mode feedback through two 200 kOhm resistor strings that end on the ports CMSP and CMSM. `make sizes` runs blocks/fda/sizing.py, which sizes it by the thesis's analytic open-loop method from the gm/ID, passive and tt_mm mismatch tables, and prints the predicted gain, UGF, phase margin, slew rate, offset, supply current, the common-mode loop's crossing, margin and poles, the gain margin of the differential loop from a half-circuit model at every corner, the headroom of every path at ss_cold and the headroom of every device of the common-mode feedback at every corner. The pair runs at 150 uA a side and the cascodes at 200 uA, so that the inner loop of the cascode compensation peaks well under 0 dB where the loop's phase passes -180 deg. The error pair's loads are diodes with cascodes on the folding cascodes' bias, so the controlled folding sources copy them at their own drain voltage, at a mirror ratio of 2 from a 310 uA tail, and each cascode bias line has a MIM capacitor to its rail (doc/status.md). blocks/fda/description.py turns the sizes into a description with repeated kit instances, and `make` writes build/sky130A/spice/fda.spice from it until the xschem schematic exists.

| port | function |
|---|---|
| vdd, vss | supply, 2.97 V to 3.63 V |
| inp, inm | differential input |
| outp, outm | differential output, 2 pF on each in every bench |
| vcm | output common-mode reference, VDD/2 - 50 mV to VDD/2 + 300 mV |
| cmsp, cmsm | outer ends of the averaging resistors, wired to outp and outm outside the block |
| ibias | 20 uA into the block, drawn from vdd |

The benches under benches/fda are plain ngspice decks (loop by Tian's method, step, offset, supply, startup, and cmloop, which opens the common-mode loop in the wires from OUTP to CMSP and from OUTM to CMSM). The loop bench reads the phase margin as the least over every fall of the loop gain through 0 dB. Our own rows hold the common-mode loop's phase margin at 45 degrees or more, the gain margin of both loops at 6 dB or more (loop.gm_db and cmloop.gm_db, the least distance under 0 dB wherever the phase passes -180 degrees above the crossing) and the output common mode within 20 mV of VCM (loop.vocm_mv), each at every corner, because no binding bench drives the common mode or reads above the first crossing. `signoff run signoff/fda_sky130.toml` runs them at every locked corner. Every MOS group of the amplifier is drawn and signed off as a cell of its own and placed unrouted in build/sky130A/gds/fda_placed.gds, but the block is not routed yet, so each row is held on the schematic and stands open in signoff/pending with its figure. `python3 -m titlay.bench DECK CELL.spice --lib LIBRARY SECTION` runs one deck with plain ngspice, which the tests use on behavioural stand-ins and on the netlist.

## Status

See signoff/pending for every open item. A test case of ours that fails stays in the suite as a strict expected failure and is listed there under misses:, so CI reports it without failing. The reference sets of both kits and the figures of their last signoff runs are in doc/status.md. `signoff run signoff/primitives_sky130.toml` and `signoff/primitives_sg13g2.toml` both end SIGNOFF OPEN on the two lone rings, which signoff's lvs refuses because they hold no device.

signoff's 'original' check (no cell equals a kit cell in diffusion, poly and first metal) runs only for cell libraries, not for our analog configurations. Until it does, `python3 -m titlay.original --kit KIT GDS CELL...` stands in, and tests/test_original.py runs it on every reference cell of both kits.
