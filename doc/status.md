# Status of the sky130A reference set

The figures below come from `signoff run signoff/primitives_sky130.toml` on a clean clone through .ci/run (signoff 1.6c, 2026-12-22, 8 cores).

| cell | drawn | area (um2) | drc | lvs | pex | lef |
|---|---|---|---|---|---|---|
| ring_ptap | p-tap ring, hole 10 by 6 um | 84.36 | pass | open, see below | pass | pass |
| ring_ntap | n-tap ring in an n-well, hole 10 by 6 um | 90.09 | pass | open, see below | pass | pass |
| pair_nmos_w5_l1_m8 | NMOS pair, W = 5 um, L = 1 um, 8 a side | 317.18 | pass | pass | pass | pass |
| pair_pmos_w5_l1_m8 | PMOS pair, W = 5 um, L = 1 um, 8 a side | 327.99 | pass | pass | pass | pass |
| pair_nmos_w5_l1_m24 | NMOS pair, 120 um2 a device | 668.73 | pass | pass | pass | pass |

The run ends SIGNOFF OPEN, not PASS. signoff's lvs refuses a cell whose schematic holds no device, and a lone ring has none, so both ring cells stand in signoff/pending with a 'tool:' reason. tests/test_layout.py stands in for them. It checks that the tap, li and metal1 of each ring are each one polygon with one hole and that the port lies on the metal, and that a gap of one grid step fails.

Our own rows in the configuration hold the extracted pairs, diode-connected at 200 uA a side, to a systematic offset within 0.1 mV at tt, ss_hot and ff_cold. Both pairs gave under 1e-9 mV at every corner, which is what a complete common-centroid pair with capacitance-only extraction should give. A finger lost on one side would show as several mV. The area of the 120 um2 pair is held under 1000 um2.

## Mismatch

tests/test_mismatch.py runs 24 fixed-seed samples with the kit's tt_mm models, both sides diode-connected at 200 uA. In the run that wrote this page it gave these sigmas of the VGS difference.

| netlist | sigma (mV) |
|---|---|
| W = 5 um, L = 1 um, 8 repeated instances a side (titlay.netlist) | 2.23 |
| W = 40 um, L = 1 um, one instance a side | 1.67 |
| W = 5 um, L = 1 um, one instance with m=8 (written by the test) | 5.69 |

The kit's Pelgrom term for nfet_g5v0d10v5 (8.2 mV um over the square root of the area, one draw per instance) gives 1.83 mV for both of the first two and 5.19 mV for the third, so the simulation agrees with that hand figure within the scatter of 24 samples. The ratio of the first two, 1.33, passes the factor of 1.5. Note that a sigma from 24 samples scatters by about 15 %, so that limit is only about two standard deviations of the ratio. The seeds are fixed and were not changed after the first run.

## What the pair does not do yet

A pair's W must leave room for its three source and drain buses across the diffusion, so W under 1.92 um is refused with an error for now. The rows are joined at the left side only, so the two gate nets have slightly different wiring, which the capacitance-only extraction does not show in the DC offset row.
