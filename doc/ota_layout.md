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
| ota_miller | `kascal/blocks/ota_miller.py` | `design/ota_miller.yaml` | 3605.2 um2 (L1); 4070.1 um2 with S6's sizes; 2377.6 um2 redrawn (R1) | 69.8 x 51.7 um; 73.8 x 55.2 um; 67.0 x 35.5 um |
| bias_gen | `kascal/blocks/bias_gen.py` | `design/ota_miller.yaml` | 1181.9 um2 (L1); 1469.9 um2 with S6's sizes | 25.7 x 46.0 um; 29.7 x 49.5 um |

The S6 areas are signoff's figures of doc/ota_sizing.md run Z1 (4efbdfb).

- Both are rows of fingers (`mos_row`) placed bottom up, one cell a row, with a channel of Metal3 tracks (one a net) on their right (`kascal.route.Channel`): each Metal2 bus runs on to its net's track and lands with one Via2.
- ota_miller until issue 17, bottom up: XM8 (the second stage's cascode), XM5 and XM7 in one row on nbias, the input pair from `mos_pair` (ABBA, end dummies, its own ptap ring), then in the PMOS well the load from `mos_mirror` and XM6. Devices share a row only where their W and L agree (one PCell a row); XM5 and XM7 are matched no further than sharing it. Right of the channel: Rz through the new primitive `kascal/primitives/resistor.py` on the kit's rppd PCell, and Cc as four 14 x 14 um cap_cmim units, bottom plates (out) on one Metal5 sheet, top plates (cz) by TopMetal1 bridges, joined to their tracks by Metal4 jogs across the channel. The drawing of today is in section "Redrawn for the floorplan (issue 17)".
- Rings: one ptap ring (VSS) round the whole OTA and one round the pair; one NWell with an ntap ring (VDD) round the PMOS rows. `make check-rings` checks `ptap:VSS:2` (nested rings, `kascal/checks/guard_ring.py`) and `ntap:VDD`.
- bias_gen: ptap ring round it all, ntap ring round the PMOS rows. Bottom up: the vcas diodes XMD2 and XMD1 in one row (they share dm), XMN1 and XMN2 in a row each, the start-up devices XMS2 and XMS3; in the well, the XMP mirror in one row with end dummies, XMP1 (the diode) in the middle, then the start-up's weak pull-up XMS1. R1 stands right of the channel.
- Ports are labelled on metal in the top cell only: signals on their Metal3 tracks, VSS on the outer ring, VDD on the ntap ring (`tests/test_blocks.py`).
- The design file is the one place both views read: `make netlist` netlists copies of the schematics annotated from it, and the generators read it (`tests/test_blocks.py::test_ota_cc_follows_the_design_file`, `tests/test_ota_schematics.py::test_design_file_alone_reaches_the_netlist`).

![ota_miller](img/ota_miller.png)

![bias_gen](img/bias_gen.png)

Pictures: `python3 benches/studies/ota_layout.py picture`, S6's sizes, in the kit's layer colours; ota_miller at f41160e (2026-12-25, the redrawn cell), bias_gen at 112df52 (2026-12-24).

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

## Redrawn for the floorplan (issue 17)

ota_miller is drawn again within the 2750 um2 that architecture 1.6 gives it, from the same design file
(S6's sizes) with the same devices, pins and rings: the outer ptap ring, the pair's own ptap ring, and the
ntap ring of the PMOS well. It is 67.05 x 35.46 um, 2377.6 um2 (R1), against 73.8 x 55.15 um, 4070.1 um2
before (doc/ota_sizing.md run Z1). Every OTA row is met again on the extracted cell at the 17 corners.

| run | commit | command | date |
|---|---|---|---|
| R1 | f41160e | `make gds netlist check-rings`, then `signoff run signoff/mismatch_amp.toml` (layout variant) | 2026-12-25 |
| R2 | f41160e | `signoff run signoff/mismatch_amp.toml -D view=schematic -D gds=` | 2026-12-25 |
| R3 | f41160e | `python3 benches/studies/ota_layout.py table` on the spec/values.csv of R1 and R2 | 2026-12-25 |
| R4 | f41160e | `python3 benches/studies/ota_layout.py hand` | 2026-12-25 |
| R5 | 93649f4 | `signoff extract signoff/mismatch_amp.toml ota_miller` (the cell before the redraw) | 2026-12-25 |
| R6 | f41160e | `signoff extract signoff/mismatch_amp.toml ota_miller` | 2026-12-25 |
| A1 | 93649f4 with attempt A1's generator (not committed) | `make gds netlist check-rings`, then `signoff run signoff/mismatch_amp.toml` (layout variant) | 2026-12-25 |
| A2 | 93649f4 with attempt A2's generator (not committed) | `signoff extract signoff/mismatch_amp.toml ota_miller`; `signoff sim signoff/mismatch_amp.toml ota_ac --corner ss_wcs_1v08,ff_bcs_1v32` | 2026-12-25 |

R1 and R2 ran first on 93649f4 with the generator of f41160e, then again at f41160e (727 s and 554 s on 8 cores); every
figure of their spec/values.csv was the same in both runs, 427 of 427 in each variant.

### Floorplan

The picture in section "Generators" shows the redrawn cell.

| part | place | size (um) |
|---|---|---|
| XM5/XM7, XM8 | bottom row, XM5/XM7 at the left, XM8 against the channel; XM8's d7 bus level with XM5/XM7's and joined to it, so d7 needs no track | 16.24 x 6.75; 4.72 x 5.55 |
| input pair | above them in its own ring, against the channel | 22.46 x 12.81 |
| PMOS well | on top, one ntap ring round the load (left) and XM6 (right) side by side | 29.64 x 13.43 (its NWell) |
| channel | five Metal3 columns between the rows and Cc: o1, inn (vcas in the same column below the pair), o1n, inp, out | 3.5 wide |
| left channel | nbias and tail, left of the NMOS rows, in room the well's width leaves | 1.1 wide |
| Cc | four 14.75 um units in a square on the ring's floor, right of the channel; one Metal5 sheet (out) | 31.45 x 31.45 |
| Rz | lying above Cc (rppd turned, `horizontal=True` of `kascal/primitives/resistor.py`) | 18.72 x 0.9 |

- Side by side, the well is as wide as the NMOS rows, and the three bands are as tall as Cc with Rz above
  it: the rows reach the ring on every side, and the corner above Cc holds Rz. Left empty: 5.8 x 12.8 um
  left of the pair (crossed by the tail track and the pair's ring tie) and 7.3 x 6.8 um between XM5/XM7
  and XM8.
- The load's o1n and o1 buses run on through XM6's Activ band, where XM6 has no Metal2, to the channel. o1n
  leaves from the load's gate side and o1 from its drain side, so they pass 7.55 um apart; XM6 sits 1.2 um
  lower than the load for that.
- Rz's head b reaches a Metal5 island above the sheet by Metal2; a TopVia1 and a TopMetal1 tab join it to
  the top plate of the top right unit, so cz needs no track. out reaches the sheet by a via stack on its
  track and a Metal5 tab.
- No device and no track lies under Cc's MIM. XM6's VDD buses tie to the well ring's right side
  (`tie_right`, new in `kascal/primitives/guard_ring.py`).

Gaps drawn at the rule values, each named in `kascal/kit.py`:

| gap | drawn (um) | rule |
|---|---|---|
| MIM to MIM in Cc | 0.75 | TM1.b 1.64 between the units' top plates (0.445 um inside each MIM), MIM.b 0.60 |
| a row's Metal1 to a ptap ring's Metal1 | 0.30 | M1.b 0.18 |
| NWell to a ptap ring | 0.30 | NW.f 0.24 |
| the well ring's opening to its rows | 0.30 | M1.b 0.18, pSD.d1 0.03 |
| rows, well and sheet to the nearest track | 0.30 | M2.b 0.21 past a bus end |
| rows side by side | 0.50 | M2.b 0.21 |
| Rz's outline to the outer ring | 0.60 | EXT.c 0.31 |
| Metal5 island to the sheet | 0.30 | M5.e 0.24 |

### Attempts

| attempt | what changed | area (um2) | outcome |
|---|---|---|---|
| A1 | the floorplan above, first checked by `signoff run ... --only drc,lvs`; tracks inn, inp, o1n, o1, out; the load's o1n and o1 on its two neighbouring drain-side buses through XM6; the pair and XM8 left-aligned; clearances of the primitives (0.6 um in the well, 0.5 um to the tracks) | 2453.2 (68.05 x 36.05) | DRC first failed once on M2.b: Rz's head a Metal2 ran 0.05 um under XM6's out bus; Rz now lies above every tapped bus. Then DRC, LVS, pex, rings and faults PASS and every OTA row met, but ota_ugf fell to 27.00 MHz at ss_wcs_1v08 (Z1: 27.19): o1 to o1n wiring 11.4 fF against 7.5 fF before |
| A2 | o1n from the load's gate side and XM6 lowered, 7.55 um between o1n and o1 through XM6; tracks o1, inn, o1n, inp, out; the pair and XM8 against the channel | 2453.2 | o1 to o1n 7.9 fF; ota_ac ugf 27.17 MHz at ss_wcs_1v08, ota_pm 67.51 deg at ff_bcs_1v32 |
| A3 | the well ring's opening and the tracks 0.3 um from what they clear (rule values above) | 2377.6 (67.05 x 35.46) | R1: every check below |

### Checks (R1, R2)

| check | result |
|---|---|
| drc | PASS, 5 of 5 (ota_miller: no violation) |
| lvs | PASS, 5 of 5 (ota_miller: 14 devices and 7 ports match) |
| pex | PASS, 5 of 5; ota_miller 129.9 fF and 305 resistors of wiring |
| `make check-rings` | PASS: ptap:VSS:2 (outer 530 contacts, inner 176), ntap:VDD (214 contacts) |
| faults, layout variant | PASS: cc_quarter caught by spec:ota_pm (24.37 deg at ff_bcs_1v32); ota_ring_deleted by `make check-rings` ('guard_ring: FAIL') |
| faults, schematic variant (R2) | PASS, 3 of 3 |
| signoff verdict | SIGNOFF OPEN in both variants, every failing item on a row of `signoff/pending` |
| primitives | `make gds` draws pair_n10, pair_n4, mirror_n_1to2, mirror_p_1to1, tg_12_30, tg_4_10, tg_min, cap_cc4, cap_cc8 and bias_gen as before: klayout.db LayoutDiff finds them equal to the GDS built at 93649f4 |

### Every OTA row, before and after the redraw

| row | limit | before (Z1) | redrawn (R1) | schematic (R2) |
|---|---|---|---|---|
| ota_gain | >= 60 dB | 65.68 (fs_bcs_1v08) | 65.68 (fs_bcs_1v08) | 65.68 (fs_bcs_1v08) |
| ota_ugf | >= 20 MHz | 27.19 (ss_wcs_1v08) | 27.17 (ss_wcs_1v08) | 27.49 (ss_wcs_1v08) |
| ota_pm | >= 55 deg | 67.33 (ff_bcs_1v32) | 67.52 (ff_bcs_1v32) | 65.23 (ff_bcs_1v32) |
| az_pm | >= 45 deg | 67.44 (ff_bcs_1v08) | 67.35 (ff_bcs_1v08) | 66.70 (ff_bcs_1v08) |
| psrr (stretch) | >= 40 dB | 53.01 (ff_bcs_1v08) | 53.01 (ff_bcs_1v08) | 53.02 (ff_bcs_1v08) |
| loop_pm (stretch) | >= 45 deg | 86.99 (ss_bcs_1v08) | 86.88 (ss_bcs_1v08) | 87.31 (ss_bcs_1v08) |
| bias_settle | <= 10 us | 0.306 (ss_wcs_1v08) | 0.306 (ss_wcs_1v08 and ss_bcs_1v08) | 0.306 (ss_wcs_1v08 and ss_bcs_1v08) |

Each row at each corner (R3):

| corner | ota_gain ext | sch (dB) | ota_ugf ext | sch (MHz) | ota_pm ext | sch (deg) | az_pm ext | sch (deg) |
|---|---|---|---|---|---|---|---|---|
| tt_1v20 | 68.54 | 68.54 | 37.58 | 38.07 | 75.50 | 73.57 | 71.21 | 70.71 |
| ss_wcs_1v08 | 66.56 | 66.55 | 27.17 | 27.49 | 84.06 | 82.66 | 72.78 | 72.53 |
| ss_wcs_1v32 | 70.59 | 70.59 | 35.09 | 35.58 | 78.53 | 76.61 | 74.31 | 73.90 |
| ss_bcs_1v08 | 65.79 | 65.78 | 33.75 | 34.13 | 77.14 | 75.72 | 69.49 | 69.18 |
| ss_bcs_1v32 | 69.90 | 69.89 | 42.20 | 42.77 | 73.34 | 71.50 | 70.54 | 70.06 |
| ff_wcs_1v08 | 66.86 | 66.86 | 33.79 | 34.21 | 77.17 | 75.15 | 71.36 | 70.82 |
| ff_wcs_1v32 | 70.80 | 70.79 | 41.29 | 41.83 | 71.31 | 68.88 | 72.06 | 71.34 |
| ff_bcs_1v08 | 66.07 | 66.06 | 40.60 | 41.08 | 71.90 | 69.97 | 67.35 | 66.70 |
| ff_bcs_1v32 | 70.09 | 70.08 | 48.74 | 49.37 | 67.52 | 65.23 | 67.71 | 66.87 |
| sf_wcs_1v08 | 66.96 | 66.95 | 30.14 | 30.49 | 81.15 | 79.45 | 71.49 | 71.06 |
| sf_wcs_1v32 | 70.88 | 70.88 | 37.82 | 38.32 | 75.39 | 73.21 | 72.91 | 72.32 |
| sf_bcs_1v08 | 66.17 | 66.16 | 36.86 | 37.27 | 74.96 | 73.29 | 67.70 | 67.17 |
| sf_bcs_1v32 | 70.17 | 70.17 | 45.10 | 45.69 | 70.86 | 68.79 | 68.80 | 68.10 |
| fs_wcs_1v08 | 66.46 | 66.46 | 30.80 | 31.19 | 80.33 | 78.62 | 72.56 | 72.20 |
| fs_wcs_1v32 | 70.51 | 70.51 | 38.64 | 39.18 | 74.42 | 72.22 | 73.18 | 72.63 |
| fs_bcs_1v08 | 65.68 | 65.68 | 37.42 | 37.88 | 74.33 | 72.66 | 68.93 | 68.50 |
| fs_bcs_1v32 | 69.82 | 69.82 | 45.86 | 46.49 | 70.06 | 67.99 | 69.06 | 68.41 |

| corner | psrr ext | sch (dB) | loop_pm ext | sch (deg) | bias_settle ext | sch (us) |
|---|---|---|---|---|---|---|
| tt_1v20 | 53.48 | 53.49 | 91.45 | 91.64 | 0.206 | 0.206 |
| ss_wcs_1v08 | 54.93 | 54.94 | 89.44 | 89.79 | 0.306 | 0.306 |
| ss_wcs_1v32 | 55.00 | 55.02 | 93.21 | 93.42 | 0.246 | 0.266 |
| ss_bcs_1v08 | 54.66 | 54.66 | 86.88 | 87.31 | 0.306 | 0.306 |
| ss_bcs_1v32 | 54.66 | 54.67 | 90.45 | 90.72 | 0.226 | 0.246 |
| ff_wcs_1v08 | 53.29 | 53.30 | 92.37 | 92.42 | 0.166 | 0.166 |
| ff_wcs_1v32 | 54.48 | 54.49 | 94.91 | 94.89 | 0.126 | 0.126 |
| ff_bcs_1v08 | 53.01 | 53.02 | 89.79 | 89.85 | 0.146 | 0.146 |
| ff_bcs_1v32 | 54.16 | 54.17 | 92.06 | 92.04 | 0.106 | 0.106 |
| sf_wcs_1v08 | 53.96 | 53.97 | 91.59 | 91.73 | 0.226 | 0.246 |
| sf_wcs_1v32 | 55.34 | 55.35 | 94.31 | 94.38 | 0.186 | 0.206 |
| sf_bcs_1v08 | 53.75 | 53.76 | 89.12 | 89.29 | 0.226 | 0.226 |
| sf_bcs_1v32 | 55.04 | 55.06 | 91.56 | 91.65 | 0.166 | 0.166 |
| fs_wcs_1v08 | 54.52 | 54.52 | 90.95 | 91.20 | 0.226 | 0.246 |
| fs_wcs_1v32 | 53.98 | 54.00 | 94.52 | 94.62 | 0.186 | 0.206 |
| fs_bcs_1v08 | 54.08 | 54.07 | 88.36 | 88.67 | 0.226 | 0.226 |
| fs_bcs_1v32 | 53.62 | 53.64 | 91.73 | 91.84 | 0.166 | 0.186 |

| row | least extracted | where | least schematic | where | largest change |
|---|---|---|---|---|---|
| ota_gain (dB) | 65.68 | fs_bcs_1v08 | 65.68 | fs_bcs_1v08 | +0.01 % |
| ota_ugf (MHz) | 27.17 | ss_wcs_1v08 | 27.49 | ss_wcs_1v08 | -1.39 % |
| ota_pm (deg) | 67.52 | ff_bcs_1v32 | 65.23 | ff_bcs_1v32 | +3.54 % |
| az_pm (deg) | 67.35 | ff_bcs_1v08 | 66.70 | ff_bcs_1v08 | +1.27 % |
| psrr (dB) | 53.01 | ff_bcs_1v08 | 53.02 | ff_bcs_1v08 | -0.03 % |
| loop_pm (deg) | 86.88 | ss_bcs_1v08 | 87.31 | ss_bcs_1v08 | -0.50 % |
| bias_settle (us) | 0.306 | ss_bcs_1v08 | 0.306 | ss_bcs_1v08 | -10.78 % |

- Every row is met at the 17 corners. The least UGF is 0.02 MHz (0.07 %) under the cell before the redraw,
  and the phase margins move by under 0.2 deg.
- The wiring lowers the UGF by 1.11 to 1.39 % against the schematic (Z1: 1.09 % at ss_wcs_1v08) and
  raises the OTA's phase margin by 1.69 to 3.54 %.

Wiring between the nets that moved most, in fF (R5, R6):

| nets | before (R5) | redrawn (R6) | what differs there |
|---|---|---|---|
| cz, out (beside Cc's 1315 fF) | 8.94 | 4.32 | Cc's bridges span 0.75 um gaps in place of 3 um; no Metal4 jog crosses the channel |
| o1, o1n | 7.49 | 7.83 | the two nets pass through XM6 7.55 um apart (A1, side by side: 11.4) |
| o1, out | 2.04 | 2.23 | |
| out, VSS | 17.73 | 13.29 | |
| all wiring | 146.4 | 129.9 | |

Hand figures at tt_1v20 (R4): gm1 200.7 uS; Cc 1315 fF drawn and 1319 fF extracted (4.3 fF of wiring);
gm1 / (2 pi Cc) 24.29 MHz drawn and 24.21 MHz extracted; ota_ac's UGF 37.58 MHz extracted and 38.07 MHz on
the schematic.

## Open and weak points

- Before issue 17 the OTA was 3605 um2 and the bias 1182 um2 (L1), and with S6's sizes 4070 um2 and 1470 um2 (doc/ota_sizing.md run Z1), with 35.3 x 18.4 um (651 um2) empty above Cc (the picture run at 112df52). Redrawn, the OTA is 2377.6 um2 (R1): with two OTAs, the bias (1470 um2) and cap_cc8 (8874 um2) the block is at 15099 um2 before its switches, clock driver and wiring.
- XM5 and XM7 share a row but not a centroid (m = 3 and 6); they take their bias from bias_gen in another cell, so their match to XMN1 is not drawn either. The Monte Carlo of issue 10 sees this only through the models' mismatch, not through gradients.
- XMN1 and XMN2 of the beta multiplier are two rows (their sources differ), one above the other.
- A design file whose XM5 and XM7 differ in W or L, or whose pair count is odd, stops `make gds` with a message (`tests/test_blocks.py`); the generators do not yet draw those cases.
