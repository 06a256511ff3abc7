# pair_mirror: systematic offset of the pairs and ratio of the mirrors, as extracted

Generators `kascal/primitives/mos_pair.py`, `mos_mirror.py` (rows from `mos_row.py`); cells
`kascal/cells/pair_n10.py`, `pair_n4.py`, `mirror_n_1to2.py`, `mirror_p_1to1.py`; schematics
`schematics/*.spice`, written apart from the layout. Benches `benches/pair_offset.sp`,
`benches/mirror_ratio.sp`. No mismatch is simulated: every figure here is the layout's systematic
part (extracted wiring R; at DC the extracted C plays no part).

## Cells

| cell | device | a side | fingers (pitch) | order, dummies outside | ring | cell |
|---|---|---|---|---|---|---|
| pair_n10 | sg13_lv_nmos | 10 / 0.5 um | 4 x 2.5 um a side (0.88 um) | A B B A (units of 2 fingers, S D S); 1 dummy finger each end, gate VSS, S/D on s | ptap, VSS | 12.46 x 9.31 um |
| pair_n4 | sg13_lv_nmos | 4 / 0.5 um | 4 x 1 um a side (0.88 um) | A B B A; dummies as pair_n10 | ptap, VSS | 12.46 x 7.81 um |
| mirror_n_1to2 | sg13_lv_nmos | ref 4 / 1 um, out 8 / 1 um | 2 + 4 x 2 um (1.38 um) | out ref out (palindrome); 1 dummy finger each end, all on VSS | ptap, VSS | 14.70 x 8.21 um |
| mirror_p_1to1 | sg13_lv_pmos | 10 / 0.5 um | 4 + 4 x 2.5 um (0.88 um) | ref out out ref (palindrome); 1 dummy finger each end, all on VDD | ntap, VDD | 12.88 x 9.13 um |

- Every finger has one Via1 from its Metal1 stub to its Metal2 bus; buses span the row; pins at the left end.
- The diode of each mirror: Metal3 strap from the gate bus to the dref bus at the right end.
- The outermost active fingers share a source column with a dummy, which carries no current; that
  column carries half the current of an inner source column. This sets most of every figure below.

## Benches

| bench | set-up | figures |
|---|---|---|
| pair_offset | ideal tail (pair_n10 17 uA; pair_n4 6.8 uA, the same current a unit of W/L, so about the same gm/ID: 21.96 against 22.15 /V at tt); both drains at {vdd} - 0.3 V by sources whose currents are read; ga at VCM = 0.65 V, gb = VCM + vid; DC sweep of vid over +-20 mV in 4 uV steps, crossing of I(da) = I(db) measured | `vos_uv_n10`, `vos_uv_n4` (uV; positive: gb must sit above ga), `gm_us_n10`, `gm_us_n4` (uS, one side, slope at the crossing), `gm_id_*`, `id_ua_*` |
| mirror_ratio | ideal reference current through a 0 V source into dref (mirror_n_1to2 10 uA; mirror_p_1to1 8.5 uA out of dref); dout held at V(dref) by a VCVS, its current read through a 0 V source in series | `ratio_n`, `ratio_p` (I(dout)/I(dref)), `ratio_err_pct_n` = 100 (ratio_n/2 - 1), `ratio_err_pct_p` = 100 (ratio_p - 1), `vdref_n`, `vdref_p` (V), `vsg_p` |

The two pairs share ga and gb, since their gates draw no DC current, so one sweep serves both;
one operating point serves both mirrors. The printed figures that the table above does not
explain:

| figure | what it is |
|---|---|
| `gm_id_n10`, `gm_id_n4` | gm over I(da) at the crossing, 1/V |
| `id_ua_n10`, `id_ua_n4` | I(da) at the crossing, the current of one side, uA |
| `iref_ua_n`, `iref_ua_p` | the reference current as it reaches the cell, uA |
| `vsg_p` | VDD - V(dref) of mirror_p_1to1, V |

A crossing outside the sweep fails its measure, and the lines that use it void the run (tried
once on a copy with the sweep cut to +-2 uV: signoff reported "the measure vos_n10_volt, ...
found nothing, and other figures rest on it"; the figures printed empty, never 0). Numerical
floor: the schematic gives vos = -1.2e-7 uV and ratio errors of -6.5e-5 % and -1.1e-4 %; the
extracted deck rerun by hand with reltol 1e-6 and 0.2 uV steps gives vos_uv_n10 = 21.2687 again.

## Results

Runs: commit 178f084 (GDS of `make gds` equal, by klayout LayoutDiff, to those of that commit;
the two benches were working-tree files then, committed unchanged in 486d1bc), 2026-12-22, signoff 1.6c, ngspice 45.
- R1: `signoff sim signoff/primitives.toml pair_offset` (all 17 corners)
- R2: `signoff sim signoff/primitives.toml mirror_ratio` (all 17 corners)
- tt_1v20 alone (`--corner tt_1v20`) gave the same figures as R1 and R2 at tt_1v20.

Decks and logs: `build/signoff/primitives.sim.pair_offset/spec/pair_offset/CORNER/run.sp` and
`run.log`; the same under `primitives.sim.mirror_ratio`.

| figure | tt_1v20 | lowest (corners) | highest (corners) | run |
|---|---|---|---|---|
| vos_uv_n10 | +21.27 uV | +21.10 (ff_wcs_1v32, ff_bcs_1v32) | +21.44 (fs_wcs_1v08, fs_bcs_1v08) | R1 |
| vos_uv_n4 | +10.31 uV | +10.23 (ff_*_1v32) | +10.38 (fs_*_1v08) | R1 |
| gm_us_n10 | 188.28 uS | 187.10 (sf_*_1v08) | 191.12 (ff_*_1v32) | R1 |
| gm_us_n4 | 74.68 uS | 74.24 (sf_*_1v08) | 75.77 (ff_*_1v32) | R1 |
| gm_id_n10 | 22.15 /V | 22.01 (sf_*_1v08) | 22.48 (ff_*_1v32) | R1 |
| ratio_n | 2.0016 | 2.0016 | 2.0016 | R2 |
| ratio_err_pct_n | +0.0794 % | +0.0781 (ss_*) | +0.0809 (ff_*) | R2 |
| ratio_p | 0.99969 | 0.99968 (ff_*) | 0.99969 | R2 |
| ratio_err_pct_p | -0.0315 % | -0.0316 (ff_*) | -0.0315 (tt_1v20) | R2 |
| vdref_n | 0.362 V | 0.318 (ff_*) | 0.409 (ss_*) | R2 |
| vdref_p | 0.758 V (V_SG 0.442) | 0.590 (ss_*_1v08; V_SG 0.490) | 0.927 (ff_*_1v32; V_SG 0.393) | R2 |

Worst (largest magnitude): vos_uv_n10 +21.44 uV and vos_uv_n4 +10.38 uV at fs_wcs_1v08 and
fs_bcs_1v08; ratio_err_pct_n +0.0809 % and ratio_err_pct_p -0.0316 % at the four ff_* corners.
Every *_wcs_* corner equals its *_bcs_* twin: the wiring R is extracted once, at Magic's
typical values (see Weaknesses).

For scale, random mismatch of the same benches on the schematic, 40 samples at tt_1v20
(`signoff sim signoff/primitives.toml pair_offset --schematic --samples 40 --out build/studies/pair_mc`,
and the same for mirror_ratio with `--out build/studies/mirror_mc`; first made at commit 178f084 into a
scratch folder, made again from the project at commit 89d827f, 2026-12-22, with the same four sigmas):
sigma(vos) 2.38 mV (pair_n10), 4.08 mV (pair_n4); sigma(ratio error) 3.01 % (mirror_n_1to2),
2.31 % (mirror_p_1to1). The layout's systematic parts are 1/110, 1/400, 1/37 and 1/73 of these.

## Hand calculations beside the bench (tt_1v20)

### gm of one side

Kit model, one schematic device at the bench's operating point (ngspice 45 `op`, mos_tt, 27 C):
pair_n10 side at 8.5 uA, gate 0.65 V: V(s) 0.330 V, Vth 0.321 V, so V_GS - Vth = 0 V (moderate
inversion; 2 ID/Vov has no meaning here); gm 188.4 uS, gmb 20.5 uS, gds 7.8 uS.

| figure | hand | bench (R1) | hand / bench |
|---|---|---|---|
| gm_us_n10 | EKV at inversion coefficient 1 (V_GS = Vth): gm = ID/(n UT) x 2/(1 + sqrt 5), n = 1 + gmb/gm = 1.109, UT 25.85 mV: 296 uS x 0.618 = 183 uS | 188.28 uS | 0.97 |
| gm_us_n10 | weak-inversion ceiling ID/(n UT) | 296 uS | bench below it, as it must be |
| gm_us_n10 | kit model op of one schematic device (no wiring) | 188.4 uS | 1.00 |
| gm_us_n4 | same EKV figure, 3.4 uA, n = 1.112 | 73.1 uS | 0.98 of 74.68 |

A factor of 2 (gm of both sides, or of half a side) would land at 94 or 377 uS, far outside.

pair_n10 at 8.5 uA works at gm/ID 22 /V, not the 12 to 15 of architecture 4: gm 188 uS at tt,
187 uS at its lowest corner, against the 152 uS the typical OTA design needs there.

### Offset from the source wiring (pair_n10)

Read in `build/signoff/primitives/netlists/pair_n10.spice` (the same R network as in R1's
`cells.spice`): a source column, stub to the s bus, is 12.21 ohm (Rw8, Rw12): one Via1
(9 ohm in Magic's typical style), about 7 contacts of 17 ohm in parallel (2.4 ohm), Metal1.
The s bus is Metal2, 0.30 um wide, 88 mohm/sq (0.29 ohm/um), tail pin at its left end.

Finger current 2.125 uA. The two outer A fingers each share their source column with a dummy
(2.125 uA in the column); every other source column carries two fingers (4.25 uA).

| step | A (ga) | B (gb) |
|---|---|---|
| column drop, mean of the side's 4 fingers | 12.2 ohm x (2.125 + 4.25 + 4.25 + 2.125)/4 uA = 38.9 uV | 12.2 ohm x 4.25 uA = 51.9 uV |
| s bus drop from the pin, mean | 17.0 uV | 19.2 uV |
| source above the pin | 55.9 uV | 71.1 uV |

B's sources sit 15.2 uV higher. A source step acts as (gm + gmb + gds)/gm = 1.150 times a gate
step, so vos = 1.150 x 15.2 = +17.5 uV (positive, since A conducts more). Bench +21.27 uV
(hand / bench 0.82). Solving Magic's whole extracted network (s, da, db nets; finger currents
fixed; gm, gmb, gds of one finger from the kit model) gives B - A = 18.37 uV at the sources,
3.3 uV at the drains (0.14 uV through gds), so +21.27 uV, and +10.31 uV for pair_n4: the
bench's arithmetic holds to 0.01 uV; the geometric estimate checks the extraction to 20 %.
The drains are held at the same voltage, so the drain wiring (about 13 ohm a side) adds
under 0.2 uV.

### Mirror ratio

Drawn: 4 output fingers to 2 reference fingers (2.000), 4 to 4 (1.000). With dout held at V(dref)
the channel-length term is zero: the schematic gives 2.0000 and 1.0000 (errors -6.5e-5 % and
-1.1e-4 %). Had dout sat at VDD/2 instead, the error would be gds/ID x dV: 0.52 /V x 0.24 V =
+12 % for mirror_n_1to2 (kit model op: gds 2.60 uS at 5 uA a finger), which is why the bench
copies V(dref).

The wiring term, as for the pair ((gm + gmb + gds)/ID of one finger: 15.5 /V for mirror_n_1to2,
18.5 /V for mirror_p_1to1; column R 12.4 and 12.2 ohm):

| cell | hand: column currents | hand: source step out - ref | hand error | network solution | bench (R2) |
|---|---|---|---|---|---|
| mirror_n_1to2 | out columns 5, 10, 10, 5 uA (mean 7.5); ref 10, 10 | -31 uV column, -4 uV Metal2 bus: -35 uV (out sources lower) | +0.054 % | +0.0795 % | +0.0794 % |
| mirror_p_1to1 | ref 2.125, 4.25, 4.25, 2.125 uA (mean 3.19); out 4.25 | 13.0 uV column, 2.2 uV bus: 15.2 uV further from VDD | -0.028 % | -0.0314 % | -0.0315 % |

Hand / bench: 0.68 and 0.89; a ratio counted wrong (1:1 read as 1:2) would show as -50 % or +100 %.

## Rows (in signoff/primitives.toml)

The budget line they derive from (architecture 1.5): "A2 residual offset and gain error:
<= 0.02 mV a cycle, A2 gain >= 60 dB", with A1 auto-zeroed (1.3). Both loops cancel the OTA's
offset down to about Vos/A, so |Vos| <= 20 mV keeps that line; the random part comes first (3
sigma of pair_n10 and its load: sqrt(2.38^2 + (2.31 % / 22.15 /V)^2) = 2.6 mV, so 7.8 mV). The
rows keep each cell's systematic part under a tenth of its own random sigma, so that it moves
the mean of the mc samples (1.5: mean + 2 sigma) by under 0.1 sigma.

| name | figure | min | max | unit | about |
|---|---|---|---|---|---|
| pair_n10_vos | pair_offset.vos_uv_n10 | -200 | 200 | uV | systematic input offset of the extracted OTA input pair from its wiring: ideal 17 uA tail, both drains at VDD - 0.3 V, ga at VCM; under sigma/10 of its random offset (2.38 mV) |
| pair_n4_vos | pair_offset.vos_uv_n4 | -400 | 400 | uV | the same for pair_n4 at 6.8 uA (same gm/ID); under sigma/10 of its random offset (4.08 mV) |
| mirror_p_ratio | mirror_ratio.ratio_err_pct_p | -0.2 | 0.2 | % | I(dout)/I(dref) - 1 of the extracted OTA load mirror at 8.5 uA, dout at V(dref); as OTA input offset 0.2 % / 22 /V = 90 uV; under sigma/10 of its random error (2.31 %) |
| mirror_n_ratio | mirror_ratio.ratio_err_pct_n | -0.3 | 0.3 | % | I(dout)/(2 I(dref)) - 1 of the extracted 1:2 mirror at 10 uA, dout at V(dref); scales the bias current it feeds; under sigma/10 of its random error (3.01 %) |

Room at the worst corner: 9.3x, 39x, 6.3x and 3.7x.

Sign-off run with these rows: commit 486d1bc, `signoff run signoff/primitives.toml`, 2026-12-22,
SIGNOFF PASS: pair_n10_vos +21.44 uV at fs_wcs_1v08, pair_n4_vos +10.38 uV at fs_wcs_1v08,
mirror_p_ratio -0.0316 % at ff_wcs_1v08, mirror_n_ratio +0.0809 % at ff_wcs_1v08 (benches and
cells as in the runs R1 and R2 above, now committed).

## Weaknesses

- Wiring R is extracted once with Magic's typical style (Metal2 88 mohm/sq, Via1 9 ohm, contact
  17 ohm); the kit's high-R style (103 mohm/sq, 20 ohm, 22 ohm) is not used, so the res/cap
  corners do not move the figures. Via1 dominates: with the high-R values the column R goes from
  12.2 to about 24 ohm, so the figures grow about 1.8x (vos_uv_n10 about 40 uV; hand, not run),
  still 5x inside the proposed row.
- The figures rest on Magic's reduced network (a few tap nodes a net); the geometric estimate
  agrees within 20 to 30 %, not better.
- 27 C only, as the corners give.
- The tail and reference enter at the left-end pins; a block that joins these nets elsewhere
  changes the bus part (about 15 % of vos_uv_n10).
- The pair's drains are ideal and equal; in the OTA the load's V_DS difference sets the
  systematic offset, which this bench does not see (the ota bench must).
- mirror_p_1to1's extracted netlist ties a node `untied_substrate` to global 0 through 1 mohm
  (Magic: p-substrate under an ntap-only cell); nothing else is on it, so no figure moves, but
  a block netlist carries it.
