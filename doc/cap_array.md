# cap_array: common-centroid cap_cmim arrays (cap_cc8, cap_cc4)

Generator `kascal/primitives/cap_array.py`; cells `kascal/cells/cap_cc8.py` (8 + 8) and
`kascal/cells/cap_cc4.py` (4 + 4); schematics `schematics/cap_cc8.spice`, `cap_cc4.spice`,
written apart from the layout. Bench `benches/cap_ratio.sp`. The block's array, cap_cc8_c3 (cap_cc8 with
C3 in its ring), is in doc/floorplan_cells.md.

## Layout

| item | cap_cc8 | cap_cc4 |
|---|---|---|
| matched units | C1 8, C2 8 | C1 4, C2 4 |
| core | 4 x 4 checkerboard | 2 x 4 checkerboard |
| dummy units (both plates on VSS) | 20 | 16 |
| unit MIM | 12 x 12 um (144 um2, design review R3) | same |
| pitch | 15 um (3 um MIM to MIM) | same |
| cell | 94.2 x 94.2 um, 8873.6 um2 | 6047.6 um2 |

- Placement: point-symmetric pairs about the core centre, so every capacitor's centroid is the core centre; an equal two-way split gives a checkerboard.
- Top plates (net `top`, the summing-node side): TopMetal1 bridges between neighbouring core units; one exit from the bridge across the centre gap of the lowest core row, down TopVia1, a Metal5 island, Via4 to a Metal4 wire to the lower edge.
- Bottom plates: a Via4 pair in each unit's lower Metal5 margin, a Metal4 stub and Via3 onto a Metal3 line of its capacitor under the row; Metal4 risers under the left dummy column to the ports.
- Shield (net `VSS`): Metal5 and TopMetal1 ring around the array, TopMetal2 strips over every column (each under Slt.c.TM2), tied down by TopVia2 on the ring and on every dummy's top plate. Each strip is cut in two over the middle gap between unit rows, so that no two strips run side by side for more than 50 um (TM2.bR); each half keeps its TopVia2 on the ring, and the shield still covers every MIM whole.
- Ports on Metal4 at the lower edge (`c1b`, `c2b`, `top`), `VSS` on Metal5; pins on datatype 2, labels on 25.

## Rules that shape it (IHP SG13G2 DRC, rule deck `sg13g2_maximal.drc`)

| rule | value | where it binds |
|---|---|---|
| MIM.b | 0.60 um MIM space | unit gap (3 um drawn) |
| MIM.c | 0.60 um Metal5 encloses MIM | bottom-plate margin holding the Via4 pair |
| MIM.e | 0.60 um TopMetal1 to MIM | bridge and island placement |
| MIM.g | 5625 um2 a device | largest unit the generator accepts |
| TM1.a, TM1.b | 1.64 um | bridge width, shield spacing |
| Slt.c.TM2 | 30 um | widest TopMetal2 strip without a slit |
| Slt.a.TM2 | 2.8 um | gap between TopMetal2 strips |
| TM2.b | 2.0 um | cut across each TopMetal2 strip |
| TM2.bR | 5.0 um beside a line over 5.0 um wide, over a run of more than 50 um | length of each strip's two pieces (45.9 um in cap_cc8, 30.9 um in cap_cc4); `make check-topmetal2` (doc/checks.md) |

## The bench

`benches/cap_ratio.sp` measures each capacitor of the extracted arrays from its bottom plate to
`top`, with every other net at AC ground, at one AC point, 1 MHz. Each array is placed twice,
one copy for C1 and one for C2, so that one point measures all four: the measured bottom plate
carries 1 V of AC, and the top plate sits on a source with no AC part, whose current is j w C.
Every net sits at VDD/2 in DC, as the block's plates sit near VCM.

| figure | what it is |
|---|---|
| `c1_ff`, `c2_ff` | C1 and C2 of cap_cc8, fF |
| `c1_cc4_ff`, `c2_cc4_ff` | C1 and C2 of cap_cc4, fF |
| `err_pct` | 100 (C2/C1 - 1) of cap_cc8, % (row cc8_ratio) |
| `err_pct_cc4` | 100 (C2/C1 - 1) of cap_cc4, % (row cc4_ratio) |

## Hand calculation against the bench

The kit's cap_cmim at cap_typ: 1.5 fF/um2 of area and 40 aF/um of perimeter (`kascal/kit.py`).
One 12 x 12 um unit: 144 x 1.5 + 48 x 0.040 = 217.92 fF.

| figure | hand (units only) | bench, extracted, tt_1v20 | difference |
|---|---|---|---|
| C1 of cap_cc8 | 1743.36 fF | 1753.78 fF | +0.60 % |
| C2 of cap_cc8 | 1743.36 fF | 1753.77 fF | +0.60 % |
| C1 of cap_cc4 | 871.68 fF | 876.82 fF | +0.59 % |
| C2 of cap_cc4 | 871.68 fF | 876.80 fF | +0.59 % |

The difference is the extracted wiring from each bottom-plate net to `top` (about 10.4 fF in
cap_cc8). `python3 -m kascal.checks.cap_hand` holds the bench within 3 % of the hand figure at
every `make test`, enough to catch a unit count, a unit size or a bench scale off by a factor of 2.

## Random mismatch: schematic against extracted array (design review R9)

The kit's cap_cmim (`capacitors_mod_mismatch.lib`) draws one mismatch an instance, with
sigma(C)/C = 1 %/sqrt(w l / um2) from that instance's own w and l; `m` multiplies the
capacitance and not the draws. Hand figures for 12 x 12 um units (0.0833 % a unit):

| schematic form | sigma(C2/C1), 8 + 8 | 4 + 4 |
|---|---|---|
| each unit its own m=1 instance: 0.0833 % x sqrt(2/N) | 0.0417 % | 0.0589 % |
| one `m=N` line a capacitor: 0.0833 % x sqrt(2) | 0.118 % | 0.118 % |

Each matched unit is its own m=1 instance in `schematics/cap_cc8.spice` and `cap_cc4.spice`
(the dummies stay one line); LVS merges them (`signoff run`, lvs: "17 devices and 4 ports match"
for cap_cc8). `python3 -m kascal.checks.cap_units schematics/*.spice` (in `make checks`) refuses
m > 1 on a cap_cmim whose plates are on two nets; `tests/test_cap_units.py` holds it, with an
m=8 copy of cap_cc8 that must fail.

Runs, 2026-12-22, tt_1v20, 300 samples each (signoff's seeds):
- M1: commit 89d827f, `signoff sim signoff/primitives.toml cap_ratio --corner tt_1v20 --samples 300 --schematic --out build/studies/cap_sigma/schematic`
- M2: commit 89d827f, the same without `--schematic`, `--out build/studies/cap_sigma/layout` (extracted array)
- M0: commit b382777 (one `m=8` and `m=4` line a capacitor), M1's command in a `git worktree` of b382777, `--out build/studies/cap_sigma/schematic_m8`

| figure | kit model (hand) | schematic, m=1 units (M1) | extracted (M2) | schematic, m=N lines (M0) |
|---|---|---|---|---|
| sigma(C2/C1) cap_cc8 | 0.0417 % | 0.0452 % | 0.0419 % | 0.121 % |
| sigma(C2/C1) cap_cc4 | 0.0589 % | 0.0638 % | 0.0593 % | 0.114 % |

- cap_cc8: schematic / extracted 1.079, schematic / kit model 1.084, extracted / kit model 1.005: within 10 %.
- cap_cc4: 1.076, 1.083 and 1.007.
- A sigma from 300 samples carries a standard error of 1/sqrt(2 x 299) = 4.1 %; the schematic's +8 % is about two of those.
- The views are not paired sample by sample (sample 1: -0.0042 % on the schematic, +0.0031 % extracted), so the two sigmas are two draws.
- Before R9 (M0) the schematic read 2.9 times the extracted array, as the one-draw hand figure says.

## Results

Run: commit c649f0a, `signoff run signoff/primitives.toml`, 2026-12-22, signoff 1.6c; SIGNOFF PASS.
The pex row is from commit c46e474, with each TopMetal2 strip in two pieces (`make gds`, then
`signoff run signoff/primitives.toml`, 2026-12-26; SIGNOFF PASS), where the ratio rows, drc and
lvs read as below.

| row | limit | worst | corner of the worst | tt_1v20 |
|---|---|---|---|---|
| cc8_ratio | +-0.05 % | -0.00097 % | ss_bcs_1v08 (the same value at all eight *_bcs_* corners) | -0.00087 % |
| cc4_ratio (own row) | +-0.05 % | -0.0026 % | ss_bcs_1v08 (the same value at all eight *_bcs_* corners) | -0.0023 % |

| check | cap_cc8 | cap_cc4 |
|---|---|---|
| drc | clean | clean |
| lvs | match (3 devices, 4 ports; at 89d827f, with each unit its own instance: 17 devices) | match (9 devices at 89d827f) |
| pex (`parasitics = "c"`) | wiring 257.9 fF | wiring 155.4 fF |

C1 at the capacitor corners: 1580.98 fF (cap_bcs), 1753.78 fF (tt), 1926.58 fF (cap_wcs);
the MOS corner and the supply do not move it (no MOS in the cell).

Faults planted by signoff on a copy (same run), both caught:

| fault | patch | caught by |
|---|---|---|
| cap_spacing_cut | `tests/faults/cap_spacing_cut.patch` (unit gap 0.5 um) | drc:cap_cc8, MIM.b, 60 markers |
| c2_unit_removed | `tests/faults/c2_unit_removed.patch` (one C2 unit left out) | lvs:cap_cc8, XC2 area 1152 against 1008 um2 (at 89d827f, with the units as instances: "XC2_1 is cap_cmim area=1152 in the schematic and area=1008 in the layout") |

Since issue 17 the patch of c2_unit_removed leaves a C2 unit out of cap_cc8_c3, the block's array, and lvs:cap_cc8_c3 catches it (doc/floorplan_cells.md); cap_cc8 is planted by cap_spacing_cut alone.

Run time of the whole configuration (drc, lvs, pex, 17 AC corners, two faults), commit
c649f0a, `time signoff run signoff/primitives.toml`, 2026-12-22: 13.6 s wall (31.2 s user) on
8 cores; 20.9 s wall with `taskset -c 0,1` (2 cores); both SIGNOFF PASS.
