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

The deck prints id_ua_lL, gds_per_id_lL (1/V) and intrinsic_gain_lL (g_m / g_ds) for L = 0u5, 1u, 2u
and 4u, the table's three columns. Its widths are 2, 4, 8 and 16 um.

## Benches

| bench | set-up | figures |
|---|---|---|
| ota_ac | bias_gen feeds the OTA, inputs at VCM, 2 pF load, 1 MH from out to inn holds the DC point | gain_db (1 Hz), ugf_hz, pm_deg, idd_ota_ua, idd_bias_ua, vos_mv |
| loop | three copies of A1 with tg_12_30 on X, cap_cc8, tg_4_10 plate switches, C3 of eight 12 x 12 um units and A2, switches set by DC gate levels for RST, P2 and P1; series probe at A1's inverting gate | pm_rst_deg, pm_p2_deg, pm_az_deg (the smaller), pm_p1_deg, fc_*_hz |
| psrr | A1 in unity gain, bias and OTA on the supply with 1 V AC | psrr_db at 1 kHz |
| bias_startup | bias_gen on a 0 to VDD ramp in 10 us beside a copy held live by a nodeset | bias_live_ua, bias_final_ua, bias_settle_us (none when dead or late) |
| ota_op | bias_gen feeds the OTA as in ota_ac, inputs at VCM, 1 MH from out to inn holds the DC point; operating point only; run by the study and the report on the schematic alone, since signoff renumbers extracted devices and the device probes would find nothing | the headroom of six devices, the bias voltages, gm of XM2 and XM6 (below) |

The decks' measuring code is tested on stand-ins with known answers (`tests/test_bench_decks.py`):
- a two-pole loop, with the RST/P2 pick in both orders;
- a two-pole OTA: gain, ugf and margin within 0.3 deg and 1 %;
- a supply load that follows VDD through 2 us: settle 3.76 us by hand, 3.76 +- 0.05 us from the deck;
- a dead start and a late start: no figure.

The series probe was also checked against a second kind of break: the gate fed from X through
1 MH and driven through 1 F. This is a second simulation, run for every corner set in the
generated report. At the chosen point (S6; S4's figures in brackets):
- RST and P2 agree within 1.11 deg (0.54 deg).
- P1 agrees within 2.50 deg (1.82 deg); there X carries only C1, so the gate's own load counts more.

### ota_ac

The OTA and its bias_gen each have a supply source, so that their currents are read apart. Both
inputs sit at VCM = 0.65 V (architecture 1.2). The deck takes the operating point, then sweeps from
1 Hz to 1 GHz at 50 points a decade.

| figure | what it is |
|---|---|
| `gain_db` | open-loop gain v(out)/v(inp) at 1 Hz, dB (row ota_gain) |
| `ugf_hz` | the first fall of the gain through 0 dB, interpolated in log f; -1 when there is none (row ota_ugf) |
| `pm_deg` | 180 deg plus the phase of v(out)/v(inp) at `ugf_hz`; -1 when there is no crossing (row ota_pm) |
| `idd_ota_ua` | the OTA's supply current at the operating point, uA |
| `idd_bias_ua` | bias_gen's supply current at the operating point, uA |
| `vos_mv` | v(inp) - v(inn) at the operating point, mV: the systematic offset, and in a Monte Carlo sample the random one with it |

### loop

Each of the three copies is A1 with its switches, capacitors and A2, wired for one phase; one
bias_gen biases all six OTAs. CA, 0.2 pF from OUT to VSS, is on A1's output in every phase, and
C3 = C1 (architecture 1.5). A2's summing-node switch is tg_4_10, as the plate switches are. Each
switch's dummies are driven from the opposite phase, as in the block.

| phase | switch on X | C1's bottom plate | C2's bottom plate | C3 and A2 | load on A1's OUT |
|---|---|---|---|---|---|
| RST | closed (auto-zero) | VIN | VCM | OUT drives C3 through its plate switch into A2's summing node; A2 in unity gain | about 5.2 pF |
| P2 | closed | VIN | HOLD | C3 closes A2's loop, off OUT | about 3.5 pF |
| P1 | open, its dummies on | OUT: A1 in feedback through C1 onto X | VIN | C3 samples OUT; A2 in unity gain | |

The series probe runs from X to the gate, and the loop gain is T = -v(x)/v(g). RST and P2 are
simulated apart, and the smaller of their margins is `pm_az_deg` (case az_pm_rst_p2). The sweep
runs from 10 kHz to 1 GHz at 100 points a decade.

| figure | what it is |
|---|---|
| `pm_rst_deg`, `pm_p2_deg`, `pm_p1_deg` | each phase's margin: 180 deg plus the phase of T where T's magnitude first falls through 1, interpolated in log f; -1 when it never does. `pm_p1_deg` is row loop_pm |
| `fc_rst_hz`, `fc_p2_hz`, `fc_p1_hz` | that crossing's frequency, Hz; -1 when there is none |
| `pm_az_deg` | the smaller of `pm_rst_deg` and `pm_p2_deg` (row az_pm) |

### psrr

A1's input sits at VCM = 0.65 V, with 2 pF on OUT. The deck reads one AC point, at 1 kHz.

| figure | what it is |
|---|---|
| `psrr_db` | -20 log10 of the magnitude of v(out)/v(vdd) at 1 kHz, dB (stretch row psrr) |

### bias_startup

A constant-gm reference has a second, dead operating point at zero current, and its start-up branch
must leave it at every corner. Of the two copies of bias_gen, the live one's operating point is the
current the ramped copy must reach. The transient runs to 50 us with steps of at most 20 ns. The
ramped copy's final current is the mean of its supply current over the last 2 us, and
`bias_settle_us` is the last time that current lies outside +-5 % of its final value, less the 9 us
at which VDD crosses 90 %. No figure is printed, and the row then fails as missing, when the final
current is more than 5 % off the live copy's (a dead or wrong start), or when the last exit comes
less than 10 us before the run ends. The block's own start-up bench is `benches/startup.sp`
(doc/block_schematic.md).

| figure | what it is |
|---|---|
| `bias_live_ua` | the live copy's supply current at the operating point, uA |
| `bias_final_ua` | the ramped copy's final current, uA |
| `bias_settle_us` | the settle time above, us (row bias_settle); printed only when valid |

### ota_op (study deck)

ota_op is no signoff bench. The sizing study runs it at six corners in every trial, and the report
runs it for its headroom table (design review R4). In mV, the headroom figures are V_DS - V_DSAT for the NMOS
devices and V_SD - V_DSAT for the PMOS.

| figure | what it is |
|---|---|
| tail_headroom_mv, pair_headroom_mv | headroom of the tail XM5 and of the input device XM2 (mV) |
| sink_headroom_mv, cascode_headroom_mv | headroom of the sink XM7 and of its cascode XM8 (mV) |
| load_headroom_mv, stage2_headroom_mv | headroom of the PMOS load XM4 and of the second stage XM6 (mV) |
| nbias_v, vcas_v, tail_v, out_v | the bias lines nbias and vcas, the tail node and OUT (V) |
| gm_pair_us, gm_stage2_us | gm of XM2 and XM6 (uS); gm_pair_us is the gm1 of the hand UGF gm1 / (2 pi Cc) |

## Study

TPE (Optuna 5.1), seed 1, 150 trials. Trial 0 is the design file's point; from S5 on, trial 1 is
the same point with lb = 2 um, where the hand figure of run K puts the core's spread at half.

Variables:
- the OTA's widths, lengths and finger counts;
- the finger of the bias core and of XMN1's mirrors XM5 and XM7, 2 lb / lb um with lb 1 to 3 um in 0.5 um
  steps (from S5 on; lb was 1 um before): W/L stays 2, so lb buys the core's matching by area alone;
- the side of the Cc units and the length of the rppd in XRZ;
- the bias resistor XR1 (the bias current) and the vcas diodes;
- VCM, 0.55 to 0.75 V in 25 mV steps, held at 0.65 V from S6 on (below);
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
- ota_ugf's normal tail below 20 MHz, from the 40 samples' mean and sigma, at most 0.3 % (from S5 on)

The Monte Carlo:
- runs only for a trial that meets the rest;
- uses 40 seeds at ss_wcs_1v08, with the kit's mismatch libraries as signoff uses them;
- judges each sample on the four rows at their limits.

Objective: the total current at tt_1v20 (two OTAs and the bias), plus 500 uA x (1 - yield).

The tail statistic follows the counted rate (issue 28). Trial 0 of S5 and S6 is S4's point. There the 40 samples of
ota_ac give ugf 24.65 MHz mean, 2.27 MHz sigma and a tail of 2.02 %. The block's mc deck over 400 seeds
counts 1.5 % at the same point, with a normal tail of 2.55 % (run M1, below). The statistic reads above the count,
within a factor of 2. Trial 1, the same point with lb = 2 um, gives sigma 1.17 MHz (0.52 of trial 0's)
at 25.30 MHz mean. The hand figure of run K predicts this: four times the area halves the sigma of the
core and of its mirrors. Run G's groups scaled that way give 1.38 of 2.75 MHz (0.50 of the whole).

| run | commit, command, date | trials with MC | best | what it showed |
|---|---|---|---|---|
| H1 | hand point (`design/ota_miller.yaml` at 456f06b), `python3 -m kascal.sizing.report --design ...`, 2026-12-23 | | 221.0 uA | gain 59.15 dB at fs_bcs_1v08; Monte Carlo 29 of 40 |
| S1 | 4d028b7, `make sizing SIZING_TRIALS=150`, 2026-12-22 | 39 feasible | 205.6 uA, VCM 0.70 | every row met, but the sink's cascode sat at V_DS - V_DSAT = -0.07 mV at tt_1v20 (vcas 0.99 V): headroom constraint added |
| S2 | 456f06b, same command, 2026-12-23 | 20 (13 feasible) | 149.4 uA, VCM 0.625, tg_4_10 on X | az_pm 52.5 deg with the small switch, whose R_on at VCM is 2481 ohm at ss_1v08, over the 758 ohm that architecture 1.3 asks for (tg_12_30 there is 827 ohm at 0.625 V): R_on constraint added |
| S3 | fa12b59, same command, 2026-12-23 | stopped after 116 of 150 trials, none feasible | | tg_4_10 drew 110 of the 116 trials; its least R_on at VCM was 815 ohm (VCM 0.75 V), never within 758 ohm: tg_4_10 left the switch choices |
| S4 | bd2fc91, same command, 2026-12-23 | 28 (28 feasible) | 153.2 uA, VCM 0.65, tg_12_30 (trial 138) | the design file until S6; ota_ugf misses 1.5 % of 400 seeds in the block's mc deck (runs M1, M2) |
| S5 | 53543e7, same command, 2026-12-24 | 61 (58 feasible) | 91.6 uA, VCM 0.70, lb 3 um (trial 149) | not taken: VCM 0.70 V would move the X switch's charge rows of issue 27 and the primitives' rows measured at 0.65 V; VCM held from S6 on |
| S6 | 235f5fb, same command, 2026-12-24 | 65 (49 feasible) | 106.7 uA, VCM 0.65, lb 1.5 um (trial 146) | the design file now |

Time on this machine (8 cores, 8 workers, one ngspice thread each):
| run | whole study | trials that stop at the corners | trials with the Monte Carlo |
|---|---|---|---|
| S1 | 883.9 s | not timed a trial (timing was added after S1) | |
| S2 | 592.9 s | 130, 2.44 s each (1.6 to 3.6 s) | 20, 13.8 s each (10.8 to 17.9 s) |
| S3 | stopped at 116 trials | 116, 2.16 s each (1.6 to 3.4 s) | none |
| S4 | 892.4 s | 122, 3.01 s each (1.5 to 4.2 s) | 28, 18.8 s each (13.9 to 23.9 s) |
| S5 | 1135.2 s | 89, 2.74 s each (1.7 to 4.8 s) | 61, 14.6 s each (12.6 to 18.7 s) |
| S6 | 1216.7 s | 85, 2.64 s each (1.6 to 4.3 s) | 65, 15.3 s each (11.8 to 21.8 s) |

- A trial that stops at the corners makes 19 runs: ota_ac, loop and ota_op at six corners, and tg_ron.
- A trial with the Monte Carlo makes 80 more: ota_ac and loop at 40 seeds.
- Other work shared the cores during S4 (signoff runs and tests), so its trials took longer than S2's.
- `make sizing` in all, with the report after it: 15 min 18 s for S4.

## The chosen point (S6) and signoff

Design file `design/ota_miller.yaml` from S6 (trial 146). Its figures at all 17 corners, the Monte Carlo, the
headroom and the switches' R_on are in `doc/ota_sizing_figures.md` (`make sizing-report` at 235f5fb).

| figure | S6 | S4 (the design file until 4efbdfb) |
|---|---|---|
| total current at tt_1v20 (two OTAs and the bias) | 106.7 uA | 153.2 uA |
| bias core and XMN1's mirrors, a finger | 3 / 1.5 um (lb 1.5 um) | 2 / 1 um |
| input pair; load | 6 / 1.5 um, m = 4; 5 / 1.25 um, m = 4 | 5 / 1.25 um, m = 4; 5 / 1 um, m = 4 |
| Cc; Rz | four 14.75 um units, 1315 fF; 17.5 um of rppd | four 14 um units; 10.5 um |
| R1 | 27 um of rppd | 24 um |
| ugf at ss_wcs_1v08, nominal | 27.49 MHz | 24.66 MHz |
| ugf over the study's 40 samples at ss_wcs_1v08: mean, sigma, tail below 20 MHz | 27.43 MHz, 2.39 MHz, 0.09 % | 24.65 MHz, 2.27 MHz, 2.02 % |
| least ugf over those 40 samples | 22.42 MHz | 20.11 MHz |
| OTA offset at ss_wcs_1v08; residual after ten cycles | mean -2.83 mV, sigma 1.04 mV; at most 0.047 mV (budget 0.2 mV) | -1.55 mV, 1.25 mV; 0.052 mV |
| tail V_DS - V_DSAT at ss_*_1v08 | 181 mV (wcs), 160 mV (bcs) | 159 mV, 137 mV |
| R_on of tg_12_30 on X at VCM 0.65 V, ss_*_1v08 | 617 ohm (row tg_x_ron: 758) | 617 ohm |

The S4 figures are from study S4 and from `make sizing-report` at 83845bb (this page, above). The S6 figures
are from study S6 and from the report at 235f5fb.

- S6 reaches its UGF with less current because the nulling zero sits below the crossing. Rz (9.1 kohm at
  tt_1v20) is above 1/gm2 (1.73 kohm), so the zero lies at 16.4 MHz in the left half plane and lifts |A|
  there. The UGF is 38.07 MHz against gm1 / (2 pi Cc) = 24.29 MHz (report, hand check).
- Its standard deviation under mismatch is about S4's; its mean is 2.8 MHz higher. The tail falls
  from 2.02 % to 0.09 % because the mean is higher, not because sigma is smaller.
- S6 is not the least current in the study's own space. CI's three-trial smoke run (`make sizing-smoke`
  at 112df52, 2026-12-24) makes S6's point with lb = 2 um its trial 1. That trial is feasible at 106.19 uA,
  0.5 uA under S6's best. TPE did not visit it in 150 trials.

Signoff with S6's sizes, both variants (ota_miller and bias_gen drawn again from the design file):

| run | commit | command | date |
|---|---|---|---|
| Z1 | 4efbdfb | `make gds netlist check-rings`, then `signoff run signoff/mismatch_amp.toml` (layout variant), sharing the cores with run M3 | 2026-12-24 |
| Z2 | 4efbdfb, with the cc_quarter patch of c092b95 | `signoff run signoff/mismatch_amp.toml -D view=schematic -D gds=`, sharing the cores with runs M3 and M4 | 2026-12-24 |

- Z1: DRC, LVS and PEX PASS on 5 of 5 cells, ota_miller and bias_gen among them, and the guard rings
  PASS (`make check-rings`).
- Z1's cc_quarter fault failed to build: with units of 7.375 um, the top plate bridges fell off the
  5 nm grid. c092b95 plants it at 7.37 um. Z2 caught it with ota_pm/schematic at 22.68 deg
  (ff_bcs_1v32). The layout variant's faults ran again in `.ci/run` at the commit that closes issue 28.
- Both ended SIGNOFF OPEN, every failing item on a row of `signoff/pending`.

In the layout variant, rows of the OTA and the bias are judged on the extracted ota_miller and bias_gen.
x_switch_charge is judged with A1, bias_gen, the switches and cap_cc8 extracted. The block's own rows
run on its schematic in both variants (no block layout yet, issue 19), so they read the same in both.

| row | limit | schematic (Z2) | layout variant (Z1) |
|---|---|---|---|
| ota_gain | >= 60 dB | 65.68 (fs_bcs_1v08) | 65.68 (fs_bcs_1v08) |
| ota_ugf | >= 20 MHz | 27.49 (ss_wcs_1v08) | 27.19 (ss_wcs_1v08) |
| ota_pm | >= 55 deg | 65.23 (ff_bcs_1v32) | 67.33 (ff_bcs_1v32) |
| az_pm | >= 45 deg | 66.70 (ff_bcs_1v08) | 67.44 (ff_bcs_1v08) |
| bias_settle | <= 10 us | 0.306 (ss_wcs_1v08) | 0.306 (ss_wcs_1v08) |
| psrr (stretch) | >= 40 dB | 53.02 (ff_bcs_1v08) | 53.01 (ff_bcs_1v08) |
| loop_pm (stretch) | >= 45 deg | 87.31 (ss_bcs_1v08) | 86.99 (ss_bcs_1v08) |
| x_switch_charge | -0.31 to +0.31 fC | -0.112 to +0.176 (sf_bcs_1v08) | -0.105 (fs_wcs_1v32) to +0.051 |
| x_switch_charge_aim (stretch) | -0.1 to +0.1 fC | missed at 4 corners (+0.176 at sf_bcs_1v08) | missed at fs_wcs_1v32 (-0.105) |
| supply_current | <= 250 uA | 106.5 (tt_1v20) | as schematic |
| supply_every_corner (stretch) | <= 250 uA | 132.9 (ff_bcs_1v32) | as schematic |
| ratio_error | -0.25 to +0.25 % | -0.0415 (sf_bcs_1v08), 83 % of the limit left | as schematic |
| sense_0995 | 0.01 to 0.1 V/V | +0.0445 to +0.0501 | as schematic |
| sense_1005 | -0.1 to -0.01 V/V | -0.0550 to -0.0493 | as schematic |
| resolve_bench_0999 (stretch) | 0.005 to 0.015 V/V | +0.00571 (sf_bcs_1v08) to +0.01142 | as schematic |
| resolve_bench_1001 (stretch) | -0.015 to -0.005 V/V | -0.01414 (sf_bcs_1v08) to -0.00846 | as schematic |
| err_calibrated (stretch) | -0.25 to +0.25 % | -0.0198 (ff_bcs_1v08) | as schematic |
| startup | <= 20 us | 0.348 (ss_wcs_1v08) | as schematic |
| mc_yield | >= 0.9 (36 of 40) | 40 of 40 | 40 of 40 |

- Every binding row is met at 17 corners in both variants. mc_yield is 40 of 40 in both; with S4 it
  was 39 of 40 in each (doc/x_switch.md run A).
- The drv_* rows read phase_drv alone and are unchanged (doc/phase_drv.md).
- Against S4, after CA (doc/x_switch.md run A at 9b1a2b4):
  - ratio_error moved from -0.0332 % to -0.0415 %.
  - resolve_bench_0999's least moved from +0.00649 to +0.00571 V/V, 0.00071 V/V inside its bound.
  - x_switch_charge's greatest on the schematic moved from +0.162 to +0.176 fC.
- The stretch rows that S4 missed are still missed: x_switch_charge_aim, and drv_skew_x_aim
  (phase_drv's).

Second simulation: `python3 benches/studies/ota_vs_signoff.py` ran at cdbfb01 (2026-12-23) with S4's sizes, and again at
112df52 (2026-12-24) with S6's, with the same outcome both times (below).
- It runs `signoff sim ... --schematic` for ota_ac and loop at the five hard corners.
- It also runs the 40 seeds at ss_wcs_1v08 (`--samples 40`).
- It compares each figure with the study's `best` in the design file.
- All 50 figures agreed to every printed digit (relative difference 0).
- The yield was 40 of 40 in both.
- The study therefore assembles the same decks, netlists and models that signoff does.

The az_pm case predicted RST to lose 9 to 11 deg against P2 (design review, case S3). At S4, RST
loses 6.3 to 9.2 deg against P2 over the 17 corners (report); at S6, 7.0 to 8.3 deg (report at 235f5fb).

## ota_ugf under mismatch (issue 28)

The block's mc deck (`benches/mc.sp`, row mc_yield) judges in each sample the deck's own ota_miller
with its bias_gen, a separate draw from A1 and A2, and the block itself. `make mc-rate` runs it at
ss_wcs_1v08 over seeds 1 to 400, on the schematic and in the layout variant (ota_miller, bias_gen,
the switches and cap_cc8 extracted; the block's own wiring and phase_drv on their schematics), and judges each sample as the yield flag does
(`benches/studies/mc_rate.py`, `tests/test_mc_rate.py`). Seeds 1 to 40 are CI's: sample 29 of the
schematic run reads 19.19 MHz, as in doc/x_switch.md run A, and is its one miss among them.

| run | commit | command | date |
|---|---|---|---|
| M1 | 8f9c216 | `signoff sim signoff/mismatch_amp.toml mc --corner ss_wcs_1v08 --samples 400 --schematic -j 4 --out build/studies/mc_rate/schematic`, then `python3 benches/studies/mc_rate.py build/studies/mc_rate/schematic/spec` (the first and third lines of `make mc-rate`) | 2026-12-24 |
| M2 | 8f9c216 | the same without `--schematic`, `-j 7`, `--out build/studies/mc_rate/layout` (the second and fourth lines) | 2026-12-24 |
| G | 3a03ce5 | `python3 benches/studies/ugf_spread.py groups build/studies/mc_rate/schematic --samples 200 --out build/studies/mc_rate/spread` | 2026-12-24 |
| K | 3a03ce5 | `python3 benches/studies/ugf_spread.py hand build/studies/mc_rate/schematic --out build/studies/mc_rate/spread` | 2026-12-24 |

The simulations of the four ran from a working tree at 9b1a2b4 holding the two scripts as committed
at 3a03ce5; no schematic, bench, cell or limit differs between 9b1a2b4 and 8f9c216. The rates of M1 and
M2 were read again at 8f9c216.

### The miss rate with S4's sizes (runs M1 and M2)

| row | limit | schematic: misses of 400 | rate (95 % interval) | normal tail | layout variant: misses of 400 | rate (95 % interval) | normal tail |
|---|---|---|---|---|---|---|---|
| ota_ugf | >= 20 MHz | 6 (samples 29, 114, 149, 266, 368, 382) | 1.5 % (0.55 to 3.24 %) | 2.55 % | 8 (samples 20, 80, 120, 184, 195, 233, 249, 281) | 2.0 % (0.87 to 3.90 %) | 3.93 % |
| ota_gain | >= 60 dB | 0 | 0 (0 to 0.92 %) | under 1e-60 % | 0 | 0 (0 to 0.92 %) | under 1e-60 % |
| ota_pm | >= 55 deg | 0 | 0 (0 to 0.92 %) | under 1e-200 % | 0 | 0 (0 to 0.92 %) | under 1e-200 % |
| supply_current | <= 250 uA | 0 | 0 (0 to 0.92 %) | under 1e-50 % | 0 | 0 (0 to 0.92 %) | under 1e-50 % |
| ratio_error | -0.25 to +0.25 % | 0 | 0 (0 to 0.92 %) | 3.0e-6 % | 0 | 0 (0 to 0.92 %) | 1.0e-6 % |
| all_pass (mc_yield's sample verdict) | all five | 6 | 1.5 % (0.55 to 3.24 %) | | 8 | 2.0 % (0.87 to 3.90 %) | |

| ugf_hz over 400 samples | schematic (M1) | layout variant (M2) |
|---|---|---|
| mean | 24.93 MHz | 24.51 MHz |
| sigma | 2.52 MHz | 2.56 MHz |
| least | 18.76 MHz | 18.47 MHz |
| skewness | +0.16 | +0.52 |
| misses among seeds 1 to 40 (CI's) | 1 (sample 29, 19.19 MHz) | 1 (sample 20, 19.57 MHz) |

- The interval is the exact binomial (Clopper-Pearson) one. The normal tail is the share of a normal
  law with the 400 samples' mean and sigma outside the row's limits: the second source of the rate.
- Every miss is on ota_ugf alone. The rate is 1.5 % on the schematic and 2.0 % in the layout
  variant, under the 3 % of architecture 1.5's yield line, but the upper end of each interval (3.24
  and 3.90 %) is above it: 400 seeds do not show the line held.
- The normal tail reads above the count in both views (2.55 against 1.5 %, 3.93 against 2.0 %), and
  in the layout variant just outside the count's interval. The samples lean to high UGF (skewness
  +0.16 and +0.52), so a normal law of the same sigma puts more of them below 20 MHz than there are.
- A fresh draw of mc_yield's 40 samples fails the row (five misses or more) 0.03 % of the time at
  the schematic's rate and 0.12 % at the layout variant's; at the upper ends of the intervals, 0.91
  and 1.91 %.
- idd_ua spreads by 8.52 uA about 118.7 uA (7.2 %) on the schematic: every current of the block
  mirrors the one bias core.

### Where the spread comes from, S4's sizes (runs G and K)

Run G writes `benches/ota_ac.sp` under the header of mc samples 1 to 200 (the kit's mismatch
sections and each sample's seed) and switches off the mismatch (mm_ok=0) of every device of
ota_miller and bias_gen outside one group at a time. Its draws are not the mc deck's (the block
is left out), so its sigma is a second estimate of the same spread.

| group | devices | sigma(ugf_hz) (MHz) | share of the variance |
|---|---|---|---|
| all | every device | 2.75 | 1 |
| bias core | bias_gen XMN1, XMN2, XR1, XMP1, XMP2, XMS1..3 | 2.67 | 0.944 |
| its mirrors | XM5, XM7; bias_gen XMP3, XMD1, XMD2 | 0.52 | 0.036 |
| input pair and load | XM1..XM4, XDUM | 0.11 | 0.002 |
| second stage | XM6, XM8, XRZ, XCC1..4 | 0.19 | 0.005 |
| none | | 0 (nominal 24.66 MHz) | |

The four shares add up to 0.987 of the whole: the spread is nearly linear in the draws.

Hand figure (run K): from group none's operating point at ss_wcs_1v08 and the kit's V_T mismatch
(sg13g2_moslv_mismatch.lib: 3.9 mV um for the NMOS, 2.2 mV um for the PMOS).
- Bias core: with MN2's source on R, dI/I = (dVT1 - dVT2 + I e / gm1) / D, D = I (1/gm2 + (1 +
  gmb2/gm2) R - 1/gm1), e the PMOS mirror's relative error. At I = 5.92 uA, R = 13.56 kohm
  (I R = 79.8 mV), gm1 = 72.7 uS, gm2 = 114.3 uS, gmb2 = 14.6 uS: D = 60.8 mV.
- M5 mirrors MN1 at gm/I = 12.5 /V, so MN1's V_T moves the tail twice: through the loop (1/D =
  16.4 /V) and through the mirror (12.5 /V). With sigma(V_T) 2.76 mV for MN1 (2 um2), 1.38 mV for
  MN2 (8 um2) and e at 1.52 %, the tail current spreads by 9.13 % (sigma), the core alone.
- The UGF follows the tail current as x = d ln gm / d ln I of the input pair: 0.78 at its gm/I of
  21.5 /V (inversion coefficient 0.53, slope factor 1.3 assumed). From run K3 on, x comes from the
  OTA's small-signal model with its nulling resistor (below, "The hand figure's x with the nulling zero").

| group | hand (MHz) | run G (MHz) | hand / run G |
|---|---|---|---|
| bias core | 1.76 | 2.67 | 0.66 |
| the tail mirror M5 (hand) against the mirrors group (run G) | 0.38 | 0.52 | 0.74 |

- The hand figure leaves out R's own mismatch, M7 and the cascode bias, and the loop's second-order
  terms; it reads low by about a third, within a factor of 2 at the one point.
- The bias core carries 94 % of the variance (run G). By the hand figure MN1's V_T carries 78 % of
  the core's (8.06 of 9.13 %): the smallest NMOS of the constant-gm loop (2 um2), weighed 29.2 /V.
  At the same W/L and current, four times the area of MN1, MN2 and the PMOS mirror halves the
  core's part; a larger I R lowers the weight of each volt. Study S6 takes the first lever in part (lb = 1.5 um, 2.25 times the area; below).

### After the sizing: S6 (runs M3, M4, G2, G1x, K2, K3)

| run | commit | command | date |
|---|---|---|---|
| M3 | 4efbdfb | `signoff sim signoff/mismatch_amp.toml mc --corner ss_wcs_1v08 --samples 400 --schematic -j 4 --out build/studies/mc_rate/schematic`, then `python3 benches/studies/mc_rate.py build/studies/mc_rate/schematic/spec --samples 400` at 112df52 | 2026-12-24 |
| M4 | 112df52 | the same without `--schematic`, `-j 8`, `--out build/studies/mc_rate/layout` | 2026-12-24 |
| G2 | 2f823a2 | `python3 benches/studies/ugf_spread.py groups build/studies/mc_rate/schematic --samples 200 --jobs 3 --out build/studies/mc_rate/spread` (on M3's samples) | 2026-12-24 |
| G1x | 2f823a2 | the same on run M1's samples (S4's sizes, kept under build/studies/mc_rate_s4), `--out build/studies/mc_rate_s4/spread_x`: run G again, for x_core | 2026-12-24 |
| K2 | 112df52 | `python3 benches/studies/ugf_spread.py hand build/studies/mc_rate/schematic --out build/studies/mc_rate/spread` | 2026-12-24 |
| K3 | working tree on cd1c9d4 | `signoff sim signoff/mismatch_amp.toml mc --corner ss_wcs_1v08 --samples 2 --schematic -j 2 --out build/studies/mc_rate/schematic`, then `python3 benches/studies/ugf_spread.py hand build/studies/mc_rate/schematic --out build/studies/mc_rate/spread` | 2026-12-24 |

| row | S4, schematic (M1) | S6, schematic (M3) | S4, layout variant (M2) | S6, layout variant (M4) |
|---|---|---|---|---|
| ota_ugf misses of 400 | 6 | 0 | 8 | 1 (sample 76) |
| rate (95 % interval) | 1.5 % (0.55 to 3.24 %) | 0 (0 to 0.92 %) | 2.0 % (0.87 to 3.90 %) | 0.25 % (0.006 to 1.39 %) |
| normal tail (second source) | 2.55 % | 0.22 % | 3.93 % | 0.50 % |
| ugf_hz mean, sigma | 24.93, 2.52 MHz | 27.71, 2.71 MHz | 24.51, 2.56 MHz | 27.09, 2.75 MHz |
| ugf_hz least; skewness | 18.76 MHz; +0.16 | 20.73 MHz; +0.03 | 18.47 MHz; +0.52 | 19.13 MHz; +0.01 |
| all_pass misses (mc_yield's sample verdict) | 6 | 0 | 8 | 1 |
| idd_ua mean, sigma | 118.7, 8.52 uA | 84.0, 4.18 uA | | 83.5, 4.23 uA |

- ota_gain, ota_pm, supply_current and ratio_error miss no sample of 400 in any of the four runs.
- On the schematic, S6 misses none of 400. In the layout variant it misses one, sample 76 at 19.13 MHz.
  The intervals' upper ends, 0.92 and 1.39 %, are both under architecture 1.5's 3 %. The normal tails
  (0.22 and 0.50 %) agree with the counts.
- Seeds 1 to 40, CI's, miss none in either view, so mc_yield reads 40 of 40 in both (runs Z1 and Z2).
- A fresh draw of mc_yield's 40 samples fails the row 6e-6 % of the time at the layout variant's rate,
  and 0.022 % at its interval's upper end (0.0033 % at the schematic's). With S4's sizes the figures were
  0.03 to 1.91 % (runs M1, M2).
- Every row is again met at 17 corners in both variants (runs Z1 and Z2, above).

With MDECAP in the block (doc/a2_switch.md), the same sizes over 400 seeds again:

| run | commit | command | date |
|---|---|---|---|
| M5 | 29886b3 | `make mc-rate`, its schematic lines: `signoff sim signoff/mismatch_amp.toml mc --corner ss_wcs_1v08 --samples 400 --schematic --out build/studies/mc_rate/schematic`, then `python3 benches/studies/mc_rate.py build/studies/mc_rate/schematic/spec --samples 400`; the whole target took 65 min 38 s on 8 cores | 2026-12-24 |
| M6 | 29886b3 | the same target's layout-variant lines, `--out build/studies/mc_rate/layout` | 2026-12-24 |

| row | S6, schematic (M3) | S6 with MDECAP, schematic (M5) | S6, layout variant (M4) | S6 with MDECAP, layout variant (M6) |
|---|---|---|---|---|
| ota_ugf misses of 400 | 0 | 3 (samples 1, 3, 194) | 1 (sample 76) | 1 (sample 274) |
| rate (95 % interval) | 0 (0 to 0.92 %) | 0.75 % (0.15 to 2.18 %) | 0.25 % (0.006 to 1.39 %) | 0.25 % (0.006 to 1.39 %) |
| normal tail (second source) | 0.22 % | 0.62 % | 0.50 % | 0.32 % |
| ugf_hz mean, sigma | 27.71, 2.71 MHz | 27.69, 3.07 MHz | 27.09, 2.75 MHz | 27.35, 2.70 MHz |
| ugf_hz least; skewness | 20.73 MHz; +0.03 | 18.98 MHz; +0.24 | 19.13 MHz; +0.01 | 19.94 MHz; +0.22 |
| all_pass misses | 0 | 3 | 1 | 1 |
| idd_ua mean, sigma | 84.0, 4.18 uA | 84.0, 4.18 uA | 83.5, 4.23 uA | 83.5, 4.23 uA |
| mc_yield over the 400 | 1.0 | 0.9925 | 0.9975 | 0.9975 |

- MDECAP adds a device to the block's netlist, and the sizes are S6's. idd_ua reads M3's and M4's
  figures to three digits, which suggests that the block's own devices kept their draws and that only
  the deck's separate OTA and its bias_gen, on which ota_ugf is measured, drew again; this was not
  compared sample by sample, since M3's and M4's runs are not kept.
- ota_gain, ota_pm, supply_current and ratio_error again miss no sample of 400.
- Both intervals' upper ends, 2.18 % on the schematic and 1.39 % in the layout variant, are under
  architecture 1.5's 3 %.
- Samples 1 and 3 are CI's: mc_yield's 40 samples read 38 of 40 on the schematic (doc/a2_switch.md
  run W1, 18.98 and 19.91 MHz), the same two misses M5 finds among its first 40.
- A fresh draw of mc_yield's 40 samples fails the row 0.0013 % of the time at M5's rate, and 0.17 %
  at its interval's upper end (layout variant, M6: 6e-6 % and 0.022 %).
- The schematic's sigma(ugf_hz) reads 3.07 MHz against M3's 2.71 MHz, and G2's 200 draws of the OTA
  alone read 2.92 MHz. For a normal spread a 400-sample sigma scatters by about 0.1 MHz, so the
  difference is larger than a new draw would give; no run here splits it.
- The target's groups and hand lines read G2's and K3's figures again to the digits printed above
  (sigma 2.92 MHz, core share 0.955, x 1.86; core 3.30 MHz, 1.16 of G2): they simulate the OTA with
  its bias alone, in which MDECAP has no part.

Shares of sigma(ugf_hz), S6 (run G2), with S4's beside them (run G; G1x gives the same shares):

| group | S4: sigma (MHz), share | S6: sigma (MHz), share |
|---|---|---|
| all | 2.75, 1 | 2.92, 1 |
| bias core | 2.67, 0.944 | 2.85, 0.955 |
| its mirrors | 0.52, 0.036 | 0.52, 0.031 |
| input pair and load | 0.11, 0.002 | 0.10, 0.001 |
| second stage | 0.19, 0.005 | 0.28, 0.009 |
| sum of the four shares | 0.987 | 0.996 |

Why S6's sigma did not fall:

| figure | S4 | S6 | from |
|---|---|---|---|
| core's spread of the OTA's current, sigma / mean (group core) | 7.96 % | 5.60 % | G1x, G2 (idd_ota_ua) |
| the same, hand figure | 9.13 % | 6.24 % | K, K2 (core_i_pct) |
| x: d ln ugf / d ln I, slope over the core group's draws | 1.34 | 1.86 | G1x, G2 (x_core) |
| x, hand figure from the input pair's gm/I | 0.78 | 0.80 | K, K2 |
| x, hand figure from the OTA's small-signal model (below) | - | 1.92 (1.03 of G2) | K3 |
| core's sigma(ugf_hz), hand figure with the pair's x | 1.76 MHz (0.66 of G) | 1.37 MHz (0.48 of G2) | K, K2 |
| core's sigma(ugf_hz), hand figure with the model's x | - | 3.30 MHz (1.16 of G2) | K3 |

- The larger core works. The core's share of the current's spread fell from 7.96 to 5.60 %, about
  1/1.5 for 2.25 times the area, and the hand figure reads both within 15 %.
- The UGF now follows the current more steeply: x rose from 1.34 to 1.86.
  - At S6, Rz (9.1 kohm) is five times 1/gm2, so the nulling zero (16.4 MHz at tt_1v20) sits below
    the crossing.
  - Above the zero, |A| no longer falls as gm1 / (2 pi f Cc). It flattens at about gm1 (Rz - 1/gm2)
    until the output pole, and gm1 and gm2 both follow the bias current.
  - So the UGF's spread stayed near 10.5 % of its value. The tail fell because the mean moved
    2.8 MHz further from 20 MHz.
- With the input pair's x, the hand figure read 0.48 of run G2 at S6, just outside the factor of 2
  that item 2 of issue 28 asks for at one point. At S4 it read 0.66 (run K against run G).
  - The miss was its x. The pair's gm/I alone leaves out the zero, which lifts x above that.
  - With the slope of G2 in place of 0.80, the hand figure gives 6.24 % x 1.86 x 27.48 MHz = 3.19 MHz,
    1.12 times G2's 2.85.
- From run K3 on, the hand figure takes x from the crossing of the OTA's small-signal model (below).
  At S6 this gives 1.92, 1.03 of G2's slope. The core's sigma(ugf_hz) becomes 6.24 % x 1.92 x 27.48 MHz
  = 3.30 MHz, 1.16 of G2's 2.85.

### The hand figure's x with the nulling zero (run K3)

The hand figure's x = d ln ugf / d ln I is the slope of the crossing of ota_miller's small-signal
model at group none's operating point, ss_wcs_1v08 (`benches/studies/ugf_spread.py`). Here gm1 is
the input pair's and gm2 is M6's. The model has the nodes o1 and out:
- The first stage feeds o1 with M2's gm directly and M1's through the mirror, whose node o1n makes
  the pole gm3 / Cm.
- o1 carries G1 (M2, M4) and C1 (M6's gate, the drains' junctions). out carries G2 (M6 and the
  cascoded sink) and CL (the 2 pF load and the drains).
- Rz in series with Cc joins o1 and out, and so does M6's gate-drain overlap.

Every capacitance is the operating point's: intrinsic gate capacitance, overlaps and drain junctions.
Rz is the rppd's AC resistance and Cc the four units' capacitance, both at the corner. At S6 (K3):
Rz = 9.79 kohm, Cc = 1445 fF, Cm = 376 fF, C1 = 148 fF, M6's gate-drain overlap 41 fF, CL = 2041 fF.
The model moves the bias current by 1 % either way:
- each gm scales as I^x, with x from its gm/I (EKV, slope factor 1.3 assumed): at S6, 0.80 for the
  pair, 0.67 for the mirror and 0.85 for M6;
- each conductance scales as I;
- Rz, Cc and the capacitances stay.

The crossing is the model's first fall of |A| through 1, as ota_ac finds it.

On paper first. Leave out C1, the mirror's pole and the conductances. Then A = (gm1 / s Cc) (1 + s tz)
/ (1 + s tp), with tz = Cc (Rz - 1/gm2) and tp = CL / gm2. |A| = 1 is a quadratic in w^2:
Cc^2 tp^2 w^4 + (Cc^2 - gm1^2 tz^2) w^2 - gm1^2 = 0.
- With the zero and the output pole far above the crossing, w = gm1 / Cc, and x is the pair's own x
  (runs K, K2).
- With both far below, w = gm1 (gm2 Rz - 1) / CL and x = x1 + x2 gm2 Rz / (gm2 Rz - 1), x1 the pair's
  and x2 M6's. gm2 and Rz do not cancel, since Rz stays while gm2 follows the current. At S6 gm2 Rz = 4.72, so x tends to
  0.80 + 0.85 x 1.27 = 1.88.
- S6's zero lies at 14.3 MHz at ss_wcs_1v08, below its crossing (27.48 MHz), so S6 follows the
  current more steeply than the pair's x alone, as run G2 found.

The model built up a step at a time (ss_wcs_1v08, group none):

| model | S6 (K3): ugf (MHz), x |
|---|---|
| gm1 / (2 pi Cc), the pair's x | 18.24, 0.80 |
| with Rz's zero and the output pole | 32.23, 2.22 |
| with the mirror's pole (47.3 MHz) | 27.04, 1.85 |
| with C1 and M6's gate-drain overlap: the hand figure | 26.99, 1.92 |
| ota_ac's ugf (group none); x_core over the core group's draws | 27.48 (K3), 1.86 (G2) |
| hand figure / simulation | 0.98, 1.03 |

- At S6, the zero and the output pole alone put the crossing 17 % high and x at 1.19 times G2's. The
  mirror's pole brings both within 3 %.
- The core moves the currents of both stages; M5 moves the first stage's alone. For M5, x is the
  model's with gm2 and G2 held: 1.18 at S6. The tail mirror's hand figure is then 0.46 MHz (0.88 of
  G2's mirrors group, 0.52 MHz).
- The core's hand figure reads high by about a sixth: 3.30 MHz (1.16 of G2). Most of that excess is
  in the core's current spread, which the hand figure puts at 1.11 times run G2's.
- The study prints x / 1.86 and the core's sigma / 2.85 MHz (run G2's figures) and stops when either
  lies outside 1 +- 0.30. `tests/test_ugf_spread.py` holds K3's log (`tests/cases/ugf_spread_hand_k3.txt`)
  to the same line, beside model cases worked by hand.
- K3's signoff run draws two samples, since signoff refuses one. The hand figure reads sample 1 with every
  mismatch of ota_miller and bias_gen switched off.

## Open and weak points

- Start-up branch: the bench does not show it is needed.
  - With XMS3 taken out, bias_gen still starts from the ramp at all 17 corners, settling in 0.17 to 0.39 us (`benches/studies/bias_nostart.py`, cdbfb01).
  - The listed miss is `tests/test_bias_startup_miss.py` (pending kascal:case:startup_branch).
- ota_ugf still has the least room under mismatch, though less so since S6.
  - At S6 its least over the study's 40 samples is 22.42 MHz. Over 400 seeds of the block's mc deck it
    misses none on the schematic (run M3) and one in the layout variant (run M4); with MDECAP in the
    block, three (0.15 to 2.18 %) and one (runs M5, M6).
  - Its spread is still about 10 % of its value, 95 % of it from the bias core. S6's UGF follows the
    current as I^1.86, since the nulling zero sits below the crossing (above).
  - A sizing that lowers sigma itself would need the core's area together with a UGF that follows the
    current less steeply. A zero above the crossing does that, at the cost of current.
- The 106.7 uA leaves out the clock driver (phase_drv not drawn). The row supply_current (250 uA) is the block's.
- In the loop bench, C3 is eight kit cap_cmim units written in the deck (no C3 cell yet).
  - tg_12_30, tg_4_10 and cap_cc8 are simulated from their schematics in this configuration.
- The series probe reads P1's margin up to 2.50 deg above the L-C break at S6 (1.82 deg at S4). The binding
  RST and P2 cases agree within 1.11 deg (0.54 deg at S4).
