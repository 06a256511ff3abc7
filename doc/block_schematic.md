# mismatch_amp on its schematic: every row, start-up and Monte Carlo

The block of architecture 1.1 to 1.3 on its xschem schematic (doc/ratio.md says how it is built),
judged by signoff's schematic variant: each row as ROW/schematic at the 17 corners of the
specification, mc_yield over 40 samples at ss_wcs_1v08. The extracted items (ROW without
/schematic) fail in this variant for want of a layout, by design; they stand in `signoff/pending`
with reasons starting 'tool:'. The block is not drawn yet (issue 19), so nothing here is signed off.

The figures on this page are of study S4's sizes of ota_miller and bias_gen (design file at
bd2fc91). Since 4efbdfb the design file holds study S6's sizes (issue 28). Every row at the 17 corners
in both variants with S6's sizes is in doc/ota_sizing.md, section "The chosen point (S6) and signoff".
Since 6fe8cbb the block also holds MDECAP, about 2 pF of NMOS gate from VDD to VSS, for the supply
case of doc/x_switch.md. Fed from ideal supplies, it left the extreme figures of x_switch and resolve as doc/ota_sizing.md's
run Z2 printed them, to their three digits (doc/a2_switch.md run W1), and it drew the
Monte Carlo samples again: mc_yield reads 38 of 40 on the schematic and 40 of 40 in the layout variant.

New benches (architecture 5.2):
- `benches/startup.sp`: three copies of the block, each on its own supply, the clock held in reset
  (RST high, P1 and P2 low). The ramp copy's VDD, VCM and VIN rise from 0 in 10 us; the live copy
  has a fixed supply and a nodeset on its bias line; the dead copy has a fixed supply and its bias
  line held at 0 V by a bench switch through the operating point and the first 1 us. settle_us =
  last exit of the ramp copy's current from +-5 % of its final value (time-weighted mean of the last
  2 us), interpolated between steps, minus 9 us, floored at 0. No figure when the live copy's bias is
  below 0.2 V, when the ramp or the dead copy ends more than 5 % off the live current, or when either
  leaves its band less than 10 us before the run ends (60 us in the runs below; 40 us since doc/runtime.md run P1).
- `benches/mc.sp` with the post `python3 -m kascal.checks.yield_flag`: one sample holds the block
  (the sources of benches/ratio.sp, theta = 1) and a separate ota_miller with its own bias_gen on
  its own supply (as benches/ota_ac.sp). The flag's all_pass and its rules are in doc/checks.md,
  section yield_flag (`tests/test_yield_flag.py`, 82 cases).
- `benches/loop.sp` (issue 4) gives pm_az_deg (the smaller of RST and P2) and pm_p1_deg: rows az_pm
  and loop_pm below.

## What the startup and mc benches print

The startup bench takes the operating point, then the transient with steps of at most 200 ns. The
dead copy's final current is taken as the ramp copy's is, and its band is +-5 % of the live current.

| figure | what it is |
|---|---|
| `live_ua` | the live copy's VDD current at the operating point, uA: the reference |
| `live_nbias_v` | the live copy's bias line at the operating point, V; below 0.2 V it is not live, and no settle_us follows |
| `final_ua` | the ramp copy's final current, uA |
| `dead_final_ua` | the dead copy's final current, uA |
| `exit_us` | the ramp copy's last exit from its band, us |
| `dead_exit_us` | the dead copy's last exit from its band, us |
| `settle_us` | exit_us less 9 us, floored at 0 (row startup); printed only when valid |

The mc bench takes the operating point in reset, then sweeps the separate OTA from 1 Hz to 1 GHz at
50 points a decade, then runs the block for ten cycles to 10.5 us with steps of at most 10 ns, as
benches/ratio.sp does. The post reads the figures from the sample's run.log.

| figure | what it is |
|---|---|
| `a1_vos_mv` | A1's offset in the sample: V(X) - V(VCM) at the reset operating point (X switch closed, A1 in unity gain), mV |
| `ota_vos_mv` | the separate OTA's offset, v(inp) - v(inn) at its operating point, mV |
| `gain_db`, `ugf_hz`, `pm_deg` | the separate OTA open loop into 2 pF, as benches/ota_ac.sp prints them (rows ota_gain, ota_ugf, ota_pm) |
| `dv10_v` | dV_10, as benches/ratio.sp reads it, V |
| `err_pct` | 100 dV_10 / (10 V_IN), V_IN = V(VIN) - V(VCM) (row ratio_error) |
| `idd_ua` | the block's VDD current averaged over the second full cycle, 2 to 3 us, as benches/supply.sp (row supply_current), uA |
| `mc_done` | 1, the deck's last line; the flag fails every row of a run without it |

## Runs

| run | commit | command | date |
|---|---|---|---|
| S1 | f1daae8 | `make netlist`, then `/usr/bin/time -v signoff run signoff/mismatch_amp.toml -D view=schematic -D gds=`, 8 cores, nothing else running; tables by `make block-mc` (benches/studies/block_table.py and mc_sigma.py on its folder) | 2026-12-23 |
| S2 | f1daae8 | S1's command under `taskset -c 0,1` (2 cores), 14:21 to 15:03 UTC; CI run C2 held cores 2 to 7 from 14:44 | 2026-12-23 |
| S0 | f1daae8 | `make block-mc`, its last line (benches/studies/startup_step.py on S1's ss_wcs_1v08 folder), one core, nothing else running | 2026-12-23 |
| M0 | aac2572 | `signoff sim signoff/mismatch_amp.toml mc --corner ss_wcs_1v08 --schematic --samples 0 --out build/studies/mc_nominal` (no mismatch) | 2026-12-23 |
| C1 | 5344939 | `git clone . CLONE && cd CLONE && HOME=$(mktemp -d) bash .ci/run` (CLONE a fresh folder outside the project) under `/usr/bin/time -v`, 8 cores | 2026-12-23 |
| C2 | 9a8382f | the same, under `taskset -c 2-7` (6 cores), from 14:44 UTC beside S2 | 2026-12-23 |

## Verdict (run S1)

`SIGNOFF OPEN mismatch_amp-schematic (not signed off)`: every ROW/schematic item passes, at 17
corners (supply_current at tt_1v20 only, as the specification states), and mc_yield/schematic is
0.95 over 40 samples. What fails:
- each extracted item ROW: "... has no layout yet; met on the schematic" (pending rows
  `mismatch_amp-schematic:spec:*`, 'tool:');
- va_model: no Verilog-A model and no bench va (pending `mismatch_amp:spec:va_model`, review R5).
Stretch rows: resolve_0999 and resolve_1001 missed at 13 of 17 corners and drv_skew_x_aim at 2
(doc/ratio.md, doc/phase_drv.md); area not measured (no layout).

| row | limit | worst (S1) | where |
|---|---|---|---|
| ota_gain | >= 60 dB | 63.06 dB | fs_bcs_1v08 |
| ota_ugf | >= 20 MHz | 24.66 MHz | ss_wcs_1v08 |
| ota_pm | >= 55 deg | 79.64 deg | ff_bcs_1v32 |
| supply_current | <= 250 uA | 153.0 uA | tt_1v20 |
| ratio_error | -0.25 .. 0.25 % | -0.1870 % | ff_bcs_1v32 |
| mc_yield | >= 0.9 | 0.95 (38 of 40); 0.975 (39 of 40) since CA, doc/x_switch.md run A | ss_wcs_1v08 |
| sense_0995 | 0.01 .. 0.1 V/V | 0.03034 V/V | ff_bcs_1v32 |
| sense_1005 | -0.1 .. -0.01 V/V | -0.06993 V/V | ff_bcs_1v32 |
| az_pm | >= 45 deg | 65.43 deg | sf_bcs_1v08 |
| startup | <= 20 us | 0.4097 us | ss_bcs_1v08 |
| bias_settle | <= 10 us | 0.4056 us | ss_bcs_1v08 |
| drv_skew_x | -20 .. 20 ps | -5.78 ps | ss_wcs_1v08 |
| drv_skew_a2 | -20 .. 20 ps | -2.86 ps | fs_wcs_1v08 |
| drv_lead_x | >= 0 ps | 819.2 ps | ff_wcs_1v32 |
| drv_lead_a2 | >= 0 ps | 879.0 ps | ff_wcs_1v32 |

## Every row at every corner (run S1)

Written by `benches/studies/block_table.py` from S1's `spec/values.csv` (`make block-mc`);
supply_current binds at tt_1v20 only, and supply_every_corner prints it everywhere.

OTA and loop:

| corner | ota_gain (dB) | ota_ugf (MHz) | ota_pm (deg) | az_pm (deg) | loop_pm (deg) | psrr (dB) |
|---|---|---|---|---|---|---|
| tt_1v20 | 66.033 | 35.2983 | 85.71 | 68.845 | 87.761 | 60.234 |
| ss_wcs_1v08 | 64.016 | 24.6554 | 89.619 | 69.424 | 85.509 | 64.727 |
| ss_wcs_1v32 | 68.228 | 31.1408 | 90.953 | 71.552 | 89.002 | 61.904 |
| ss_bcs_1v08 | 63.227 | 33.0621 | 80.999 | 66.407 | 83.109 | 64.607 |
| ss_bcs_1v32 | 67.508 | 40.3758 | 82.173 | 68.018 | 86.443 | 61.587 |
| ff_wcs_1v08 | 64.223 | 31.3722 | 88.59 | 69.247 | 89.205 | 60.365 |
| ff_wcs_1v32 | 68.381 | 39.1167 | 87.663 | 70.903 | 91.559 | 60.098 |
| ff_bcs_1v08 | 63.414 | 40.2693 | 79.913 | 65.459 | 86.814 | 60.236 |
| ff_bcs_1v32 | 67.646 | 48.409 | 79.643 | 66.743 | 88.894 | 59.862 |
| sf_wcs_1v08 | 64.379 | 27.4187 | 89.614 | 68.97 | 88.222 | 62.168 |
| sf_wcs_1v32 | 68.512 | 34.3878 | 89.976 | 71.103 | 90.589 | 61.758 |
| sf_bcs_1v08 | 63.574 | 36.1402 | 80.882 | 65.429 | 85.934 | 62.187 |
| sf_bcs_1v32 | 67.773 | 43.7352 | 81.43 | 67.206 | 88.037 | 61.553 |
| fs_wcs_1v08 | 63.848 | 28.1775 | 89.154 | 69.649 | 87.247 | 62.727 |
| fs_wcs_1v32 | 68.088 | 35.4325 | 89.262 | 71.254 | 90.738 | 59.9 |
| fs_bcs_1v08 | 63.056 | 36.8404 | 80.377 | 66.276 | 84.824 | 62.33 |
| fs_bcs_1v32 | 67.374 | 44.687 | 80.761 | 67.339 | 88.14 | 59.581 |

ratio, supply and start-up:

| corner | ratio_error (%) | sense_0995 (V/V) | sense_1005 (V/V) | resolve_0999 (V/V) | resolve_1001 (V/V) | supply_current (uA) | supply_every_corner (uA) | startup (us) | bias_settle (us) |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v20 | -0.066776 | 0.041944 | -0.057607 | 0.0032011 | -0.016745 | 153 | 153 | 0.2967 | 0.2656 |
| ss_wcs_1v08 | -0.02887 | 0.045551 | -0.053655 | 0.0069247 | -0.012875 | - | 118.9 | 0.40956 | 0.3856 |
| ss_wcs_1v32 | -0.040322 | 0.044643 | -0.055002 | 0.0058125 | -0.01401 | - | 136.64 | 0.32749 | 0.3256 |
| ss_bcs_1v08 | -0.035461 | 0.044869 | -0.0542 | 0.0063347 | -0.013501 | - | 154.05 | 0.40974 | 0.4056 |
| ss_bcs_1v32 | -0.049292 | 0.043867 | -0.055949 | 0.0047386 | -0.015143 | - | 176.97 | 0.32364 | 0.3056 |
| ff_wcs_1v08 | -0.14598 | 0.034115 | -0.06557 | -0.0047512 | -0.024614 | - | 134.25 | 0.26262 | 0.2256 |
| ff_wcs_1v32 | -0.15392 | 0.033509 | -0.066614 | -0.0054571 | -0.02546 | - | 150.21 | 0.19295 | 0.1856 |
| ff_bcs_1v08 | -0.17664 | 0.031137 | -0.068506 | -0.0076798 | -0.027675 | - | 172.71 | 0.2619 | 0.2256 |
| ff_bcs_1v32 | -0.18699 | 0.030343 | -0.069933 | -0.0088071 | -0.028767 | - | 193.22 | 0.18803 | 0.1656 |
| sf_wcs_1v08 | -0.12228 | 0.036473 | -0.063095 | -0.0022684 | -0.022212 | - | 127.03 | 0.33995 | 0.3056 |
| sf_wcs_1v32 | -0.090883 | 0.039559 | -0.060217 | 0.00080109 | -0.019194 | - | 143.94 | 0.26406 | 0.2456 |
| sf_bcs_1v08 | -0.14619 | 0.034083 | -0.0656 | -0.0047007 | -0.024523 | - | 164.17 | 0.33976 | 0.3256 |
| sf_bcs_1v32 | -0.11056 | 0.037757 | -0.062154 | -0.0011307 | -0.021122 | - | 185.94 | 0.25908 | 0.2456 |
| fs_wcs_1v08 | -0.04766 | 0.04369 | -0.055487 | 0.0050799 | -0.014743 | - | 126.4 | 0.33679 | 0.3056 |
| fs_wcs_1v32 | -0.10185 | 0.038749 | -0.061289 | -0.00017182 | -0.02039 | - | 143.19 | 0.26069 | 0.2656 |
| fs_bcs_1v08 | -0.057565 | 0.042673 | -0.056449 | 0.0040878 | -0.015739 | - | 162.95 | 0.33616 | 0.3056 |
| fs_bcs_1v32 | -0.12409 | 0.036218 | -0.063526 | -0.0026918 | -0.022469 | - | 184.56 | 0.25567 | 0.2456 |

clock driver:

| corner | drv_skew_x (ps) | drv_skew_a2 (ps) | drv_lead_x (ps) | drv_lead_a2 (ps) |
|---|---|---|---|---|
| tt_1v20 | 0.4873 | -0.28657 | 932.74 | 1018 |
| ss_wcs_1v08 | -5.7813 | -0.53599 | 1094.8 | 1241 |
| ss_wcs_1v32 | 3.0949 | 2.7918 | 893.43 | 978.15 |
| ss_bcs_1v08 | -5.7813 | -0.53599 | 1094.8 | 1241 |
| ss_bcs_1v32 | 3.0949 | 2.7918 | 893.43 | 978.15 |
| ff_wcs_1v08 | -2.6773 | -2.7517 | 973.47 | 1060.1 |
| ff_wcs_1v32 | 1.3303 | -0.23161 | 819.18 | 879.03 |
| ff_bcs_1v08 | -2.6773 | -2.7517 | 973.47 | 1060.1 |
| ff_bcs_1v32 | 1.3303 | -0.23161 | 819.18 | 879.03 |
| sf_wcs_1v08 | -2.9797 | -0.48688 | 1063.3 | 1171.6 |
| sf_wcs_1v32 | 4.5239 | 2.5662 | 884.14 | 953.49 |
| sf_bcs_1v08 | -2.9797 | -0.48688 | 1063.3 | 1171.6 |
| sf_bcs_1v32 | 4.5239 | 2.5662 | 884.14 | 953.49 |
| fs_wcs_1v08 | -2.7386 | -2.8625 | 1002 | 1116 |
| fs_wcs_1v32 | 0.5932 | -0.38905 | 824.1 | 898.2 |
| fs_bcs_1v08 | -2.7386 | -2.8625 | 1002 | 1116 |
| fs_bcs_1v32 | 0.5932 | -0.38905 | 824.1 | 898.2 |

## Start-up (runs S1 and S0)

- The live start's settle_us at the slowest corner: 0.4097 us at ss_bcs_1v08 (0.4096 us at
  ss_wcs_1v08), against 20 us; least 0.1880 us at ff_bcs_1v32.
- At every corner the ramp and the dead copy end within 5 % of the live current (else no figure).
  At ss_wcs_1v08 both end at 119.353 uA, the live current, and the dead copy, let go at 1 us, is in
  the live band at 1.05 us (S1's `spec/startup/ss_wcs_1v08/run.log`).
- Step (S0, ss_wcs_1v08): settle_us 0.4096 us with steps of up to 50 ns, 0.4050 us with 20 ns, in
  18.3 s against 34.1 s on one core; the deck keeps 50 ns (the band's exit is interpolated between
  steps; `tests/test_bench_decks.py` holds it to 5 ns of the hand figure on a stand-in); 200 ns
  since doc/runtime.md run P1.

Planted cases (tests/faults/, each a patch on a copy whose first lines say it is a deliberate test
bug; signoff's faults check, S1):

| fault | patch | caught by | how |
|---|---|---|---|
| startup_dead_bias | bias_gen: XMS3 (the start-up branch) taken out, and a 1.19 MOhm rhigh leak from nbias to VSS | spec:startup/schematic | 15 of 17 corners give no figure: the ramp copy ends at 0.005 to 0.12 uA against 108 to 178 uA live; at ff_wcs_1v08 and ff_wcs_1v32 the bias still starts (settle_us 1.263 and 0.209 us) |
| startup_slow | mismatch_amp: 1.2 MOhm in the bias line and 9.6 pF from VDD onto it (an overshoot that settles slowly) | spec:startup/schematic | the 8 bcs corners give 35.4 to 37.2 us, over 20 us; the other 9 give no figure (final current 10 to 41 % over the live current at 60 us) |

- With XMS3 taken out alone, the copy held dead still starts in trials at tt_1v20 that were not
  committed as a run (the weak-inversion loop gain through MN2's m = 4), which is why the planted
  case adds the leak; so no bench yet shows the branch is needed (pending kascal:case:startup_branch,
  listed miss `tests/test_bias_startup_miss.py`).

## Monte Carlo (run S1; `make block-mc`)

40 samples at ss_wcs_1v08, seeds 1 to 40 (signoff's `.option seed=N` for sample N); one sample is
one deck with the block and the separate OTA.

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| err_pct (%) | -0.0382 | 0.0411 | -0.1356 | +0.0410 |
| A1's offset a1_vos_mv (mV) | +1.530 | 1.240 | -0.846 | +4.276 |
| separate OTA's offset ota_vos_mv (mV) | -1.921 | 1.319 | | |
| dV10 at theta = 1 (mV) | -1.145 | 1.233 | | |
| gain_db (dB) | 64.05 | 0.224 | | |
| ugf_hz (MHz) | 24.27 | 2.47 | 19.88 | 29.55 |
| pm_deg (deg) | 89.43 | 1.12 | | |
| idd_ua (uA) | 119.75 | 10.66 | 92.61 | 144.48 |

- all_pass = 0 in samples 1 and 2, each for ota_ugf alone (19.90 and 19.88 MHz against 20 MHz):
  mc_yield = 38/40 = 0.95.
- Without mismatch (M0) the deck reads err_pct -0.02916 %, idd_ua 118.87 uA, gain 64.016 dB, ugf
  24.655 MHz, pm 89.62 deg, and A1's offset +1.844 mV (systematic): the ratio, supply and ota_ac
  benches read -0.02887 %, 118.90 uA, 64.016 dB, 24.655 MHz and 89.62 deg at the same corner (S1),
  so the mc deck measures what those benches measure (err_pct 1 % apart: the extra OTA changes the
  solver's steps).

Second source (`benches/studies/mc_sigma.py`, architecture 5.4; `tests/test_mc_sigma.py`):

| term | value | from |
|---|---|---|
| sigma(C)/C of one 12 x 12 um unit | 0.0833 % | capacitors_mod_mismatch.lib: cap_carea_mm = agauss(1, 0.01, 1), divided by sqrt(144) |
| sigma(C2/C1), 8 + 8 m=1 units | 0.0417 % | x sqrt(1/8 + 1/8), units counted in schematics/cap_cc8.spice |
| slope G of dV10/V_IN per unit theta | 9.921 | (sense_0995 - sense_1005) / 0.01 at ss_wcs_1v08 (closed form 10) |
| sigma(err_pct), hand | 0.0413 % | 10 G sigma(C2/C1) |
| sigma(err_pct), 40 samples | 0.0411 % | S1 |
| ratio | 0.994 | within 1/1.4 .. 1.4 (three standard errors of a 40-sample sigma, 11 % each); a factor 2 falls outside |

- The switches and OTAs add little spread to err_pct at this corner: the Monte Carlo reads within
  1 % of the capacitors' share alone.

## Run time (runs S1, S2, C1, C2)

| run | cores | wall | CPU (user) |
|---|---|---|---|
| S1: the schematic variant | 8 | 12 min 17 s | 4730 s |
| S2: the schematic variant | 2 (taskset) | 41 min 39 s | 4842 s |
| C1: `.ci/run` on a clean clone, empty HOME (at 5344939) | 8 | 31 min 36 s | 12307 s |
| C2: `.ci/run` on a clean clone, empty HOME (at 9a8382f), green | 6 (taskset -c 2-7), beside S2 for its first 19 min | 53 min 25 s | 13961 s |

- `.ci/run` on 2 cores was not run in this issue. C1's CPU time over 2 cores is 103 min and C2's 116 min, lower bounds
  for 2 cores against architecture 5.5's 120 minutes; the mc bench (40 samples, in both variants) and
  the startup bench with its two faults (17 corners each, in both variants) are most of what this
  issue adds. T (one R and C extracted ten-cycle transient) is not measured yet (pending
  kascal:study:runtime_budget).
