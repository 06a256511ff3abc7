# ota_miller and bias_gen: circuit, benches and sizing (issue 4)

Schematics `schematics/ota_miller.sch` and `bias_gen.sch` (xschem, netlisted by `make netlist` to
`build/netlist/`), sizes in `design/ota_miller.yaml`, benches `benches/ota_ac.sp`, `loop.sp`,
`psrr.sp`, `bias_startup.sp`, study `kascal/sizing/ota.py` (`make sizing`). The figures of the
chosen point are in `doc/ota_sizing_figures.md`, which `make sizing-report` generates.
All runs below: this machine, 8 cores (`nproc`), ngspice 45, 27 C.

## Circuit

| device | role | note |
|---|---|---|
| XM1, XM2 | NMOS input pair, inn on XM1 | gate of XM1 is A1's summing node X |
| XM3, XM4 | PMOS mirror load, diode on XM3 | o1 (XM4's drain) drives the second stage |
| XM5 | tail, mirror of bias_gen's XMN1 (2/1 um a finger) | m5 times the reference current |
| XM6 | PMOS common-source second stage | |
| XM7, XM8 | NMOS sink (mirror of XMN1) and its cascode (gate vcas) | why: see H2 |
| XCC1..4, XRZ | Miller capacitor, four m=1 cap_cmim units, in series with an rppd nulling resistor | |
| bias_gen XMN1, XMN2, XR1, XMP1..3 | constant-gm reference: gm of XMN1 set by 1/R | XMN2 is 4 times XMN1 |
| bias_gen XMD1, XMD2 | stacked diodes from XMP3: vcas | |
| bias_gen XMS1..3 | start-up: a weak pull-up holds st high while nbias is dead; XMS3 then feeds n2 into nbias | XMS2 pulls st down once nbias lives |

Pins: ota_miller `inp inn out nbias vcas VDD VSS`, bias_gen `nbias vcas VDD VSS`. One bias_gen feeds
both OTAs by voltage (nbias, vcas).

## H2: why the sink is cascoded

The plan's two stages with plain current sources miss 60 dB: the lv NMOS has a low output
resistance at any length (`benches/studies/nmos_gds.sp`,
`make studies`, at 456f06b, 2026-12-23; W/L = 4, V_GS 0.45 V, V_DS 0.6 V, tt):

| L (um) | I_D (uA) | g_ds / I_D (1/V) | g_m / g_ds |
|---|---|---|---|
| 0.5 | 20.0 | 0.376 | 26.2 |
| 1 | 31.3 | 0.268 | 32.0 |
| 2 | 42.6 | 0.197 | 38.9 |
| 4 | 54.9 | 0.148 | 47.1 |

- Two plain stages give about (g_m/g_ds / 2)^2: from this table 44.7 dB at L = 0.5 um to 54.9 dB at 4 um.
- A cascode on the input pair would need about 0.1 V more headroom than ss at 1.08 V leaves at VCM 0.65 V.
- OUT stays within tens of mV of VCM in the block (architecture 1.3), so the sink can give up swing for a cascode.
- With the cascode, the second stage's gain is set by the PMOS XM6.

## Benches

| bench | set-up | figures |
|---|---|---|
| ota_ac | bias_gen feeds the OTA, inputs at VCM, 2 pF load, 1 MH from out to inn holds the DC point | gain_db (1 Hz), ugf_hz, pm_deg, idd_ota_ua, idd_bias_ua, vos_mv |
| loop | three copies of A1 with tg_12_30 on X, cap_cc8, tg_4_10 plate switches, C3 of eight 12 x 12 um units and A2, switches set by DC gate levels for RST, P2 and P1; series probe at A1's inverting gate | pm_rst_deg, pm_p2_deg, pm_az_deg (the smaller), pm_p1_deg, fc_*_hz |
| psrr | A1 in unity gain, bias and OTA on the supply with 1 V AC | psrr_db at 1 kHz |
| bias_startup | bias_gen on a 0 to VDD ramp in 10 us beside a copy held live by a nodeset | bias_live_ua, bias_final_ua, bias_settle_us (none when dead or late) |

The decks' measuring code is tested on stand-ins with known answers (`tests/test_bench_decks.py`):
- a two-pole loop, with the RST/P2 pick in both orders;
- a two-pole OTA: gain, ugf and margin within 0.3 deg and 1 %;
- a supply load that follows VDD through 2 us: settle 3.76 us by hand, 3.76 +- 0.05 us from the deck;
- a dead start and a late start: no figure.

The series probe was also checked against a second kind of break: the gate fed from X through
1 MH and driven through 1 F. This is a second simulation, run for every corner set in the
generated report. At the chosen point:
- RST and P2 agree within 0.54 deg.
- P1 agrees within 1.82 deg; there X carries only C1, so the gate's own load counts more.

## Study

TPE (Optuna 5.1), seed 1, 150 trials. Trial 0 is the design file's point.

Variables:
- the OTA's widths, lengths and finger counts;
- the side of the Cc units and the length of the rppd in XRZ;
- the bias resistor XR1 (the bias current) and the vcas diodes;
- VCM, 0.55 to 0.75 V in 25 mV steps;
- the switch on X (tg_12_30 or tg_4_10).

Constraints at the hard corners (ss_wcs_1v08, ff_bcs_1v32, fs_bcs_1v08, ss_bcs_1v08, ff_bcs_1v08,
where the hand point had the least room, run H1). Each row carries a design margin for
extraction (issue 11). These margins are the study's targets, not limits.
- gain >= 62 dB
- ugf >= 22 MHz
- pm >= 58 deg
- az_pm >= 50 deg
- V_DS - V_DSAT >= 50 mV for tail, pair, load, XM6, sink and cascode, also at tt_1v20 (from S2 on)
- R_on of the switch on X at VCM within row tg_x_ron, 758 ohm at ss_wcs_1v08 (from S3 on)
- Monte Carlo yield >= 0.95

The Monte Carlo:
- runs only for a trial that meets the rest;
- uses 40 seeds at ss_wcs_1v08, with the kit's mismatch libraries as signoff uses them;
- judges each sample on the four rows at their limits.

Objective: the total current at tt_1v20 (two OTAs and the bias), plus 500 uA x (1 - yield).

| run | commit, command, date | trials with MC | best | what it showed |
|---|---|---|---|---|
| H1 | hand point (`design/ota_miller.yaml` at 456f06b), `python3 -m kascal.sizing.report --design ...`, 2026-12-23 | | 221.0 uA | gain 59.15 dB at fs_bcs_1v08; Monte Carlo 29 of 40 |
| S1 | 4d028b7, `make sizing SIZING_TRIALS=150`, 2026-12-22 | 39 feasible | 205.6 uA, VCM 0.70 | every row met, but the sink's cascode sat at V_DS - V_DSAT = -0.07 mV at tt_1v20 (vcas 0.99 V): headroom constraint added |
| S2 | 456f06b, same command, 2026-12-23 | 20 (13 feasible) | 149.4 uA, VCM 0.625, tg_4_10 on X | az_pm 52.5 deg with the small switch, whose R_on at VCM is 2481 ohm at ss_1v08, over the 758 ohm that architecture 1.3 asks for (tg_12_30 there is 827 ohm at 0.625 V): R_on constraint added |
| S3 | fa12b59, same command, 2026-12-23 | stopped after 116 of 150 trials, none feasible | | tg_4_10 drew 110 of the 116 trials; its least R_on at VCM was 815 ohm (VCM 0.75 V), never within 758 ohm: tg_4_10 left the switch choices |
| S4 | bd2fc91, same command, 2026-12-23 | 28 (28 feasible) | 153.2 uA, VCM 0.65, tg_12_30 (trial 138) | the design file now |

Time on this machine (8 cores, 8 workers, one ngspice thread each):
| run | whole study | trials that stop at the corners | trials with the Monte Carlo |
|---|---|---|---|
| S1 | 883.9 s | not timed a trial (timing was added after S1) | |
| S2 | 592.9 s | 130, 2.44 s each (1.6 to 3.6 s) | 20, 13.8 s each (10.8 to 17.9 s) |
| S3 | stopped at 116 trials | 116, 2.16 s each (1.6 to 3.4 s) | none |
| S4 | 892.4 s | 122, 3.01 s each (1.5 to 4.2 s) | 28, 18.8 s each (13.9 to 23.9 s) |

- A trial that stops at the corners makes 19 runs: ota_ac, loop and ota_op at six corners, and tg_ron.
- A trial with the Monte Carlo makes 80 more: ota_ac and loop at 40 seeds.
- Other work shared the cores during S4 (signoff runs and tests), so its trials took longer than S2's.
- `make sizing` in all, with the report after it: 15 min 18 s for S4.

## The chosen point (S4) and signoff

Design file `design/ota_miller.yaml` from S4. Its figures at all 17 corners, the Monte Carlo, the
headroom and the switches' R_on are in `doc/ota_sizing_figures.md`.

| figure | value | run |
|---|---|---|
| total current at tt_1v20 (two OTAs and the bias) | 153.2 uA: 2 x 64.9 + 23.3 | S4; report |
| Monte Carlo at ss_wcs_1v08, seeds 1 to 40: ota_gain, ota_ugf, ota_pm, az_pm all met | 40 of 40 | S4; report; signoff sim, below |
| least ugf in that Monte Carlo | 20.11 MHz (limit 20 MHz): the row with the least room under mismatch | report |
| OTA offset at ss_wcs_1v08 | mean -1.55 mV, sigma 1.25 mV; residual after ten cycles at most 0.052 mV (budget 0.2 mV) | report |
| tail V_DS - V_DSAT at ss_*_1v08 | 159 mV (wcs), 137 mV (bcs) | report |
| R_on of tg_12_30 on X at VCM 0.65 V, ss_*_1v08 | 617 ohm (row tg_x_ron: 758) | report |

Signoff on the schematic ran at cdbfb01 (2026-12-23), with S4's sizes: `signoff run signoff/mismatch_amp.toml -D view=schematic`
gave SIGNOFF OPEN. Every OTA row is met as ROW/schematic at all 17 corners:

| row | limit | least | corner |
|---|---|---|---|
| ota_gain | >= 60 dB | 63.06 | fs_bcs_1v08 |
| ota_ugf | >= 20 MHz | 24.69 | ss_wcs_1v08 |
| ota_pm | >= 55 deg | 79.50 | ff_bcs_1v32 |
| az_pm | >= 45 deg | 65.45 | sf_bcs_1v08 |
| psrr (stretch) | >= 40 dB | 59.58 | fs_bcs_1v32 |
| loop_pm (stretch) | >= 45 deg | 83.12 | ss_bcs_1v08 |
| bias_settle (own row) | <= 10 us | 0.41 | ss_bcs_1v08 |

- Open items: the extracted items of the same rows, which this variant has no layout for ('tool:' rows in `signoff/pending`).
  The input pair's end dummies XDUM came into the schematic with the layout (83845bb): at the same sizes the schematic now gives ota_ugf 24.66 MHz least, ota_pm 79.64 deg, az_pm 65.43 deg (doc/ota_sizing_figures.md, regenerated by `make sizing-report` at 83845bb).
  The layout variant meets them on the extracted ota_miller and bias_gen at 17 corners (doc/ota_layout.md, 83845bb): extraction took 0.9 to 1.2 % of the UGF, well inside the study's 10 % margin (22 MHz against 20 MHz).
- Open items: the rows of cells not built yet (supply, ratio, mc, theta, startup, va).

Second simulation: `python3 benches/studies/ota_vs_signoff.py` ran at cdbfb01 (2026-12-23).
- It runs `signoff sim ... --schematic` for ota_ac and loop at the five hard corners.
- It also runs the 40 seeds at ss_wcs_1v08 (`--samples 40`).
- It compares each figure with the study's `best` in the design file.
- All 50 figures agreed to every printed digit (relative difference 0).
- The yield was 40 of 40 in both.
- The study therefore assembles the same decks, netlists and models that signoff does.

The az_pm case predicted RST to lose 9 to 11 deg against P2 (design review, case S3). At S4, RST
loses 6.3 to 9.2 deg against P2 over the 17 corners (report).

## Open and weak points

- Start-up branch: the bench does not show it is needed.
  - With XMS3 taken out, bias_gen still starts from the ramp at all 17 corners, settling in 0.17 to 0.39 us (`benches/studies/bias_nostart.py`, cdbfb01).
  - The listed miss is `tests/test_bias_startup_miss.py` (pending kascal:case:startup_branch).
- ota_ugf has the least room under mismatch: 20.11 MHz in the 40-seed Monte Carlo at ss_wcs_1v08.
  - The block's mc row (issue 10) judges the deck's own ota_miller on the same seeds.
- The 153.2 uA leaves out the clock driver (phase_drv not drawn). The row supply_current (250 uA) is the block's.
- In the loop bench, C3 is eight kit cap_cmim units written in the deck (no C3 cell yet).
  - tg_12_30, tg_4_10 and cap_cc8 are simulated from their schematics in this configuration.
- The series probe reads P1's margin up to 1.82 deg above the L-C break. The binding RST and P2 cases agree within 0.54 deg.
