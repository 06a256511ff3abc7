# The cells of the 0.02 mm2 floorplan: cap_cc8_c3 and ota_miller redrawn (issue 17)

Two cells that the block's layout (issue 19) places once, drawn for the floorplan of architecture
1.6 after design review R18: `cap_cc8_c3`, the 8 + 8 array of cap_cc8 with C3's eight units in
eight of its twenty ring places, and `ota_miller` packed to its ring.

Runs named here, on this machine (8 cores, signoff 1.6c):

| run | commit | command | date |
|---|---|---|---|
| F1 | 5806dab | `make gds`, then `signoff run signoff/primitives.toml` | 2026-12-25 |
| F2 | 5806dab | `signoff sim signoff/primitives.toml cap_ratio --corner tt_1v20 --samples 300 --schematic --out build/studies/cap_sigma/schematic` | 2026-12-25 |
| F3 | 5806dab | the same without `--schematic`, `--out build/studies/cap_sigma/layout` (extracted array) | 2026-12-25 |
| F4 | f41160e | `make gds netlist`, then `python3 benches/studies/floorplan_cells.py area` (`make floorplan-study`) | 2026-12-25 |
| F5 | c46e474 | `make gds`, then `signoff run signoff/primitives.toml`, each TopMetal2 strip in two pieces | 2026-12-26 |

The runs of the redrawn ota_miller (R1 to R6, attempts A1 to A3) are in doc/ota_layout.md, section
"Redrawn for the floorplan (issue 17)".

## cap_cc8_c3: the block's array

![cap_cc8_c3](img/cap_cc8_c3.png)

Picture: `python3 benches/studies/floorplan_cells.py picture` at 5806dab, in the kit's layer colours.

Generator `kascal/primitives/cap_array.py` (keyword `ring_units`), cell `kascal/cells/cap_cc8_c3.py`,
schematic `schematics/cap_cc8_c3.spice` (each C1, C2 and C3 unit its own m=1 instance, the twelve
dummies one line), symbol `schematics/cap_cc8_c3.sym`. Ports `top` (X), `c1b`, `c2b`, `c3t`, `c3b`
on Metal4 at the lower edge and `VSS` on the shield's Metal5, as cap_cc8's.

- The core is cap_cc8's: the same 4 x 4 checkerboard of 12 x 12 um units at 15 um pitch, the same
  bottom-plate lines and top-plate exit. With the ring option off, the generator writes cap_cc8 and
  cap_cc4 as before: `klayout.db.LayoutDiff` found the GDS of both at 5806dab equal to those of
  93649f4.
- C3 takes four pairs of neighbouring ring places, one pair a side: (0,1)-(0,2) at the bottom, its
  image (5,4)-(5,3) at the top, (1,0)-(2,0) on the left and its image (4,5)-(3,5) on the right
  (row, column of the 6 x 6 grid). Each pair's image through the centre is the opposite pair, so
  C3's centroid is the core's. No pair spans the bottom row's centre gap, where X leaves the array.
- Every C1 and C2 unit keeps a unit of the same shape on each side. C3 faces the core along eight
  unit sides: four of C1 (two corner units, two sides each) and four of C2 (four units, one side
  each). `check_ring` refuses a placement off the centroid or facing the two unequally.
- C3's top plates: a TopMetal1 bridge in each pair, down in the pair's gap through TopVia1, Via4
  and Via3 to a Metal3 track round the array. Its bottom plates: a Via4 pair in each unit's outer
  Metal5 margin and a Metal4 stub out to a Metal2 track. Both tracks run under the shield's Metal5
  frame, and both are open across the bottom centre, so neither crosses X's exit.
- The ring places of C3 get no TopVia2 to the TopMetal2 shield; the twelve dummies keep theirs. The
  Metal5 frame stands 0.6 um back from C3's bottom plates (M5.f: the space beside Metal5 wider than
  5 um over a 10 um run; 0.4 um failed it in a DRC trial before 5806dab, not kept as a run).
- Outline 94.2 x 94.2 um, 8873.6 um2: cap_cc8's. C3 costs no area.

### Sign-off (F1)

SIGNOFF PASS for `signoff/primitives.toml`, cap_cc8_c3 among its ten cells. F5 (SIGNOFF PASS)
gives the pex row; it reads as F1 for the other rows and figures of this section.

| check | cap_cc8_c3 | cap_cc8 (same run) |
|---|---|---|
| drc | no violation | no violation |
| lvs | 25 devices and 6 ports match | 17 devices and 4 ports match |
| pex (`parasitics = "c"`, F5) | 400.2 fF of wiring | 257.9 fF |
| area | 8873.6 um2 | 8873.6 um2 |

| row | limit | worst | where | at tt_1v20 |
|---|---|---|---|---|
| cc8_c3_ratio (own row) | +-0.05 % | -0.00097 % | ss_bcs_1v08 (the same at all eight *_bcs_* corners) | -0.00087 % |
| cc8_ratio (cap_cc8) | +-0.05 % | -0.00097 % | ss_bcs_1v08 | -0.00087 % |

The two arrays read the same C2/C1 to five digits: C3's wiring lies outside the matched units' and
does not reach their bottom-plate lines.

Printed by the same bench (`benches/cap_ratio.sp`) beside the row, F1:

| figure | cap bcs (ss_bcs_1v08) | tt_1v20 | cap wcs (ss_wcs_1v08) |
|---|---|---|---|
| C1 `c1_cc8_c3_ff` | 1580.98 fF | 1753.78 fF | 1926.58 fF |
| C3 `c3_cc8_c3_ff` | 1589.73 fF | 1762.53 fF | 1935.33 fF |
| C3/C1 `c3_per_c1_cc8_c3` | 1.00553 | 1.00499 | 1.00454 |
| X to C3's top plate `top_c3t_af` | 3774.69 aF | 3774.69 aF | 3774.69 aF |
| X to C3's bottom plate `top_c3b_af` | 689.41 aF | 689.41 aF | 689.41 aF |

C3 is C1 plus 8.8 fF of the tracks round the array, so C3 >= C1 holds as architecture 1.5 asks.
The coupling to X is wiring, which the kit's corner cards do not scale. `kascal.checks.cap_hand`
holds C1, C2 and C3 of cap_cc8_c3 within 3 % of the hand figure (8 x 217.92 = 1743.36 fF; the
bench reads +0.60 %, +0.60 % and +1.10 %). The fault `c2_unit_removed` now leaves a C2 unit out of
this cell: F1 caught it by lvs:cap_cc8_c3, "XC2_1 is cap_cmim area=1152 in the schematic and
area=1008 in the layout".

### C3's plates and the charge on X

X floats from the moment its switch opens (the end of RST or P2) to the read of dV_k at the end
of P1; a plate coupled to X by C_p that moves by dV in that time puts C_p dV on X, and it comes
out at OUT as C_p dV / C1 (architecture 1.5). Hand bound, from the circuit of architecture 1.3:

- c3b (the block's c3l) holds HOLD = V_CM + dV_(k-1) in P2 and follows OUT in RST and P1, so it
  moves by dV_k - dV_(k-1): at most (1 - theta) V_IN = 1.5 mV at theta = 0.995 (architecture 1.1,
  closed form), and nearly 0 at theta = 1. In the first cycle it moves from A1's auto-zeroed output, V_CM + V_os1, to
  V_CM + dV_1; V_os1 is -2.83 mV mean and 1.04 mV sigma at ss_wcs_1v08 (doc/ota_sizing.md, S6),
  so 6 mV bounds it.
- c3t (s2) is A2's summing node, in unity gain in P1 and closed through C3 in P2; between the two
  it moves by A2's input error, (|dV| + |V_os2|) / A2. With |dV| <= 14.7 mV (dV_10 at theta = 0.995,
  0.0489 x 0.3 V by the closed form), |V_os2| <= 6 mV as V_os1, and A2 at ota_gain's limit of
  60 dB, that is at most 21 uV.

| plate | C_p to X (F1) | largest move | charge a cycle | at OUT, C1 at cap bcs (1581 fF) | share of the 0.2 mV line of X's switch |
|---|---|---|---|---|---|
| c3b | 0.689 fF | 1.5 mV (6 mV in cycle 1) | 1.03 aC (4.1 aC) | 0.65 uV (2.6 uV) | 0.3 % (1.3 %) |
| c3t | 3.775 fF | 21 uV | 0.079 aC | 0.050 uV | 0.03 % |

Over ten cycles at theta = 0.995 that is at most 2.6 + 9 x 0.65 + 10 x 0.05 = 9.0 uV against the
7.5 mV of ratio_error: 0.12 %. The coupling to c3t is the larger capacitance, but s2 barely moves. These
figures are a hand bound and were not simulated: the change they predict is well under what the
ratio bench resolves. The block's extracted ratio bench (issue 19) carries both couplings in full.

### Random mismatch (F2, F3)

sigma(C2/C1) at tt_1v20 over 300 samples, signoff's seeds; the kit's model gives
0.0833 % x sqrt(2/8) = 0.0417 % (doc/cap_array.md).

| array | schematic, m=1 units (F2) | extracted (F3) | doc/cap_array.md run M2, extracted |
|---|---|---|---|
| cap_cc8_c3 | 0.0399 % | 0.0410 % | - |
| cap_cc8 | 0.0452 % | 0.0419 % | 0.0419 % |

A sigma from 300 samples carries a standard error of 4.1 %; every figure lies within two of those
of the kit's 0.0417 %. The same seeds draw the same C1 and C2 of cap_cc8 as run M2 did. sigma(C3/C1)
is 0.0412 % extracted.

## ota_miller redrawn within 2750 um2

![ota_miller](img/ota_miller.png)

Picture: `python3 benches/studies/ota_layout.py picture` at f41160e.

The same devices and sizes (design/ota_miller.yaml, study S6), pins and rings, in three bands packed to
the outer ring: XM5/XM7 and XM8 at the bottom, the pair in its own ring above them, and the PMOS well on
top with the load and XM6 side by side. Cc stands right of a five-track channel, and Rz lies in the
corner above Cc that was empty. The floorplan, the gaps at their rule values and the three attempts
are in doc/ota_layout.md.

| | before (doc/ota_sizing.md run Z1) | redrawn (doc/ota_layout.md run R1) |
|---|---|---|
| outline | 73.8 x 55.15 um | 67.05 x 35.46 um |
| area | 4070.1 um2 | 2377.6 um2, under the 2750 um2 of architecture 1.6 |
| drc, lvs, pex | PASS | PASS (14 devices and 7 ports match; 129.9 fF of wiring against 146.4 fF) |
| rings (`make check-rings`) | PASS | PASS |
| cc_quarter | caught by spec:ota_pm | caught by spec:ota_pm (24.37 deg at ff_bcs_1v32) |
| ota_ring_deleted | caught by make check-rings | caught by make check-rings |

Each OTA row's least figure over the 17 corners, extracted, in the layout variant:

| row | limit | before (Z1) | redrawn (R1) |
|---|---|---|---|
| ota_gain | >= 60 dB | 65.68 dB (fs_bcs_1v08) | 65.68 dB (fs_bcs_1v08) |
| ota_ugf | >= 20 MHz | 27.19 MHz (ss_wcs_1v08) | 27.17 MHz (ss_wcs_1v08) |
| ota_pm | >= 55 deg | 67.33 deg (ff_bcs_1v32) | 67.52 deg (ff_bcs_1v32) |
| az_pm | >= 45 deg | 67.44 deg (ff_bcs_1v08) | 67.35 deg (ff_bcs_1v08) |
| psrr | >= 40 dB | 53.01 dB (ff_bcs_1v08) | 53.01 dB (ff_bcs_1v08) |
| loop_pm | >= 45 deg | 86.99 deg (ss_bcs_1v08) | 86.88 deg (ss_bcs_1v08) |
| bias_settle | <= 10 us | 0.306 us (ss_wcs_1v08) | 0.306 us (ss_wcs_1v08 and ss_bcs_1v08) |

The least UGF is 0.02 MHz under the cell before; the first packing (attempt A1) had lost 0.19 MHz to
the wiring between o1 and o1n, and attempt A2 drew those two nets apart.

## The floorplan's parts from their GDS

Bounding boxes from the GDS (F4), against the table of architecture 1.6. The block's instances are
those of its schematic (`build/netlist/mismatch_amp.spice`), with cap_cc8_c3 in place of cap_cc8 and
C3's eight units.

| part | 1.6, as signed off at 2fc21fe | 1.6, budget for 0.02 mm2 | from the GDS (F4) |
|---|---|---|---|
| C1, C2 and the dummy ring | 8874 | 8874 | 8873.6 (cap_cc8_c3, 94.2 x 94.2 um) |
| C3 (8 units) | about 3000 as its own array | 0 | 0: in cap_cc8_c3's ring |
| A1, A2 | 7210 | 5500 | 4755.2 (two ota_miller of 67.05 x 35.46 um) |
| bias_gen | 1182 | 1182 | 1469.9 (29.7 x 49.49 um, study S6's sizes) |
| switches, clock driver | about 2300 | 2300 | 1294.4 drawn: tg_12_30 196.6, eight tg_4_10 of 137.2; phase_drv, CA and MDECAP not drawn |
| wiring and the block's ring | - | 2000 | not drawn |
| sum | about 22500 before wiring | 19856 | 16393.1 drawn |

- The OTAs come 744.8 um2 under their line, which covers bias_gen's 287.9 um2 over its own (S6 grew
  it). The two lines together are 457 um2 under budget.
- The switches' line has 1005.6 um2 left for phase_drv, CA (one 11.5 x 11.5 um cap_cmim, about 160 um2
  with its Metal5 margin) and MDECAP (160 um2 of gate before its diffusion and ring).
- Under the stretch row's 20000 um2, 3606.9 um2 are left for those three parts, the block's wiring and
  its ring. The block's figure is the stretch row's (issue 19); the row stays in `signoff/pending`.
