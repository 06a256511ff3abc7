# tgate: transmission-gate switches with half-size dummies (tg_4_10, tg_12_30, tg_min)

Generator `kascal/primitives/tgate.py`; cells `kascal/cells/tg_*.py`; schematics
`schematics/tg_*.spice` (ports `a b clk clkb dn dp VDD VSS`; b faces the summing node and
carries the dummies; in the block dn is driven by clkb and dp by clk). Benches
`benches/tg_ron.sp`, `benches/tg_inject.sp`, `benches/tg_inject_skew.sp`.

tg_12_30 replaced tg_8_20 as the switch on X: tg_8_20 read 957 ohm at VCM, ss_wcs_1v08 (run A of commit 178f084), above the 758 ohm of architecture 1.3's rule.

The injection rows here hold each cell with an ideal source on a. In the block the X switch's a side
is A1's output, and its half-size dummy cancels its charge there only with CA, 0.2 pF on that
output (doc/x_switch.md, row x_switch_charge); the cell and its rows are unchanged.

## Cells

| cell | NMOS (a-b) | PMOS (a-b) | dummies on b (N, P) | L | cell (GDS bbox) | role (schematic header) |
|---|---|---|---|---|---|---|
| tg_4_10 | 2 x 2 um = 4 um | 2 x 5 um = 10 um | 1 x 2 um, 1 x 5 um | 0.13 um | 7.07 x 19.41 um | the block's switch |
| tg_12_30 | 6 x 2 um = 12 um | 6 x 5 um = 30 um | 3 x 2 um = 6 um, 3 x 5 um = 15 um | 0.13 um | 10.13 x 19.41 um | switch on X (design review R2) |
| tg_min | 2 x 0.3 um = 0.6 um | 2 x 0.3 um = 0.6 um | 0.3 um, 0.3 um | 0.13 um | 7.07 x 13.01 um | smallest with a half-size dummy |

Bounding boxes: `build/gds/*.gds` from `make gds` at 486d1bc, read with klayout.db; a fresh build of
a `git archive` export of 486d1bc is geometrically identical (LayoutDiff). The extracted tg_12_30 of
run A has 6 + 3 NMOS and 6 + 3 PMOS fingers.

## The benches

Each bench holds the cells it measures side by side. tg_ron closes every switch and reads R_on at
VCM, then over a sweep of the common level Vc (set-up under R_on, run A). tg_inject holds each cell
twice, each copy with its own 1.2 pF on b: once with the dummy driven as in the block, and once with
the dummy idle, which still loads b with its junctions and overlaps but moves no charge (set-up
under Injected charge, run B). tg_inject_skew repeats tg_inject's driven copies of tg_4_10 and
tg_12_30 with clkb's edge 20 ps after clk's and 20 ps before it. CELL stands for 4_10, 12_30 or min.

| figure | what it is |
|---|---|
| `ron_vcm_CELL` | R_on at Vc = VCM, ohm (tg_ron) |
| `ron_max_CELL` | the largest R_on for Vc from 0.35 to 1.0 V, ohm (tg_ron) |
| `vc_ronmax_CELL` | the Vc where ron_max_CELL falls, V (tg_ron) |
| `inj_mv_CELL`, `inj_fc_CELL` | dV on b, mV, and q = 1.2 pF x dV, fC, dummy driven (tg_inject) |
| `inj_nodummy_mv_CELL`, `inj_nodummy_fc_CELL` | the same with the dummy idle (tg_inject) |
| `inj_fc_CELL_late20`, `inj_fc_CELL_early20` | q with clkb 20 ps late and 20 ps early, fC, for 4_10 and 12_30 (tg_inject_skew) |

## Runs

All runs on 2026-12-22, ngspice 45, 27 C, commit 486d1bc unless the row says otherwise. Runs A and B
are `signoff sim` runs (the tool prints "Not a sign-off"), on the Magic R and C extracted netlists
(`parasitics = "rc"`) of `make gds`.

| run | commit | command, time (UTC) | deck and log |
|---|---|---|---|
| A | 486d1bc | `make gds && signoff sim signoff/primitives.toml tg_ron` (17 corners), 21:52 | build/signoff/primitives.sim.tg_ron/spec/tg_ron/CORNER/run.sp, run.log |
| B | 486d1bc | `signoff sim signoff/primitives.toml tg_inject` (17 corners), after A finished, 21:53 | build/signoff/primitives.sim.tg_inject/spec/tg_inject/CORNER/run.sp, run.log |
| C | 486d1bc; again at 89d827f | `signoff sim signoff/primitives.toml tg_ron tg_inject --corner tt_1v20 --schematic --out build/studies/tg_schematic` (first made in a scratch export of 486d1bc, 22:03; made again at 89d827f, 23:11, with the same figures) | build/studies/tg_schematic/spec/tg_*/tt_1v20/; schematic netlists: no wiring, pre_layout=1 overlaps |
| D | 486d1bc; again at eda2994 | `python3 benches/studies/tg_studies.py sens` (eda2994, 23:13, in `make studies`): `signoff sim ... tg_inject` at five corners, then each deck run again with the edge time or clkb's edge edited; the unedited deck must give signoff's figures again (first made by a scratch script at 486d1bc, 21:57; the same figures to the 3 or 4 digits printed) | build/studies/tg/sens/spec/tg_inject/CORNER/VARIANT/run.sp, run.log |
| D0 | 178f084 | the same study for tg_8_20, by a scratch script, 21:44 | can no longer be made from the project: tg_8_20 and that script are not in it; its one figure below is marked so |
| E | none (models only); scripts at eda2994 | `python3 benches/studies/tg_studies.py hand` (eda2994, 23:13, in `make studies`): `benches/studies/tg_hand_tt_1v20.sp` (mos_tt, tg_4_10's fingers) and `tg_hand_ss_1v08.sp` (mos_ss at VDD 1.08 V, tg_12_30's fingers), both including `tg_hand_op.inc`, with the kit's .spiceinit (first made by scratch decks; kp, V_T and V_OV the same; the R from the devices' g_ds 0.7 and 1.0 % lower, see the hand tables) | build/studies/tg/hand/*.log |
| F | 486d1bc; again at eda2994 | `python3 benches/studies/tg_studies.py fine` (eda2994, 23:14, in `make studies`): run A's ss_wcs_1v08 deck with 0.5 mV steps in Vc (same figures as the first, scratch, run) | build/studies/tg/fine/spec/tg_ron/ss_wcs_1v08/fine/ |
| G | 486d1bc; again at eda2994 | `python3 benches/studies/tg_studies.py fault` (eda2994, 23:14, in `make studies`; the same figures as the first, scratch, run): `signoff sim ... tg_inject` (17 corners) in a `git archive` copy of HEAD with tests/faults/tg_dummy_full_size.patch applied and its own `make gds` | build/studies/tg/fault/copy/build/sim/spec/tg_inject/ |

Each wcs corner printed exactly the figures of its bcs twin (runs A and B, every figure, compared
line by line): the cells hold no rppd or cmim, and the extracted wiring does not follow the res/cap
corner. The tables list the 9 distinct results; "wcs/bcs" stands for both.

## R_on (run A), ohm

Switch closed (clk = VDD, clkb = 0, dummies off), a and b at Vc +- 0.5 mV, R_on = 1 mV / I,
cell wiring included. "max" is the largest R_on for Vc from 0.35 to 1.0 V (5 mV steps), with
the Vc where it falls.

| corner | tg_4_10 at VCM | tg_4_10 max (Vc) | tg_12_30 at VCM | tg_12_30 max (Vc) | tg_min at VCM | tg_min max (Vc) |
|---|---|---|---|---|---|---|
| tt_1v20 | 977 | 1068 (0.595 V) | 337 | 364 (0.595 V) | 14820 | 14878 (0.640 V) |
| ss_wcs/bcs_1v08 | **1889** | **6650** (0.535 V) | **647** | **2225** (0.535 V) | **37970** | **133841** (0.550 V) |
| ss_wcs/bcs_1v32 | 1145 | 1154 (0.665 V) | 390 | 393 (0.665 V) | 15746 | 18357 (0.700 V) |
| ff_wcs/bcs_1v08 | 692 | 978 (0.525 V) | 246 | 334 (0.525 V) | 10123 | 11887 (0.580 V) |
| ff_wcs/bcs_1v32 | 433 | 434 (0.660 V) | 153 | 153 (0.675 V) | 4496 | 5229 (0.765 V) |
| sf_wcs/bcs_1v08 | 869 | 1997 (0.505 V) | 306 | 674 (0.505 V) | 13891 | 29384 (0.530 V) |
| sf_wcs/bcs_1v32 | 640 | 642 (0.635 V) | 222 | 222 (0.640 V) | 8185 | 8655 (0.700 V) |
| fs_wcs/bcs_1v08 | 1342 | 2179 (0.555 V) | 463 | 734 (0.555 V) | 23745 | 31240 (0.595 V) |
| fs_wcs/bcs_1v32 | 662 | 679 (0.695 V) | 229 | 235 (0.700 V) | 6896 | 9049 (0.765 V) |

- Worst is ss_*_1v08 for every figure (bold).
- 0.5 mV steps at ss_wcs_1v08 (run F) read the maximum 0.1 % higher: tg_12_30 2227 ohm and tg_4_10 6656 ohm at 0.537 V, tg_min 133967 ohm at 0.5515 V.
- At 1.08 V the peak of tg_4_10 and tg_12_30 lies below VCM (0.505 to 0.555 V): the PMOS half carries VCM, and the NMOS half is off there at ss (V_GS - V_T = -0.131 V, run E).
- Schematic netlist, tt_1v20 (run C): 949, 316 and 14784 ohm at VCM; the extracted cells (run A) read 28, 21 and 36 ohm more.

## Injected charge (run B)

a on an ideal source at VCM = 0.65 V, b on 1.2 pF to ground, settled through the closed
switch; clk falls and clkb rises together in 200 ps; dV read 20 ns after the edge against the
operating point. Sign: dV > 0 is positive charge onto b; q = 1.2 pF x dV. "dummy" = dn
follows clkb, dp follows clk; "none" = dn at 0, dp at VDD. Bold: largest magnitude in the column.

| corner | tg_4_10 dummy, fC (mV) | tg_4_10 none, fC (mV) | tg_12_30 dummy | tg_12_30 none | tg_min dummy | tg_min none |
|---|---|---|---|---|---|---|
| tt_1v20 | -0.0081 (-0.0068) | +2.038 (+1.698) | -0.0051 (-0.0042) | +5.926 (+4.938) | +0.0000 (+0.0000) | -0.094 (-0.078) |
| ss_wcs/bcs_1v08 | -0.0087 (-0.0072) | +1.805 (+1.504) | -0.0099 (-0.0083) | +5.248 (+4.374) | +0.0000 (+0.0000) | -0.080 (-0.066) |
| ss_wcs/bcs_1v32 | -0.0132 (-0.0110) | +2.002 (+1.668) | -0.0241 (-0.0201) | +5.830 (+4.858) | -0.0000 (-0.0000) | -0.115 (-0.096) |
| ff_wcs/bcs_1v08 | -0.0021 (-0.0018) | +2.057 (+1.714) | +0.0130 (+0.0108) | +5.953 (+4.960) | +0.0000 (+0.0000) | -0.073 (-0.061) |
| ff_wcs/bcs_1v32 | -0.0114 (-0.0095) | +2.181 (+1.818) | -0.0200 (-0.0167) | +6.335 (+5.279) | **-0.0001** (-0.0001) | -0.124 (-0.103) |
| sf_wcs/bcs_1v08 | -0.0041 (-0.0034) | +2.036 (+1.697) | +0.0068 (+0.0056) | +5.901 (+4.918) | +0.0000 (+0.0000) | -0.068 (-0.057) |
| sf_wcs/bcs_1v32 | -0.0100 (-0.0083) | **+2.225** (+1.854) | -0.0112 (-0.0093) | **+6.472** (+5.393) | -0.0000 (-0.0000) | -0.106 (-0.088) |
| fs_wcs/bcs_1v08 | -0.0075 (-0.0062) | +1.823 (+1.519) | -0.0050 (-0.0041) | +5.299 (+4.416) | +0.0000 (+0.0000) | -0.085 (-0.071) |
| fs_wcs/bcs_1v32 | **-0.0147** (-0.0122) | +1.957 (+1.630) | **-0.0317** (-0.0264) | +5.696 (+4.747) | -0.0001 (-0.0001) | **-0.132** (-0.110) |

- The driven dummy takes out 99.25 to 99.90 % of the charge of tg_4_10 and 99.44 to 99.91 % of tg_12_30's, at every corner (run B, dummy against none).
- tg_min's charge with the dummy driven is at most 1.0e-4 fC in magnitude (ff_wcs_1v32; 1.0e-5 fC at tt, run B).
- Schematic netlist, tt_1v20 (run C): without dummy +3.20 fC (tg_4_10) and +9.24 fC (tg_12_30), 1.57 and 1.56 times the extracted figures; with dummy -0.0018 and -0.0141 fC.
- The extracted devices carry pre_layout=0, which shortens the model's overlap (LOV) by 8.85 to 9 nm on the understanding that extraction adds the gate-to-contact capacitance; in tg_4_10 Magic added about 0.1 fF between clkb and b where the model dropped about 1.6 fF (run 178f084, tg_4_10, not repeated). Which of the two no-dummy figures silicon follows is not settled here.
- Numerics (run 178f084, tg_4_10 at tt, not repeated): reltol 1e-6, abstol 1e-15, vntol 1e-9 moved the figure by 0.00005 mV; b drifts by less than 0.0002 mV from 5 to 42 ns (off-state leakage).

### Edge time and clk/clkb skew (run D, extracted, fC, dummy driven)

Only `.param tedge` and the clkb edge are edited; clk falls at 2 ns as in the bench, and b is read
at 22.2 ns as in the bench (19.2 ns after a 1 ns edge). The 200 ps column repeats run B.

| corner | cell | 100 ps | 200 ps (bench) | 1 ns | clkb 20 ps late | clkb 50 ps late | clkb 50 ps early |
|---|---|---|---|---|---|---|---|
| tt_1v20 | tg_4_10 | -0.0077 | -0.0081 | -0.0103 | +0.0076 | +0.0463 | -0.0260 |
| tt_1v20 | tg_12_30 | -0.0019 | -0.0051 | -0.0275 | +0.114 | +0.403 | -0.144 |
| ss_wcs_1v08 | tg_4_10 | -0.0085 | -0.0087 | -0.0084 | -0.0006 | +0.0204 | -0.0117 |
| ss_wcs_1v08 | tg_12_30 | -0.0086 | -0.0099 | -0.0159 | +0.0514 | +0.212 | -0.0341 |
| ff_wcs_1v32 | tg_4_10 | -0.0103 | -0.0114 | -0.0186 | +0.0229 | +0.0876 | **-0.112** |
| ff_wcs_1v32 | tg_12_30 | -0.0121 | -0.0200 | -0.0749 | +0.235 | **+0.706** | **-0.762** |
| fs_wcs_1v32 | tg_4_10 | -0.0145 | -0.0147 | -0.0158 | +0.0015 | +0.0292 | -0.0838 |
| fs_wcs_1v32 | tg_12_30 | -0.0300 | -0.0317 | -0.0440 | +0.0914 | +0.302 | -0.553 |
| sf_wcs_1v32 | tg_4_10 | -0.0095 | -0.0100 | -0.0139 | +0.0119 | +0.0602 | -0.0605 |
| sf_wcs_1v32 | tg_12_30 | -0.0072 | -0.0112 | -0.0427 | +0.153 | +0.511 | -0.398 |

- Edge time from 100 ps to 1 ns moves the figure by at most 0.063 fC (tg_12_30, ff_wcs_1v32); tg_4_10 by at most 0.008 fC.
- The split parameter B = V_OV sqrt(beta / (U C)) (U the gate slew, C = 1.2 pF) is 0.14 at 200 ps and 0.31 at 1 ns for tg_4_10's PMOS at tt (beta 6.95 mA/V2, V_OV 0.141 V, run E), and 0.24 and 0.54 for tg_12_30's (beta 20.9 mA/V2): below 1, so the channel charge splits about evenly, the case the half-size dummy is drawn for. 200 ps stands for an inverter of the clock driver into these gate loads.
- Skew between clk and clkb moves tg_12_30's figure by up to 0.76 fC (ff_wcs_1v32, clkb 50 ps early: -0.762 fC; +0.706 fC with clkb 50 ps late): past row tg_x_inject's 0.31 fC (design review R12) at ff, fs and sf_wcs_1v32 and at tt_1v20 (+0.403 fC late). With 20 ps late it stays within 0.235 fC at the five corners; 20 ps early is row tg_x_inject_early20 (-0.280 fC, below).
- tg_4_10 moves by up to 0.112 fC (ff_wcs_1v32, clkb 50 ps early), inside row tg_a2_inject's 0.157 fC (design review R12).
- The dummy cancels only when it switches with the main device; the bench's aligned edges are close to the best case.
- Run D0 (tg_8_20, 178f084; can no longer be made from the project) read up to 0.376 fC at the same point (ff_wcs_1v32, clkb 50 ps early), and tg_4_10 within 0.0003 fC of run D; tg_12_30 reads twice tg_8_20's figure.

### Skew held by rows (bench tg_inject_skew)

Run H: commit 07079e1 (bench benches/tg_inject_skew.sp, run on the same file before it was committed), `signoff sim signoff/primitives.toml tg_inject_skew`,
2026-12-22, 17 corners, extracted, dummies driven, clkb 20 ps late and 20 ps early against clk.

| row | bound until 89d827f | bound from 89d827f (R12) | worst | corner |
|---|---|---|---|---|
| tg_x_inject_late20 (tg_12_30) | +-0.70 fC | +-0.31 fC | +0.235 fC | ff_wcs_1v32 |
| tg_x_inject_early20 (tg_12_30) | +-0.70 fC | +-0.31 fC | -0.280 fC | ff_wcs_1v32 |
| tg_a2_inject_late20 (tg_4_10) | +-0.175 fC | +-0.157 fC | +0.026 fC | ff_wcs_1v08 |
| tg_a2_inject_early20 (tg_4_10) | +-0.175 fC | +-0.157 fC | -0.046 fC | ff_wcs_1v32 |

- These rows state what phase_drv must hold at each switch: clk/clkb skew within 20 ps.
- The worst figures are run H's; run P (`signoff run`, eda2994, below) gives the same four at the same corners.
- Run D's 50 ps case breaks tg_x_inject's bound; 20 ps leaves 1.1x room on X (0.280 of 0.31 fC, clkb early at ff_wcs_1v32), 2.5x under the old 0.70 fC.
- On A2's summing node 20 ps leaves 3.4x room (0.046 of 0.157 fC).

## Hand calculations (run E)

Single devices at the cell's finger size, 27 C. kp from a deep-triode point with the
source on its rail and |V_GS| = 0.8 V (kp = g_ds / ((W/L) (V_GS - V_T))); V_T at the switch's
own bias (source at VCM, body on its rail), as the model reports it (`vth`).

The two decks set the MOS corner, VDD and nf, the fingers a side (2 for tg_4_10, 6 for tg_12_30), and
include `tg_hand_op.inc`. It holds one finger of each device as the schematic draws it (NMOS 2 um,
PMOS 5 um, L 0.13 um) at two biases. The kp point has V_DS 1 mV. At the switch's own bias the gate
and body sit on their rails, the source at VCM = 0.65 V and the drain 1 mV from it. A figure of the
whole switch is nf times one finger's. `tg_studies.py hand` prints each figure with the deck's corner
appended (kp_n_ua_tt_1v20).

| figure | what it is |
|---|---|
| kp_n_ua, kp_p_ua | kp of each device from the deep-triode point (uA/V2) |
| vth_n, vth_p | abs(V_T) at the switch's bias (V) |
| vov_n, vov_p | V_GS - V_T at VCM, NMOS with its gate at VDD, PMOS with its gate at 0 (V) |
| gds_n_us, gds_p_us | g_ds of the switch's NMOS and PMOS half, nf fingers each, at its bias (uS) |
| r_gds_ohm | R_on from the two halves' g_ds, 1 / (g_ds,N + g_ds,P) |
| r_hand_n_ohm, r_hand_p_ohm | 1 / (kp W/L V_OV) of each half, W the whole half's |

tg_4_10, mos_tt, VDD 1.2 V:

| quantity | NMOS | PMOS |
|---|---|---|
| kp (|V_GS| = 0.8 V, V_SB = 0) | 240 uA/V2 | 90.4 uA/V2 |
| V_T at VCM, VDD 1.2 V | 0.514 V | 0.509 V |
| V_OV = V_GS - V_T at VCM | 0.036 V | 0.141 V |
| R = 1 / (kp W/L V_OV), W/L = 4/0.13 and 10/0.13 | 3.78 kOhm | 1.02 kOhm |
| Cox = 3.9 eps0 / TOXO (`sg13g2_moslv_parm.lib`, TOXO 2.2404 nm N, 1.9704 nm P, EPSROXO 3.9) | 15.4 fF/um2 | 17.5 fF/um2 |
| half the channel charge, W L Cox V_OV / 2 | -0.144 fC | +1.60 fC |
| overlap on b, W LOV Cox (LOV 20.4 nm N, 16.4 nm P with pre_layout=0, same file) | 1.26 fF | 2.87 fF |
| feed-through after turn-off, C_ov x swing (1.164 V N, 1.059 V P) | -1.47 fC | +3.04 fC |

tg_12_30, mos_ss, VDD 1.08 V (ss_wcs_1v08), 6 fingers each:

| quantity | NMOS | PMOS |
|---|---|---|
| kp (|V_GS| = 0.8 V, V_SB = 0) | 228 uA/V2 | 83.6 uA/V2 |
| V_T at VCM, VDD 1.08 V | 0.561 V | 0.559 V |
| V_OV = V_GS - V_T at VCM | -0.131 V (off) | 0.091 V |
| g_ds at the switch's bias | 6.29 uS | 1.616 mS |

| figure | hand | bench (run) | hand / bench |
|---|---|---|---|
| R_on tg_4_10 at VCM, tt_1v20 | 805 ohm (3.78k // 1.02k) | 977 ohm (A) | 0.82 |
| same, the two devices' own g_ds at that bias (run E) | 952 ohm | 977 ohm (A) | 0.97 |
| R_on tg_12_30 at VCM, ss_wcs_1v08: 1 / (kp_P W/L V_OV,P), W/L = 30/0.13, kp_P 83.6 uA/V2, V_OV,P 0.091 V, NMOS off | 570 ohm | 647 ohm (A) | 0.88 |
| same, the two devices' own g_ds at that bias (run E) | 617 ohm | 647 ohm (A) | 0.95 |
| q tg_4_10 without dummy, channel only | +1.46 fC | +2.04 fC (B) | 0.72 |
| q tg_4_10 without dummy, channel + overlap, extracted overlaps | +3.04 fC | +2.04 fC (B) | 1.49 |
| q tg_4_10 without dummy, channel + overlap, pre_layout=1 overlaps (LOV 29.4 / 25.3 nm) | +4.04 fC | +3.20 fC (C) | 1.26 |
| q tg_4_10 with dummy | 0 (half-size dummy, even split) | -0.008 fC (B) | |

- The same hand formula gave tg_8_20 856 ohm against its 957 ohm (run 178f084; can no longer be made from the project), 0.89.
- Of tg_12_30's 77 ohm between hand and bench, 47 ohm lie between the formula (kp taken at |V_GS| = 0.8 V) and the devices' own g_ds at the switch's bias, 30 ohm between that and the extracted cell; at tt the schematic reads 21 ohm less than the extracted tg_12_30 (run C).
- Charge: hand and bench agree within a factor 1.5 and in sign: PMOS charge and clkb's feed-through dominate at VCM = 0.65 V, because the NMOS half is within 36 mV of its threshold there (tt).

## Rows (signoff/primitives.toml), runs A and B, 17 corners

Run P: commit eda2994 (working tree differing only in doc/), `signoff run signoff/primitives.toml`, 2026-12-22 23:15, SIGNOFF PASS: the same worst figures at the same corners as runs A, B and H, under the bounds of design review R12.


- tg_x_ron: ron_vcm_12_30 <= 758 ohm; worst 646.67 ohm at ss_wcs_1v08 (ss_bcs_1v08 the same); met, 15 % margin.
- tg_plate_ron: ron_max_4_10 <= 21000 ohm; worst 6649.6 ohm at ss_wcs_1v08 (Vc 0.535 V; ss_bcs_1v08 the same); met.
- tg_x_inject: inj_fc_12_30 within +-0.31 fC (+-0.70 fC until 89d827f); worst -0.0317 fC at fs_wcs_1v32 (fs_bcs_1v32 the same); met.
- tg_a2_inject: inj_fc_4_10 within +-0.157 fC (+-0.175 fC until 89d827f); worst -0.0147 fC at fs_wcs_1v32 (fs_bcs_1v32 the same); met.
- Fault tg_dummy_full_size (run G): inj_fc_12_30 -5.11 to -6.27 fC, worst at sf_wcs_1v32, outside tg_x_inject at all 17 corners (tg_a2_inject also missed: -2.22 fC); run G is `signoff sim` on a patched copy, not the fault check of `signoff run`.

## Against the budget

| need (architecture) | as charge | cell | measured, worst corner | meets |
|---|---|---|---|---|
| injection on X <= 0.2 mV a cycle (1.5, first line): the charge left on X comes out at OUT as q/C1 in phase 1 (design review R12), C1 at cap bcs 1570.6 fF | abs(q) <= 0.31 fC | tg_12_30, dummy driven | 0.032 fC, fs_*_1v32 (B) | yes, aligned edges; no with 50 ps skew (0.76 fC at ff_wcs_1v32, run D); 20 ps: 0.235 fC late, 0.280 fC early (H) |
| same | | tg_12_30, dummy idle | 6.47 fC, sf_*_1v32 (B) | no |
| injection on A2's summing node <= 0.1 mV a cycle (1.5, second line; design review R7): q/C3 (R12) | abs(q) <= 0.157 fC with C3 = C1 at cap bcs, 1570.6 fF (C3 >= C1; C3 not drawn yet) | tg_4_10, dummy driven | 0.015 fC, fs_*_1v32 (B) | yes, aligned edges; up to 0.11 fC with 50 ps skew (run D) |
| same | | tg_12_30, dummy driven | 0.032 fC (B) | yes aligned; no with 50 ps skew (0.76 fC, run D) |
| R_on of the switch on X about 1 kOhm at ss_wcs_1v08 (design review R2) | | tg_12_30 at VCM | 647 ohm (A) | yes |
| same, from 1.3: R_on <= 1/(2 pi 3 f_u C_X), f_u 20 MHz, C_X 3.5 pF | 758 ohm | tg_12_30 at VCM | 647 ohm (A) | yes (tg_8_20: 957 ohm, run 178f084, no) |
| incomplete settling >= 12 tau a phase (1.5), 450 ns (1.2), C1 about 1.75 pF | R_on <= 21 kOhm, switch alone | tg_4_10 max over 0.35 to 1.0 V | 6650 ohm (A) | yes |
| same | | tg_min max | 133841 ohm (A) | no: not a switch for C1 |

- The conversion (design review R12): until 89d827f this table set q against C_X = C1 + C2 (0.2 mV x 3.5 pF = 0.70 fC). When the switch on X opens at the start of phase 1, C2's bottom plate moves to VIN and C1's to OUT, and A1 drives OUT until X returns to VCM: the charge q on X is held by C1 alone, so OUT moves by q/C1. At cap bcs, C1 = 8 x (144 um2 x 1.35 fF/um2 + 48 um x 40 aF/um) = 1570.6 fF (kit cornerCAP.lib, cap_bcs scales the area term), and 0.2 mV x C1 = 0.314 fC, written 0.31 fC. The old 0.70 fC was 0.44 to 0.45 mV a cycle on C1 at cap bcs (extracted 1581 fF, units alone 1570.6 fF).
- tg_12_30 holds tg_x_inject's bound with 20 ps of clk/clkb skew and not with 50 ps (ff_wcs_1v32, run D); phase_drv (not drawn) sets that skew in the block.
- Not measured here: mismatch between dummy and main device (one sample, no seeds), the block's own clock skew (phase_drv not drawn), temperatures other than 27 C, and A1's output impedance in place of the ideal source on a.
