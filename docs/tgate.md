# tgate: transmission-gate switches with half-size dummies (tg_4_10, tg_8_20, tg_min)

Generator `kascal/primitives/tgate.py`; cells `kascal/cells/tg_*.py`; schematics
`schematics/tg_*.spice` (ports `a b clk clkb dn dp VDD VSS`; b faces the summing node and
carries the dummies; in the block dn is driven by clkb and dp by clk). Benches
`benches/tg_ron.sp`, `benches/tg_inject.sp`.

## Cells

| cell | NMOS (a-b) | PMOS (a-b) | dummies on b (N, P) | L | cell (GDS bbox) | role (schematic header) |
|---|---|---|---|---|---|---|
| tg_4_10 | 2 x 2 um = 4 um | 2 x 5 um = 10 um | 2 um, 5 um | 0.13 um | 7.07 x 19.41 um | the block's switch |
| tg_8_20 | 4 x 2 um = 8 um | 4 x 5 um = 20 um | 4 um, 10 um | 0.13 um | 8.60 x 19.41 um | switch on X (design review R2) |
| tg_min | 2 x 0.3 um = 0.6 um | 2 x 0.3 um = 0.6 um | 0.3 um, 0.3 um | 0.13 um | 7.07 x 13.01 um | smallest with a half-size dummy |

## Runs

All figures below are on the Magic R and C extracted netlists (`parasitics = "rc"`), 27 C,
ngspice 45, 2026-12-22, at commit 178f084 with the two benches of this page not yet committed.

| run | command | deck and log |
|---|---|---|
| A | `signoff sim signoff/primitives.toml tg_ron` (17 corners), 21:48 UTC | build/signoff/primitives.sim.tg_ron/spec/tg_ron/CORNER/run.sp, run.log |
| B | `signoff sim signoff/primitives.toml tg_inject` (17 corners), 21:48 UTC | build/signoff/primitives.sim.tg_inject/spec/tg_inject/CORNER/run.sp, run.log |
| C | `signoff sim ... tg_ron --corner tt_1v20 --schematic` and the same for tg_inject | schematic netlists (no wiring, pre_layout=1 overlaps); its folder was replaced by runs A and B |
| D | scratch: run B's decks at five corners with the edge time or the clkb skew edited (`/tmp/tginj/sens.py`, not in the project) | /tmp/tginj/CORNER/*.sp |
| E | scratch hand-calculation operating points: single sg13_lv_nmos/pmos, mos_tt and mos_ss (`/tmp/tgop/h_*.sp`) | /tmp/tgop |

Each wcs corner printed exactly the figures of its bcs twin (run A and B, every figure): the
cells hold no rppd or cmim, and the extracted wiring does not follow the res/cap corner. The
tables list the 9 distinct results; "wcs/bcs" stands for both.

## R_on (run A), ohm

Switch closed (clk = VDD, clkb = 0, dummies off), a and b at Vc +- 0.5 mV, R_on = 1 mV / I,
cell wiring included. "max" is the largest R_on for Vc from 0.35 to 1.0 V (5 mV steps), with
the Vc where it falls; a 0.5 mV sweep at ss_wcs_1v08 (scratch copy of run A's deck) read 0.1 % higher, at 0.537 V.

| corner | tg_4_10 at VCM | tg_4_10 max (Vc) | tg_8_20 at VCM | tg_8_20 max (Vc) | tg_min at VCM | tg_min max (Vc) |
|---|---|---|---|---|---|---|
| tt_1v20 | 977 | 1068 (0.595 V) | 497 | 540 (0.595 V) | 14820 | 14878 (0.640 V) |
| ss_wcs/bcs_1v08 | **1890** | **6650** (0.535 V) | **957** | **3331** (0.535 V) | **37970** | **133840** (0.550 V) |
| ss_wcs/bcs_1v32 | 1145 | 1154 (0.665 V) | 579 | 583 (0.665 V) | 15746 | 18357 (0.700 V) |
| ff_wcs/bcs_1v08 | 692 | 978 (0.525 V) | 358 | 495 (0.525 V) | 10123 | 11887 (0.580 V) |
| ff_wcs/bcs_1v32 | 433 | 434 (0.660 V) | 223 | 223 (0.665 V) | 4496 | 5229 (0.765 V) |
| sf_wcs/bcs_1v08 | 869 | 1997 (0.505 V) | 447 | 1005 (0.505 V) | 13891 | 29384 (0.530 V) |
| sf_wcs/bcs_1v32 | 640 | 642 (0.635 V) | 327 | 327 (0.640 V) | 8184 | 8655 (0.700 V) |
| fs_wcs/bcs_1v08 | 1342 | 2179 (0.555 V) | 683 | 1096 (0.555 V) | 23745 | 31240 (0.595 V) |
| fs_wcs/bcs_1v32 | 662 | 679 (0.695 V) | 338 | 346 (0.695 V) | 6896 | 9049 (0.765 V) |

- Worst is ss_*_1v08 for every figure (bold).
- At 1.08 V the peak lies below VCM (0.505 to 0.555 V): the PMOS half carries VCM, and the NMOS half is off there at ss (V_GS - V_T = -0.13 V, run E).
- Schematic netlist, tt_1v20 (run C): 949, 475 and 14784 ohm at VCM; the extracted cells read 28, 23 and 36 ohm more.

## Injected charge (run B)

a on an ideal source at VCM = 0.65 V, b on 1.2 pF to ground, settled through the closed
switch; clk falls and clkb rises together in 200 ps; dV read 20 ns after the edge against the
operating point. Sign: dV > 0 is positive charge onto b; q = 1.2 pF x dV. "dummy" = dn
follows clkb, dp follows clk; "none" = dn at 0, dp at VDD.

| corner | tg_4_10 dummy, fC (mV) | tg_4_10 none, fC (mV) | tg_8_20 dummy | tg_8_20 none | tg_min dummy | tg_min none |
|---|---|---|---|---|---|---|
| tt_1v20 | -0.0081 (-0.0068) | +2.038 (+1.698) | -0.0079 (-0.0066) | +4.014 (+3.345) | +0.0000 (+0.0000) | -0.094 (-0.078) |
| ss_wcs/bcs_1v08 | -0.0087 (-0.0072) | +1.805 (+1.504) | -0.0101 (-0.0085) | +3.555 (+2.963) | +0.0000 (+0.0000) | -0.080 (-0.066) |
| ss_wcs/bcs_1v32 | -0.0132 (-0.0110) | +2.002 (+1.668) | -0.0188 (-0.0156) | +3.946 (+3.289) | -0.0000 (-0.0000) | -0.115 (-0.096) |
| ff_wcs/bcs_1v08 | -0.0021 (-0.0018) | +2.057 (+1.714) | +0.0033 (+0.0027) | +4.040 (+3.367) | +0.0000 (+0.0000) | -0.073 (-0.061) |
| ff_wcs/bcs_1v32 | -0.0114 (-0.0095) | +2.181 (+1.818) | -0.0160 (-0.0133) | +4.293 (+3.578) | -0.0001 (-0.0001) | -0.124 (-0.103) |
| sf_wcs/bcs_1v08 | -0.0041 (-0.0034) | +2.036 (+1.697) | -0.0005 (-0.0004) | +4.003 (+3.336) | +0.0000 (+0.0000) | -0.068 (-0.057) |
| sf_wcs/bcs_1v32 | -0.0100 (-0.0083) | **+2.225** (+1.855) | -0.0116 (-0.0096) | **+4.383** (+3.653) | -0.0000 (-0.0000) | -0.106 (-0.088) |
| fs_wcs/bcs_1v08 | -0.0075 (-0.0062) | +1.823 (+1.519) | -0.0074 (-0.0062) | +3.590 (+2.992) | +0.0000 (+0.0000) | -0.085 (-0.071) |
| fs_wcs/bcs_1v32 | **-0.0147** (-0.0122) | +1.957 (+1.631) | **-0.0227** (-0.0190) | +3.857 (+3.214) | **-0.0001** (-0.0001) | **-0.132** (-0.110) |

- The driven dummy takes out 99.2 to 99.99 % of the charge of tg_4_10 and tg_8_20 at every corner.
- Schematic netlist, tt_1v20 (run C): without dummy +3.20 fC (tg_4_10) and +6.27 fC (tg_8_20), 1.57 times the extracted figures; with dummy -0.0018 and -0.0066 fC. The extracted devices carry pre_layout=0, which shortens the model's overlap (LOV) by 8.85 to 9 nm on the understanding that extraction adds the gate-to-contact capacitance; Magic added about 0.1 fF between clkb and b in tg_4_10 where the model dropped about 1.6 fF. Which of the two no-dummy figures silicon follows is not settled here.
- Numerics: at tt, reltol 1e-6, abstol 1e-15, vntol 1e-9 moved tg_4_10's figure by 0.00005 mV; b drifts by less than 0.0002 mV from 5 to 42 ns (off-state leakage).

### Edge time and clk/clkb skew (run D, extracted, fC, dummy driven)

| corner | cell | 100 ps | 200 ps (bench) | 1 ns | clkb 20 ps late | clkb 50 ps late | clkb 50 ps early |
|---|---|---|---|---|---|---|---|
| tt_1v20 | tg_4_10 | -0.0077 | -0.0081 | -0.0104 | +0.0076 | +0.046 | -0.026 |
| tt_1v20 | tg_8_20 | -0.0064 | -0.0079 | -0.018 | +0.049 | +0.189 | -0.074 |
| ss_wcs_1v08 | tg_8_20 | -0.0095 | -0.0101 | -0.012 | +0.019 | +0.096 | -0.022 |
| ff_wcs_1v32 | tg_4_10 | -0.0106 | -0.0114 | -0.019 | +0.023 | +0.088 | **-0.112** |
| ff_wcs_1v32 | tg_8_20 | -0.0126 | -0.0160 | -0.042 | +0.107 | +0.338 | **-0.376** |
| fs_wcs_1v32 | tg_8_20 | -0.0219 | -0.0227 | -0.028 | +0.036 | +0.137 | -0.274 |
| sf_wcs_1v32 | tg_8_20 | -0.0097 | -0.0116 | -0.026 | +0.067 | +0.241 | -0.196 |

- Edge time from 100 ps to 1 ns moves the figure by at most 0.03 fC. The split parameter B = V_OV sqrt(beta / (U C)) (U the gate slew, C = 1.2 pF) is 0.14 at 200 ps and 0.31 at 1 ns for tg_4_10's PMOS at tt (beta 6.95 mA/V2, V_OV 0.141 V): below 1, so the channel charge splits about evenly, the case the half-size dummy is drawn for. 200 ps stands for an inverter of the clock driver into these gate loads.
- Skew between clk and clkb moves it by up to 0.38 fC (tg_8_20, ff_wcs_1v32, clkb 50 ps early): the dummy cancels only when it switches with the main device. The bench's aligned edges are close to the best case.

## Hand calculations, tg_4_10, tt_1v20 (run E)

Single devices at the cell's finger size, mos_tt, 27 C. kp from a deep-triode point with the
source on its rail and |V_GS| = 0.8 V (kp = g_ds / ((W/L) (V_GS - V_T))); V_T at the switch's
own bias (source at VCM, body on its rail), as the model reports it (`vth`).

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

| figure | hand | bench (run) | hand / bench |
|---|---|---|---|
| R_on tg_4_10 at VCM, tt_1v20 | 805 ohm (3.78k // 1.02k) | 977 ohm (A) | 0.82 |
| same, the two devices' own g_ds at that bias (run E) | 959 ohm | 977 ohm (A, wiring +20 to 30 ohm) | 0.98 |
| R_on tg_8_20 at VCM, ss_wcs_1v08 (kp_P 83.6 uA/V2, V_OV,P 0.091 V, NMOS off) | 856 ohm | 957 ohm (A) | 0.89 |
| q tg_4_10 without dummy, channel only | +1.46 fC | +2.04 fC (B) | 0.72 |
| q tg_4_10 without dummy, channel + overlap, extracted overlaps | +3.04 fC | +2.04 fC (B) | 1.49 |
| q tg_4_10 without dummy, channel + overlap, pre_layout=1 overlaps (LOV 29.4 / 25.3 nm) | +4.04 fC | +3.20 fC (C) | 1.26 |
| q tg_4_10 with dummy | 0 (half-size dummy, even split) | -0.008 fC (B) | |

Both agree within a factor 1.5 and in sign: PMOS charge and clkb's feed-through dominate at
VCM = 0.65 V, because the NMOS half is within 36 mV of its threshold there.

## Against the budget

| need (architecture) | as charge | cell | measured, worst corner | meets |
|---|---|---|---|---|
| injection on X <= 0.2 mV a cycle, C_X about 3.5 pF (1.5, first line) | abs(q) <= 0.70 fC | tg_8_20, dummy driven | 0.023 fC, fs_*_1v32 (B) | yes, aligned edges; up to 0.38 fC with 50 ps skew at the five corners of run D |
| same | | tg_8_20, dummy idle | 4.38 fC, sf_*_1v32 (B) | no |
| injection on A2's summing node <= 0.1 mV a cycle (1.5, second line; design review R7) | abs(q) <= 0.175 fC if C3 = C1 = 1.75 pF (C3 >= C1; C3 not drawn yet) | tg_4_10, dummy driven | 0.015 fC, fs_*_1v32 (B) | yes, aligned edges; up to 0.11 fC with 50 ps skew (run D) |
| same | | tg_8_20, dummy driven | 0.023 fC (B) | yes aligned; no with 50 ps skew (0.38 fC, run D) |
| R_on of the switch on X about 1 kOhm at ss_wcs_1v08 (design review R2) | | tg_8_20 at VCM | 957 ohm (A) | yes against 1 kOhm |
| same, from 1.3: R_on <= 1/(2 pi 3 f_u C_X), f_u 20 MHz, C_X 3.5 pF | 758 ohm | tg_8_20 at VCM | 957 ohm (A) | no; 1.3's other way out (A1 slower in RST and P2) or a larger switch; row az_pm decides |
| incomplete settling >= 12 tau a phase (1.5), 450 ns (1.2), C1 about 1.75 pF | R_on <= 21 kOhm, switch alone | tg_4_10 max over 0.35 to 1.0 V | 6650 ohm (A) | yes |
| same | | tg_min max | 133840 ohm (A) | no: not a switch for C1 |

- Not measured here: mismatch between dummy and main device (one sample, no seeds), the block's own clock skew (phase_drv not drawn), temperatures other than 27 C, and A1's output impedance in place of the ideal source on a.
