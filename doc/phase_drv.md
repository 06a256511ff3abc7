# phase_drv: clock driver with early and late edges, and its inverter

Schematics `schematics/phase_drv.sch`, `.sym` and `schematics/inverter.sch`, `.sym` (netlisted by
`make netlist` to `build/netlist/phase_drv.spice`, which carries `.subckt inverter`). Bench
`benches/drv_skew.sp`; its measuring part is tested on ideal ramps by `tests/test_drv_skew.py`.
Plan: architecture 1.3 (bottom-plate order, 20 ps bound, 5 ps aim), 1.5 (stretch column), design
review R12 and R17; switch charge against skew: doc/tgate.md, "Edge time and clk/clkb skew".

## Circuit

Pins, in this order: `RST P1 P2 ck_x ckb_x ck_a2 ckb_a2 ck_rp2 ckb_rp2 ck_rp1 ckb_rp1 ck_r ckb_r
ck_p1 ckb_p1 ck_p2 ckb_p2 VDD VSS`. ck high closes a switch; every cell is wired clk = ck,
clkb = ckb, dn = ckb, dp = ck.

| output | logic | edge | load in the block |
|---|---|---|---|
| ck_x, ckb_x | RST or P2 | early | one tg_12_30 |
| ck_a2, ckb_a2 | RST or P1 | early | one tg_4_10 |
| ck_rp2 | RST or P2 | late | one tg_4_10 |
| ck_rp1 | RST or P1 | late | one tg_4_10 |
| ck_r | RST | late | one tg_4_10 |
| ck_p1 | P1 | late | two tg_4_10 |
| ck_p2 | P2 | late | two tg_4_10 |

- Early pairs: NOR2 of the inputs, an inverter, then the output pair. Late pairs: the same from
  inputs delayed by two inverters of L = 1 um each (0.3/0.6 um), so every plate switch moves after
  the early switches of the same edge are off.
- Output pair, from c (high = closed): ck through two inverters (XA, XF); ckb through an always-on
  transmission gate (MN/MP..T, gates on the rails) and one inverter (XG). At an opening edge the ck
  path is a PMOS rise then an NMOS fall, the ckb path an NMOS-led fall then a PMOS rise: an sf or fs
  corner slows both alike, provided each path's first stage is about as slow as its last.
- XK, XL: weak cross-coupled inverters between ck and ckb.
- XA's PMOS width sets the mean skew (0.22 um moved skew_x by 23 ps at tt in the prototype); XF and
  XG set the edge.
- RST or P1 drops for the 50 ns gap between RST and P1: A2's unity-gain switch and C3's OUT switch
  open and close again. Harmless: A2 samples again through the whole of P1.
- No static current: CMOS inverters, NOR2 and on-state gates between the rails only.
- No kit digital cell: sg13_lv_nmos and sg13_lv_pmos only.

Sizes, W in um (NMOS/PMOS), L = 0.13 um unless named:

| stage | X pair | A2, rp2, rp1, r pairs | p1, p2 pairs |
|---|---|---|---|
| NOR2 (each device) | 1 / 2 | 1 / 2 (rp2, rp1) | - |
| inverter before c | 0.4 / 0.8 | 1 / 2 | 1 / 2, then 2 / 4 |
| XA (ck path, first) | 0.2 / 0.53 | 0.5 / 1.4 | 1 / 2.8 |
| XF (ck, last) | 1.1 / 2.2 | 1 / 2 | 2 / 4 |
| on-state TG (ckb path, first) | 0.2 / 0.2 | 0.5 / 0.5 | 1 / 1 |
| XG (ckb, last) | 0.55 / 2.75 | 0.5 / 2.5 | 1 / 5 |
| XK, XL (cross-coupled) | 0.16 / 0.33 | 0.15 / 0.3 | 0.3 / 0.6 |
| delay (late inputs, 2 a phase) | - | 0.3 / 0.6, L = 1 um | same |

- XG's PMOS is 2.5 times XF's NMOS: ckb's opening edge is a PMOS rise into the heavier gate load
  (30 um PMOS main and 6 um NMOS dummy on ckb_x, against 12 um NMOS and 15 um PMOS dummy on ck_x).
- The X pair's last stages are sized for 100 to 300 ps on ck_x (doc/tgate.md, 200 ps bench), and
  its first stages scaled down with them (0.2 um) so that first and last stages stay about equally
  slow; the X pair scaled as a whole from the A2 pair (first stages 0.5/1 um, last 1/2 um) read
  skew_x from -4.6 ps (fs_wcs_1v08) to +15.7 ps (sf_wcs_1v08) (prototype, not kept).

## The bench

`benches/drv_skew.sp` drives the block's switch loads from phase_drv, because the charge a
transmission gate leaves on its summing node depends far more on the skew between its two gates
than on their edge time (doc/tgate.md, run D): 20 ps of skew at the X switch gives up to 0.28 fC,
the bound of tg_x_inject_early20, and 5 ps is the resolve rows' aim. Bottom-plate sampling also
needs the X switch and A2's summing-node switch off before any plate switch moves at the same input
edge. Each output pair drives the switch cells of the table above, wired as in the block; each
switch has its a side on VCM (0.65 V) by a source and its b side on the capacitor it sees in the
block, 3.5 pF (C1 + C2) on X and 1.74 pF elsewhere. RST, P1 and P2 are those of `benches/ratio.sp`;
RST and two full cycles hold every opening edge of every switch, the last (P2 falling at 2.95 us)
done within 10 ns.

| figure | what it is |
|---|---|
| `skew_x_ps`, `skew_a2_ps`, `skew_rp2_ps`, `skew_rp1_ps`, `skew_r_ps`, `skew_p1_ps`, `skew_p2_ps` | t50(ck falling) - t50(ckb rising) at the switch's opening edge of largest magnitude, sign kept: > 0 when ck is late (rows drv_skew_x, drv_skew_a2 and their 5 ps stretch rows) |
| `lead_x_ps`, `lead_a2_ps` | from the early switch off (ck below 10 % and ckb above 90 % of VDD) to the first late control of the same input edge that leaves its rail (ck below 90 % or ckb above 10 %), the least over the early switch's opening edges (rows drv_lead_x, drv_lead_a2) |
| `edge_x_ps` | the 10-90 % fall of ck_x, the longest of its opening edges |

## Runs

| run | commit | command | date | output |
|---|---|---|---|---|
| S | made first on the tree before 4a97ff6; again at 4a97ff6 with the same figures | `make netlist && sh benches/studies/drv_corners.sh` (`signoff sim signoff/mismatch_amp.toml drv_skew --corner CORNER --schematic`, 17 corners, three at a time; in `make block-study`) | 2026-12-23 | build/studies/drv/CORNER.txt, build/studies/drv/CORNER/spec/drv_skew/CORNER/run.sp, run.log |
| S2 | 4a97ff6 | `.ci/run` on a clean clone, empty HOME: its `signoff run signoff/mismatch_amp.toml` (layout variant: tg_12_30 and tg_4_10 extracted with R and C as the loads, phase_drv on its schematic) and `-D view=schematic -D gds=` (the figures of run S again) | 2026-12-23 | build/signoff/mismatch_amp-layout/spec/drv_skew/CORNER/ |

The cells have no resistor or capacitor, and the bench's loads are ideal capacitors: each wcs
corner printed exactly the figures of its bcs twin (run S).

## Results (run S, schematic, 27 C)

| corner | skew_x (ps) | skew_a2 (ps) | lead_x (ps) | lead_a2 (ps) | edge_x (ps) | skew rp2 / rp1 / r / p1 / p2 (ps) |
|---|---|---|---|---|---|---|
| tt_1v20 | +0.49 | -0.29 | 933 | 1018 | 118 | -0.5 / -0.5 / +0.1 / +1.0 / +1.0 |
| ss_wcs_1v08 | **-5.78** | -0.54 | 1095 | 1241 | **178** | -0.6 / -0.6 / +0.1 / +1.8 / +1.8 |
| ss_wcs_1v32 | +3.09 | +2.79 | 893 | 978 | 115 | +2.8 / +2.8 / +3.0 / +4.0 / +4.0 |
| ss_bcs_1v08 | **-5.78** | -0.54 | 1095 | 1241 | **178** | -0.6 / -0.6 / +0.1 / +1.8 / +1.8 |
| ss_bcs_1v32 | +3.09 | +2.79 | 893 | 978 | 115 | +2.8 / +2.8 / +3.0 / +4.0 / +4.0 |
| ff_wcs_1v08 | -2.68 | -2.75 | 973 | 1060 | 125 | -3.1 / -3.1 / -2.5 / -1.9 / -1.9 |
| ff_wcs_1v32 | +1.33 | -0.23 | **819** | **879** | **88** | -0.5 / -0.5 / -0.0 / +0.6 / +0.6 |
| ff_bcs_1v08 | -2.68 | -2.75 | 973 | 1060 | 125 | -3.1 / -3.1 / -2.5 / -1.9 / -1.9 |
| ff_bcs_1v32 | +1.33 | -0.23 | **819** | **879** | **88** | -0.5 / -0.5 / -0.0 / +0.6 / +0.6 |
| sf_wcs_1v08 | -2.98 | -0.49 | 1063 | 1172 | 160 | -1.0 / -1.0 / -0.2 / +0.5 / +0.5 |
| sf_wcs_1v32 | +4.52 | +2.57 | 884 | 953 | 105 | +2.6 / +2.6 / +2.7 / +3.2 / +3.2 |
| sf_bcs_1v08 | -2.98 | -0.49 | 1063 | 1172 | 160 | -1.0 / -1.0 / -0.2 / +0.5 / +0.5 |
| sf_bcs_1v32 | +4.52 | +2.57 | 884 | 953 | 105 | +2.6 / +2.6 / +2.7 / +3.2 / +3.2 |
| fs_wcs_1v08 | -2.74 | **-2.86** | 1002 | 1116 | 138 | -3.0 / -3.0 / -2.5 / -1.0 / -1.1 |
| fs_wcs_1v32 | +0.59 | -0.39 | 824 | 898 | 95 | -0.6 / -0.6 / -0.2 / +0.8 / +0.9 |
| fs_bcs_1v08 | -2.74 | **-2.86** | 1002 | 1116 | 138 | -3.0 / -3.0 / -2.5 / -1.0 / -1.1 |
| fs_bcs_1v32 | +0.59 | -0.39 | 824 | 898 | 95 | -0.6 / -0.6 / -0.2 / +0.8 / +0.9 |

Bold: worst of the column.

| row | bound | worst (run S) | corner | verdict |
|---|---|---|---|---|
| drv_skew_x | +-20 ps | -5.78 ps | ss_*_1v08 | met |
| drv_skew_a2 | +-20 ps | -2.86 ps | fs_*_1v08 | met |
| drv_lead_x | >= 0 | 819 ps | ff_*_1v32 | met |
| drv_lead_a2 | >= 0 | 879 ps | ff_*_1v32 | met |
| drv_skew_x_aim (stretch) | +-5 ps | -5.78 ps | ss_*_1v08 | missed by 0.78 ps |
| drv_skew_a2_aim (stretch) | +-5 ps | -2.86 ps | fs_*_1v08 | met |

- skew_x spans -5.78 to +4.52 ps (run S): the spread follows VDD (1.08 V negative, 1.32 V positive),
  10.3 ps wide, so no choice of XA alone centres it within +-5 ps.
- Doubling XK/XL in the X pair moved the span to -3.8 to +6.7 ps (prototype, six corners), no
  narrower; not taken.
- edge_x 88 to 178 ps: at ff_*_1v32 a little under the 100 ps of the plan's "about 100 to 300";
  doc/tgate.md (run D) reads tg_12_30's charge at 100 ps edges within 0.008 fC of 200 ps at all
  five of its corners; skew dominates.
- Schematic only: the cell has no layout yet; the lead margin (819 ps) leaves room for wiring.

## With the switch cells extracted (run S2, layout variant)

The same bench with tg_12_30 and tg_4_10 extracted with R and C (their drawn gate wiring and
overlaps as load), phase_drv still on its schematic:

| figure | least | where | largest | where |
|---|---|---|---|---|
| skew_x (ps) | +2.33 | ss_*_1v08 | **+8.53** | sf_*_1v32 |
| skew_a2 (ps) | -0.55 | fs_*_1v08 | +4.88 | ss_*_1v32 |
| lead_x (ps) | **826** | ff_*_1v32 | 1108 | ss_*_1v08 |
| lead_a2 (ps) | **878** | ff_*_1v32 | 1239 | ss_*_1v08 |
| edge_x (ps) | 84 | | 174 | |

- Against the schematic, the drawn switches load ck more than ckb: skew_x (> 0 when ck is late) moves by about +6 ps at every corner; its span (6.2 ps) is narrower than on the schematic (10.3 ps).
- Rows drv_skew_x, drv_skew_a2 (20 ps) and both leads are met at 17 corners; drv_skew_x_aim misses at five corners, up to +8.53 ps (sf_*_1v32).
- XA's PMOS sets the mean skew, so centring it on the extracted loads is a one-width change; it is left for the cell's layout (its own wiring moves it again), not tuned here.

## Measurement notes

- The deck runs with reltol 1e-4 and trtol 1: with ngspice's default step control a 50 ps edge
  kept one or two points and its 10-90 % time read 259 ps; with these options the figures agree
  within 0.2 ps with a 10 ps step ceiling (prototype at tt_1v20) at 1/40 of the run time.
- A switch's figures are printed only if every one of its opening edges is found within 20 ns of
  its input edge, so a row whose edges are not all found fails as missing (tests/test_drv_skew.py,
  missing-edge case).
