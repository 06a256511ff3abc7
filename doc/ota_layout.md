# ota_miller and bias_gen: layout, sign-off after R and C extraction (issue 11)

The figures on this page are of study S4's sizes of ota_miller and bias_gen (design file at
bd2fc91). Since 4efbdfb the design file holds study S6's sizes (issue 28). Every row at the 17 corners
in both variants with S6's sizes is in doc/ota_sizing.md, section "The chosen point (S6) and signoff".

Runs named here, on this machine (8 cores, signoff 1.6c, ngspice 45, KLayout Python module 0.30.12):

| run | commit | command | date |
|---|---|---|---|
| L1 | 83845bb | `signoff run signoff/mismatch_amp.toml` (layout variant), 8 and 2 cores | 2026-12-23 |
| L2 | 83845bb | `signoff run signoff/mismatch_amp.toml -D view=schematic -D gds=`, 8 and 2 cores | 2026-12-23 |
| L3 | 24906ce | `python3 benches/studies/ota_layout.py hand` (layout as at 83845bb) | 2026-12-23 |
| L4 | 83845bb | `python3 benches/studies/ota_layout.py table` on the spec/values.csv of L1 and L2 | 2026-12-23 |

`make ota-layout-study` runs L3, L4 and the pictures after `make signoff`.

## Generators

| cell | file | reads | area | outline |
|---|---|---|---|---|
| ota_miller | `kascal/blocks/ota_miller.py` | `design/ota_miller.yaml` | 3605.2 um2 (L1); 4070.1 um2 with S6's sizes | 69.8 x 51.7 um; 73.8 x 55.2 um |
| bias_gen | `kascal/blocks/bias_gen.py` | `design/ota_miller.yaml` | 1181.9 um2 (L1); 1469.9 um2 with S6's sizes | 25.7 x 46.0 um; 29.7 x 49.5 um |

The S6 areas are signoff's figures of doc/ota_sizing.md run Z1 (4efbdfb).

- Both are rows of fingers (`mos_row`) placed bottom up, one cell a row, with a channel of Metal3 tracks (one a net) on their right (`kascal.route.Channel`): each Metal2 bus runs on to its net's track and lands with one Via2.
- ota_miller, bottom up: XM8 (the second stage's cascode), XM5 and XM7 in one row on nbias, the input pair from `mos_pair` (ABBA, end dummies, its own ptap ring), then in the PMOS well the load from `mos_mirror` and XM6. Devices share a row only where their W and L agree (one PCell a row); XM5 and XM7 are matched no further than sharing it. Right of the channel: Rz through the new primitive `kascal/primitives/resistor.py` on the kit's rppd PCell, and Cc as four 14 x 14 um cap_cmim units, bottom plates (out) on one Metal5 sheet, top plates (cz) by TopMetal1 bridges, joined to their tracks by Metal4 jogs across the channel.
- Rings: one ptap ring (VSS) round the whole OTA and one round the pair; one NWell with an ntap ring (VDD) round the PMOS rows. `make check-rings` checks `ptap:VSS:2` (nested rings, `kascal/checks/guard_ring.py`) and `ntap:VDD`.
- bias_gen: ptap ring round it all, ntap ring round the PMOS rows. Bottom up: the vcas diodes XMD2 and XMD1 in one row (they share dm), XMN1 and XMN2 in a row each, the start-up devices XMS2 and XMS3; in the well, the XMP mirror in one row with end dummies, XMP1 (the diode) in the middle, then the start-up's weak pull-up XMS1. R1 stands right of the channel.
- Ports are labelled on metal in the top cell only: signals on their Metal3 tracks, VSS on the outer ring, VDD on the ntap ring (`tests/test_blocks.py`).
- The design file is the one place both views read: `make netlist` netlists copies of the schematics annotated from it, and the generators read it (`tests/test_blocks.py::test_ota_cc_follows_the_design_file`, `tests/test_ota_schematics.py::test_design_file_alone_reaches_the_netlist`).

![ota_miller](img/ota_miller.png)

![bias_gen](img/bias_gen.png)

Pictures: `python3 benches/studies/ota_layout.py picture` at 112df52 (2026-12-24), S6's sizes, in the kit's layer colours.

## What the layout asked of the schematic

| change | why |
|---|---|
| XDUM (tail, VSS, tail, VSS; 5/1.25 um, m = 2) in `schematics/ota_miller.sch` and the design file | mos_pair's end dummies sit on tail; signoff's LVS drops a dummy only when all its terminals are on one net |
| dummies at a row's end only where that end is its rail (`mos_row.device_fingers`) | a dummy at a drain end would be a device on that drain, which the schematic lacks |
| XM5 (m = 3) starts its row with a lone drain column | a drain column holds two fingers of one device: an odd count must end the row |

## Sign-off (L1, L2)

| check | layout variant (L1) | schematic variant (L2) |
|---|---|---|
| drc | PASS, 5 of 5 (ota_miller, bias_gen, tg_12_30, tg_4_10, cap_cc8) | N/A (no layout in this variant) |
| lvs | PASS, 5 of 5 | N/A |
| pex | PASS, 5 of 5, `parasitics = "rc"` (cap_cc8 "c") | N/A |
| spec | OPEN: the OTA rows, az_pm and bias_settle met at 17 corners; the block's rows pending | OPEN: every drawn row met as ROW/schematic |
| faults | PASS: cc_quarter caught by spec:ota_pm (25.99 deg at ff_bcs_1v08 extracted); ota_ring_deleted by make check-rings | PASS: cc_quarter by ota_pm/schematic (24.26 deg at ff_bcs_1v08) |
| verdict | SIGNOFF OPEN | SIGNOFF OPEN |

Whole `.ci/run` on a clean clone of 00f10d3 with an empty HOME (both variants, their faults and the primitives): 195.2 s on 8 cores, 439.2 s under `taskset -c 0,1`.

The loop bench runs on the extracted tg_12_30, tg_4_10 and cap_cc8 in the layout variant (listed with their layouts in `signoff/mismatch_amp.toml`); the OTAs are biased from the extracted bias_gen.

| variant | 8 cores | 2 cores (`taskset -c 0,1`, `-j 2`) |
|---|---|---|
| layout (L1) | 106.5 s | 182.4 s |
| schematic (L2) | 56.3 s | 89.1 s |

## Every row at every corner, extracted beside the schematic (L4)

Printed by `python3 benches/studies/ota_layout.py table` from L1 and L2; the rows' limits are in `signoff/mismatch_amp.limits.toml` (ota_gain >= 60 dB, ota_ugf >= 20 MHz, ota_pm >= 55 deg, az_pm >= 45 deg, psrr >= 40 dB, loop_pm >= 45 deg; bias_settle <= 10 us is the project's row). bias_settle moves in steps of the transient's 20 ns largest time step (`benches/bias_startup.sp`).

| corner | ota_gain ext | sch (dB) | ota_ugf ext | sch (MHz) | ota_pm ext | sch (deg) | az_pm ext | sch (deg) |
|---|---|---|---|---|---|---|---|---|
| tt_1v20 | 66.03 | 66.03 | 34.93 | 35.30 | 86.67 | 85.71 | 69.22 | 68.84 |
| ss_wcs_1v08 | 64.02 | 64.02 | 24.43 | 24.66 | 90.39 | 89.62 | 69.60 | 69.42 |
| ss_wcs_1v32 | 68.23 | 68.23 | 30.84 | 31.14 | 91.77 | 90.95 | 71.86 | 71.55 |
| ss_bcs_1v08 | 63.22 | 63.23 | 32.70 | 33.06 | 81.92 | 81.00 | 66.64 | 66.41 |
| ss_bcs_1v32 | 67.51 | 67.51 | 39.91 | 40.38 | 83.15 | 82.17 | 68.41 | 68.02 |
| ff_wcs_1v08 | 64.23 | 64.22 | 31.08 | 31.37 | 89.55 | 88.59 | 69.62 | 69.25 |
| ff_wcs_1v32 | 68.39 | 68.38 | 38.66 | 39.12 | 88.76 | 87.66 | 71.42 | 70.90 |
| ff_bcs_1v08 | 63.41 | 63.41 | 39.82 | 40.27 | 81.03 | 79.91 | 65.93 | 65.46 |
| ff_bcs_1v32 | 67.65 | 67.65 | 47.81 | 48.41 | 80.84 | 79.64 | 67.37 | 66.74 |
| sf_wcs_1v08 | 64.38 | 64.38 | 27.18 | 27.42 | 90.47 | 89.61 | 69.26 | 68.97 |
| sf_wcs_1v32 | 68.52 | 68.51 | 34.04 | 34.39 | 90.91 | 89.98 | 71.53 | 71.10 |
| sf_bcs_1v08 | 63.57 | 63.57 | 35.75 | 36.14 | 81.89 | 80.88 | 65.81 | 65.43 |
| sf_bcs_1v32 | 67.77 | 67.77 | 43.23 | 43.74 | 82.49 | 81.43 | 67.73 | 67.21 |
| fs_wcs_1v08 | 63.85 | 63.85 | 27.91 | 28.18 | 90.01 | 89.15 | 69.90 | 69.65 |
| fs_wcs_1v32 | 68.09 | 68.09 | 35.04 | 35.43 | 90.21 | 89.26 | 71.66 | 71.25 |
| fs_bcs_1v08 | 63.05 | 63.06 | 36.42 | 36.84 | 81.39 | 80.38 | 66.61 | 66.28 |
| fs_bcs_1v32 | 67.37 | 67.37 | 44.13 | 44.69 | 81.83 | 80.76 | 67.84 | 67.34 |

| corner | psrr ext | sch (dB) | loop_pm ext | sch (deg) | bias_settle ext | sch (us) |
|---|---|---|---|---|---|---|
| tt_1v20 | 60.21 | 60.23 | 87.62 | 87.76 | 0.266 | 0.266 |
| ss_wcs_1v08 | 64.68 | 64.73 | 85.22 | 85.51 | 0.386 | 0.386 |
| ss_wcs_1v32 | 61.88 | 61.90 | 88.87 | 89.00 | 0.306 | 0.326 |
| ss_bcs_1v08 | 64.57 | 64.61 | 82.73 | 83.11 | 0.386 | 0.406 |
| ss_bcs_1v32 | 61.56 | 61.59 | 86.27 | 86.44 | 0.306 | 0.306 |
| ff_wcs_1v08 | 60.35 | 60.37 | 89.15 | 89.21 | 0.226 | 0.226 |
| ff_wcs_1v32 | 60.08 | 60.10 | 91.60 | 91.56 | 0.186 | 0.186 |
| ff_bcs_1v08 | 60.23 | 60.24 | 86.76 | 86.81 | 0.226 | 0.226 |
| ff_bcs_1v32 | 59.84 | 59.86 | 88.96 | 88.89 | 0.166 | 0.166 |
| sf_wcs_1v08 | 62.13 | 62.17 | 88.11 | 88.22 | 0.306 | 0.306 |
| sf_wcs_1v32 | 61.73 | 61.76 | 90.57 | 90.59 | 0.246 | 0.246 |
| sf_bcs_1v08 | 62.16 | 62.19 | 85.81 | 85.93 | 0.306 | 0.326 |
| sf_bcs_1v32 | 61.52 | 61.55 | 88.02 | 88.04 | 0.226 | 0.246 |
| fs_wcs_1v08 | 62.72 | 62.73 | 87.04 | 87.25 | 0.306 | 0.306 |
| fs_wcs_1v32 | 59.88 | 59.90 | 90.71 | 90.74 | 0.246 | 0.266 |
| fs_bcs_1v08 | 62.34 | 62.33 | 84.57 | 84.82 | 0.306 | 0.306 |
| fs_bcs_1v32 | 59.57 | 59.58 | 88.11 | 88.14 | 0.226 | 0.246 |

| row | least extracted | where | least schematic | where | largest change |
|---|---|---|---|---|---|
| ota_gain (dB) | 63.05 | fs_bcs_1v08 | 63.06 | fs_bcs_1v08 | +0.01 % |
| ota_ugf (MHz) | 24.43 | ss_wcs_1v08 | 24.66 | ss_wcs_1v08 | -1.24 % |
| ota_pm (deg) | 80.84 | ff_bcs_1v32 | 79.64 | ff_bcs_1v32 | +1.50 % |
| az_pm (deg) | 65.81 | sf_bcs_1v08 | 65.43 | sf_bcs_1v08 | +0.95 % |
| psrr (dB) | 59.57 | fs_bcs_1v32 | 59.58 | fs_bcs_1v32 | -0.07 % |
| loop_pm (deg) | 82.73 | ss_bcs_1v08 | 83.11 | ss_bcs_1v08 | -0.45 % |
| bias_settle (us) | 0.386 | ss_bcs_1v08 | 0.406 | ss_bcs_1v08 | -8.14 % |

- The wiring lowers the UGF by 0.9 to 1.2 % and raises the phase margin by 0.9 to 1.5 % at every corner; gain and PSRR move under 0.1 %.
- ota_ugf keeps the least room: 24.43 MHz extracted at ss_wcs_1v08 against 20 MHz.

## Hand figures (L3, tt_1v20)

| figure | value | from |
|---|---|---|
| gm1 | 222.9 uS | the sizing study's ota_op deck on the schematic |
| Cc drawn | 1185 fF | 4 x (1.5 fF/um2 x 196 um2 + 40 aF/um x 56 um), the kit's cap_cmim model |
| Cc extracted | 1195 fF | cap_cmim devices 1185 fF + 9.9 fF of wiring between cz and out (`kascal.extracted`) |
| gm1 / (2 pi Cc), drawn | 29.94 MHz | hand |
| gm1 / (2 pi Cc), extracted | 29.69 MHz | hand |
| ota_ac ugf, extracted | 34.93 MHz | `signoff sim ... ota_ac --corner tt_1v20` |
| ota_ac ugf, schematic | 35.30 MHz | the same with `--schematic` |

- The bench lies 17.6 % above the one-pole hand figure on the extracted layout, as on the schematic (doc/ota_sizing_figures.md: the Rz zero at 31.1 MHz lies below the crossing and lifts |A| there).
- Hand and bench move the same way from schematic to layout: -0.8 % by hand from the wiring on Cc, -1.0 % in the bench, which also sees the extracted load on out and o1.

## Open and weak points

- The OTA is 3605 um2 and the bias 1182 um2 (L1): with two OTAs, the bias and cap_cc8 (8874 um2, L1) the block is at 17266 um2 before its switches, clock driver and wiring, against the stretch row area's 20000 um2. The OTA's outer ring leaves 33.8 x 16.4 um (555 um2) empty above Cc's Metal5 sheet (`python3 benches/studies/ota_layout.py picture` at 3a2afae, 2026-12-23; the layout is that of 83845bb). With S6's sizes the OTA is 4070 um2 and the bias 1470 um2 (doc/ota_sizing.md run Z1), the block 18484 um2 before its switches, clock driver and wiring. The space above Cc is 35.3 x 18.4 um (651 um2; the picture run at 112df52).
- XM5 and XM7 share a row but not a centroid (m = 3 and 6); they take their bias from bias_gen in another cell, so their match to XMN1 is not drawn either. The Monte Carlo of issue 10 sees this only through the models' mismatch, not through gradients.
- XMN1 and XMN2 of the beta multiplier are two rows (their sources differ), one above the other.
- A design file whose XM5 and XM7 differ in W or L, or whose pair count is odd, stops `make gds` with a message (`tests/test_blocks.py`); the generators do not yet draw those cases.
