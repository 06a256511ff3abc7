# The switch on X as the block drives it

The switch on X is tg_12_30 (doc/tgate.md): NMOS 12 um and PMOS 30 um at 0.13 um, with half-size
dummies on its b side, which faces X. In the block its a side is A1's output inside the auto-zero
loop and its b side carries C1 + C2 (3.5 pF). The block now also has CA: one cap_cmim of
11.5 x 11.5 um (0.2 pF at typ) from OUT to VSS (`schematics/mismatch_amp.sch`), which holds A1's
output still while the switch opens. tg_12_30, its dummies and phase_drv are unchanged, so every row
of tg_12_30 in `signoff/primitives.toml` and every drv_* row stands as it was.

The figures on this page are of study S4's sizes of ota_miller and bias_gen (design file at
bd2fc91). Since 4efbdfb the design file holds study S6's sizes (issue 28). Every row at the 17 corners
in both variants with S6's sizes is in doc/ota_sizing.md, section "The chosen point (S6) and signoff".

## The benches

`benches/x_switch.sp` (rows x_switch_charge, 0.31 fC, and x_switch_charge_aim, 0.1 fC, stretch) is
the block's A1 half as its schematic wires it: A1 with bias_gen, the switch, cap_cc8, the plate
switches, C3, CA, MDECAP and phase_drv, clocked as `benches/ratio.sp` clocks the block. A2 is left
out: HOLD and A2's summing node are sources at VCM, so OUT at the end of each P1 reads VCM - q/C1
for that cycle's charge q alone, where the block at theta = 1 would add it up cycle by cycle.
Zero-volt sources on the switch's a and b pins and on its dummies' gates (dn from ckb_x, dp from
ck_x, as in the block) give the charge each one moves. Sign: > 0 is positive charge onto the named
node.

The bench reads two openings of the switch: the end of P2 (P2 falling at 1.95 us), the one each
cycle repeats, and the end of RST (0.949 us). The edge window runs from 20 ns before the input edge
to 5 ns after it, when the switch is off and no plate switch has moved yet: phase_drv holds the
plate switches back by 0.8 ns and more (doc/phase_drv.md), and each then takes a few ns. The cycle
window runs on to the end of the next P1, 1 ns before P1 starts to fall, where `benches/ratio.sp`
reads dV_k. `tests/test_x_switch_deck.py` holds the bench's read-out to current pulses of known
charge and its instances to the block's netlist.

| figure | what it is |
|---|---|
| `q_x_fc` | charge the switch leaves on X over the cycle window; the rows' figure |
| `q_x_edge_fc` | the same over the edge window |
| `q_a_fc` | charge onto OUT over the edge window |
| `q_dummy_fc` | charge the dummies move onto X over the edge window |
| `q_main_b_fc` | `q_x_edge_fc` less `q_dummy_fc`: the main devices' charge onto X |
| `split_b` | the main devices' share that lands on X, `q_main_b / (q_main_b + q_a)`; 0.5 is what the half-size dummy cancels |
| `dv_out_mv` | V(OUT) - V(VCM) at the end of the next P1 |
| `dv_out_q_mv` | -q_x / C1, for comparison |
| `c1_ff` | C1 from cap_cc8's drawn units at the run's cap corner |
| `q_x_rst_fc`, `q_x_edge_rst_fc`, `q_a_rst_fc`, `q_dummy_rst_fc`, `q_main_b_rst_fc`, `split_b_rst`, `dv_out_rst_mv` | the same for the opening at the end of RST, its cycle window ending at 1.449 us |

`benches/zero_input.sp` (stretch row err_calibrated; architecture 1.5 and 5.5) runs two copies of
the block on one clock, one at V_IN = 0.3 V and one with its VIN on VCM, with the clock, reltol,
step ceiling and read-out time of `benches/ratio.sp` (10.449 us, 1 ns before P1 of cycle 10 starts
to fall). At V_IN = 0 the capacitors move no signal charge, so dV10 there is what the switches and
the OTAs leave alone; a user measures it on chip and subtracts it. No binding row reads this bench.

| figure | what it is |
|---|---|
| `dv10_mv` | dV10 = V(OUT) - V(VCM) at V_IN = 0.3 V |
| `dv10_zero_mv` | the same at V_IN = 0 |
| `err_pct` | 100 dV10 / (10 V_IN), as ratio prints it |
| `err_cal_pct` | 100 (dV10(V_IN) - dV10(0)) / (10 V_IN): the calibrated reading |

## Runs

| run | commit | command | date |
|---|---|---|---|
| B0 | e529406 | `make test` in a clean clone with an empty HOME (the closing `.ci/run` of the fourth review's repairs); its schematic variant's ratio and resolve logs | 2026-12-23 |
| N | 9b1a2b4 | `python3 benches/studies/x_switch_levers.py numerics` (in `make x-switch-study`) | 2026-12-24 |
| L | 9b1a2b4 | `python3 benches/studies/x_switch_levers.py levers` | 2026-12-24 |
| C | 9b1a2b4 | `python3 benches/studies/x_switch_levers.py cap` | 2026-12-24 |
| T | 9b1a2b4 | `python3 benches/studies/x_switch_levers.py profile` | 2026-12-24 |
| H | 9b1a2b4 | `benches/studies/x_switch_hand.sp` with the kit's start-up file (in `make x-switch-study`) | 2026-12-24 |
| A | 9b1a2b4 | `.ci/run` (`make test`) in a clean clone with an empty HOME, green; tables by `make x-switch-table BEFORE=RUN_B0/build/signoff/mismatch_amp-schematic/spec` in that clone, after run C; 47 min 7 s on 8 cores, shared with run C and the 400-seed mc run of doc/ota_sizing.md | 2026-12-24 |
| P1 | 6fe8cbb | `python3 benches/studies/supply_case.py case --jobs 3` (in `make supply-case`): x_switch, a2_switch and ratio by `signoff sim` at the eight ss and ff corners of 1.08 and 1.32 V in both variants, each deck again through the package | 2026-12-24 |
| P2 | c4c2ba1 | `python3 benches/studies/supply_case.py levers --jobs 5` (in `make supply-case`): each lever through the package at four corners, schematic | 2026-12-24 |

Runs N, L, C and T take each deck that `signoff sim` wrote and run it again with one edit; every
lever of runs L and C starts from the block without CA (CA's line removed), so each shows what it
does alone.

## Before: what the switch left on X (run C, no CA)

| corner | schematic (fC) | layout variant (fC) |
|---|---|---|
| tt_1v20 | +0.360 | +0.196 |
| ss_wcs_1v08 | +0.172 | +0.074 |
| ss_wcs_1v32 | +0.231 | +0.146 |
| ss_bcs_1v08 | +0.173 | +0.072 |
| ss_bcs_1v32 | +0.231 | +0.140 |
| ff_wcs_1v08 | +0.867 | +0.444 |
| ff_wcs_1v32 | **+0.892** | **+0.551** |
| ff_bcs_1v08 | +0.858 | +0.438 |
| ff_bcs_1v32 | +0.889 | +0.545 |
| sf_wcs_1v08 | +0.696 | +0.357 |
| sf_wcs_1v32 | +0.519 | +0.316 |
| sf_bcs_1v08 | +0.690 | +0.351 |
| sf_bcs_1v32 | +0.520 | +0.310 |
| fs_wcs_1v08 | +0.288 | +0.140 |
| fs_wcs_1v32 | +0.601 | +0.410 |
| fs_bcs_1v08 | +0.286 | +0.138 |
| fs_bcs_1v32 | +0.598 | +0.404 |

- Past 0.31 fC at 11 of 17 corners on the schematic and 10 in the layout variant (the switches,
  A1, bias_gen and cap_cc8 extracted; phase_drv on its schematic; sf_bcs_1v32 at 0.3105 fC).
- The main devices sent 54 to 57 % of their charge onto X (split_b 0.541 at ss_wcs_1v08, 0.549 at
  tt_1v20, 0.573 at ff_bcs_1v32), where the dummy takes back half. In the cell bench (a on an ideal
  source) the same dummy cancels it to within 0.032 fC.

## The levers (run L, schematic, fC)

| lever | tt_1v20 | ss_wcs_1v08 | ff_bcs_1v32 | split_b at the three |
|---|---|---|---|---|
| none (no CA) | +0.360 | +0.172 | +0.889 | 0.549, 0.541, 0.573 |
| a-side dummy, a quarter of the switch | +0.386 | +0.180 | +0.910 | 0.550, 0.542, 0.574 |
| a-side dummy, half | +0.408 | +0.191 | +0.940 | 0.551, 0.542, 0.575 |
| a-side dummy, three quarters | +0.438 | +0.206 | +0.971 | 0.552, 0.543, 0.577 |
| b-side dummies at 0.25 of the switch | +5.291 | +4.490 | +6.184 | 0.533, 0.525, 0.555 |
| b-side dummies at 0.45 | +1.345 | +1.036 | +1.946 | 0.545, 0.538, 0.570 |
| b-side dummies at 0.52 | -0.035 | -0.173 | +0.464 | 0.550, 0.543, 0.575 |
| b-side dummies at 0.55 | -0.625 | -0.691 | -0.171 | 0.552, 0.545, 0.577 |
| b-side dummies at 0.60 | -1.611 | -1.554 | -1.230 | 0.555, 0.548, 0.580 |
| b-side dummies at 0.75 | -4.561 | -4.144 | -4.398 | 0.564, 0.558, 0.591 |
| PMOS dummy alone at 0.51 | -0.014 | -0.152 | +0.470 | 0.550, 0.542, 0.574 |
| NMOS 6 um (3 fingers), its dummy half | +0.382 | +0.207 | +0.782 | 0.539, 0.534, 0.550 |
| NMOS 18 um | +0.344 | +0.139 | +0.901 | 0.574, 0.560, 0.628 |
| NMOS 24 um | +0.326 | +0.108 | +0.814 | 0.758, 0.684, 1.545 |
| X edge: phase_drv's last ck_x and ckb_x drivers at half width | +0.379 | +0.208 | +0.799 | 0.550, 0.543, 0.569 |
| X edge: the same at twice the width | +0.430 | +0.196 | +1.169 | 0.552, 0.543, 0.585 |
| X edge's lead: delay inverters at L 0.5 um (was 1 um) | +0.359 | +0.173 | +0.884 | 0.549, 0.541, 0.573 |
| X edge's lead: delay inverters at L 2 um | +0.360 | +0.172 | +0.887 | 0.548, 0.540, 0.572 |
| ideal 0.5 pF on OUT | -0.235 | -0.112 | -0.415 | 0.519, 0.524, 0.515 |
| ideal 2 pF on OUT | -0.349 | -0.161 | -0.735 | 0.515, 0.523, 0.501 |
| ideal 20 pF on OUT | -0.389 | -0.179 | -0.865 | 0.512, 0.521, 0.495 |

- A dummy on the a side makes it worse at every corner, by 0.008 to 0.082 fC. Our reading, not
  split by a run: it draws its charge from OUT only, at the end of the edges, when the main devices
  no longer join OUT to X.
- The b-side dummies move the charge by 17 to 21 fC per unit of fraction (ss to ff), while what
  must be cancelled runs from 0.17 to 0.89 fC: the best fraction is 0.510 at ss_wcs_1v08, 0.518 at
  tt_1v20 and 0.542 at ff_bcs_1v32, so no one size holds the three within 0.31 fC by a margin
  (0.52 leaves +0.464 fC at ff_bcs_1v32). A new dummy would also move tg_12_30's own cell rows
  (design review R20).
- The NMOS-to-PMOS ratio and the X edge's slope move it by 40 % at most; only the NMOS at 24 um
  brings it down at all three corners, and it still leaves +0.814 fC at ff_bcs_1v32. The edge's
  lead moves it by 0.005 fC at most (the plate switches move after the switch is off whatever the
  lead).
- A capacitor on OUT moves the split to 0.50 to 0.52 at every corner. A1's output alone is soft at
  the edge: the charge the main devices send onto OUT raises OUT while the switch still conducts,
  and part of it crosses onto X, the stiff side (3.5 pF). The cell bench cannot see this, because
  its a side is an ideal source. From about 0.3 pF the figure is negative at nearly every corner:
  with OUT held, the dummy takes back more than the main devices leave, 0.18 to 0.87 fC at the
  three corners with 20 pF, more than the cell bench's 0.032 fC (there b has 1.2 pF and the edges
  are ideal ramps).

## The choice: CA (run C, fC, 17 corners)

| CA (ideal unless drawn) | schematic least (corner) | schematic most (corner) | layout variant least (corner) | layout variant most (corner) |
|---|---|---|---|---|
| none | +0.172 (ss_wcs_1v08) | +0.892 (ff_wcs_1v32) | +0.072 (ss_bcs_1v08) | +0.551 (ff_wcs_1v32) |
| 0.1 pF | -0.006 (ss_wcs_1v32) | +0.321 (ff_wcs_1v08) | -0.016 (ss_bcs_1v32) | +0.147 (ff_wcs_1v32) |
| 0.15 pF | -0.061 (ss_wcs_1v32) | +0.209 (sf_bcs_1v08) | -0.057 (ss_bcs_1v32) | +0.084 (sf_wcs_1v08) |
| 0.175 pF | -0.086 (ss_wcs_1v32) | +0.172 (sf_wcs_1v08) | -0.074 (ss_bcs_1v32) | +0.060 (sf_wcs_1v08) |
| 0.2 pF | -0.120 (fs_wcs_1v32) | +0.133 (sf_wcs_1v08) | -0.092 (fs_bcs_1v32) | +0.041 (sf_wcs_1v08) |
| 0.25 pF | -0.190 (fs_wcs_1v32) | +0.076 (sf_wcs_1v08) | -0.144 (fs_bcs_1v32) | +0.007 (sf_wcs_1v08) |
| 0.3 pF | -0.252 (fs_wcs_1v32) | +0.030 (sf_wcs_1v08) | -0.186 (fs_bcs_1v32) | -0.018 (sf_wcs_1v08) |
| drawn: cap_cmim 11.5 x 11.5 um | -0.153 (fs_wcs_1v32) | +0.162 (sf_bcs_1v08) | -0.113 (fs_wcs_1v32) | +0.054 (sf_bcs_1v08) |

- 0.2 pF centres the schematic's spread on zero; the drawn cap_cmim follows the cap corner
  (0.18 pF at bcs, 0.22 pF at wcs), which widens the spread by 0.01 to 0.03 fC at each end.
- Its bottom plate is on VSS. It costs about 160 um2 with its Metal5 margin (MIM.c, 0.6 um), to be
  placed beside the switch's a side when the block is drawn (issue 19; stretch row area, pending
  kascal:row:area).
- The loop bench carries CA on A1's output in every phase: az_pm's least moved from 65.43 to
  64.49 deg (sf_bcs_1v08, schematic) and from 65.81 to 64.87 deg in the layout variant (runs B0
  and A), against 45 deg.

## After: the block with CA (run A)

| corner | dV10 at theta = 1, before (mV, B0) | after (mV) | err_pct (%) | q_x schematic (fC) | q_x layout variant (fC) | dV10 at V_IN = 0 (mV) | err_cal_pct (%) | dv10_0999 (V/V) | dv10_1001 (V/V) |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v20 | -2.007 | +0.488 | +0.0163 | -0.086 | -0.069 | +0.776 | -0.0092 | +0.01149 | -0.00833 |
| ss_wcs_1v08 | -0.866 | +0.276 | +0.0092 | -0.055 | -0.058 | +0.459 | -0.0064 | +0.01076 | -0.00902 |
| ss_wcs_1v32 | -1.282 | +0.612 | +0.0204 | -0.119 | -0.096 | +0.759 | -0.0053 | +0.01192 | -0.00794 |
| ss_bcs_1v08 | -1.066 | +0.270 | +0.0090 | -0.036 | -0.047 | +0.419 | -0.0071 | +0.01067 | -0.00910 |
| ss_bcs_1v32 | -1.551 | +0.528 | +0.0176 | -0.088 | -0.077 | +0.727 | -0.0067 | +0.01163 | -0.00820 |
| ff_wcs_1v08 | -4.406 | -0.126 | -0.0042 | +0.032 | -0.020 | +0.432 | -0.0191 | +0.00942 | -0.01036 |
| ff_wcs_1v32 | -4.642 | +0.364 | +0.0121 | -0.084 | -0.084 | +0.653 | -0.0096 | +0.01109 | -0.00875 |
| ff_bcs_1v08 | -5.283 | -0.617 | -0.0206 | +0.104 | +0.019 | +0.048 | -0.0221 | +0.00775 | -0.01201 |
| ff_bcs_1v32 | -5.598 | -0.147 | -0.0049 | +0.007 | -0.027 | +0.206 | -0.0113 | +0.00945 | -0.01043 |
| sf_wcs_1v08 | -3.614 | -0.647 | -0.0216 | +0.108 | +0.028 | -0.276 | -0.0124 | +0.00776 | -0.01210 |
| sf_wcs_1v32 | -2.760 | +0.544 | +0.0181 | -0.107 | -0.087 | +0.789 | -0.0088 | +0.01166 | -0.00821 |
| sf_bcs_1v08 | -4.340 | **-0.997** | **-0.0332** | **+0.162** | +0.054 | -0.443 | -0.0170 | **+0.00649** | **-0.01347** |
| sf_bcs_1v32 | -3.351 | +0.284 | +0.0095 | -0.050 | -0.052 | +0.607 | -0.0106 | +0.01085 | -0.00903 |
| fs_wcs_1v08 | -1.445 | +0.552 | +0.0184 | -0.104 | -0.078 | +0.826 | -0.0092 | +0.01168 | -0.00809 |
| fs_wcs_1v32 | -3.024 | +0.752 | +0.0251 | **-0.153** | **-0.113** | +0.963 | -0.0075 | +0.01237 | -0.00746 |
| fs_bcs_1v08 | -1.742 | +0.471 | +0.0157 | -0.071 | -0.064 | +0.785 | -0.0113 | +0.01141 | -0.00834 |
| fs_bcs_1v32 | -3.671 | +0.453 | +0.0151 | -0.083 | -0.067 | +0.713 | -0.0087 | +0.01138 | -0.00846 |

All but q_x in the layout variant are on the block's schematic, which both variants run while the
block has no layout.

| row | limit | before (B0) | after (A) | verdict |
|---|---|---|---|---|
| x_switch_charge | -0.31 to +0.31 fC | +0.892 fC (ff_wcs_1v32), missed at 11 corners (schematic, run C) | -0.153 to +0.162 fC schematic, -0.113 to +0.054 fC layout variant | met at 17 corners in both views (the layout variant with phase_drv on its schematic) |
| x_switch_charge_aim (stretch) | -0.1 to +0.1 fC | | 7 corners outside on the schematic, 1 (fs_wcs_1v32) in the layout variant | missed; pending kascal:row:x_switch_charge_aim |
| ratio_error | -0.25 to +0.25 % | -0.1866 % (ff_bcs_1v32), 25 % of the limit left | -0.0332 % (sf_bcs_1v08), 87 % left | met at 17 corners |
| sense_0995 | 0.01 to 0.1 V/V | +0.0303 to +0.0456 | +0.0450 to +0.0510 (closed form +0.0489) | met |
| sense_1005 | -0.1 to -0.01 V/V | -0.0699 to -0.0536 | -0.0542 to -0.0483 (closed form -0.0511) | met |
| resolve_bench_0999 (stretch) | 0.005 to 0.015 V/V | met at 4 corners | +0.00649 (sf_bcs_1v08) to +0.01237 | met at 17 corners |
| resolve_bench_1001 (stretch) | -0.015 to -0.005 V/V | met at 4 corners | -0.01347 (sf_bcs_1v08) to -0.00746 | met at 17 corners |
| az_pm | at least 45 deg | 65.43 deg (sf_bcs_1v08) | 64.49 deg (sf_bcs_1v08); 64.87 deg extracted | met at 17 corners |
| drv_skew_x, drv_skew_a2, drv_lead_x, drv_lead_a2 | 20 ps, 20 ps, 0 ps, 0 ps | | every figure as in B0 (phase_drv unchanged) | met at 17 corners |
| err_calibrated (stretch) | -0.25 to +0.25 % | | -0.0221 to -0.0053 % | printed |
| mc_yield | 36 of 40 | 38 of 40 schematic, 40 of 40 layout variant | 39 of 40 in each (ota_ugf: sample 29 at 19.19 MHz, sample 20 at 19.57 MHz) | met |

- dV10 at theta = 1 is now -1.00 to +0.75 mV: inside architecture 1.5's resolve column (1.2 mV)
  and its systematic line (4.5 mV) at every corner; before it was -0.87 to -5.60 mV.
- The charge on X still sets dV10: ten cycles of -q_x / C1 come within 0.1 mV of dV10 at every
  corner of the table.
- Every netlist change draws the Monte Carlo samples again (design review R23): CA moved the
  schematic variant from 38 to 39 of 40 and the layout variant from 40 to 39, each miss on
  ota_ugf alone (issue 28).

## What is left, its sign and its corner trend (runs A and T)

With CA the switch's charge comes in two parts of opposite sign:

| part | schematic (fC) | layout variant (fC) |
|---|---|---|
| at the edge (q_x_edge_fc, to 5 ns after P2 ends) | -0.006 (fs_wcs_1v32) to +0.315 (sf_bcs_1v08) | -0.031 to +0.137 |
| at the start of P1 (q_x_fc - q_x_edge_fc) | -0.209 (ff_wcs_1v32) to -0.125 (ss_bcs_1v32) | -0.114 to -0.068 |

- At the edge the main devices still send a little more than half onto X (split_b 0.525 to
  0.537): positive, from the PMOS half's holes, and largest where the PMOS is fast against the
  NMOS at low supply (sf_*_1v08, ff_*_1v08).
- The second part arrives mostly in the first 100 ns of P1, not through it (run T: the charge read at
  1.96, 1.97 and 2.0 us stays at the edge's +0.069 fC at tt_1v20, reads +0.197 fC at 2.05 us, and
  -0.074, -0.080 and -0.086 fC at 2.1, 2.2 and 2.449 us; at ff_bcs_1v32 +0.208, +0.209 and
  +0.210 fC, then +0.091, +0.027, +0.021 and +0.007 fC). When P1 closes the plate switches, C2's
  bottom plate jumps from HOLD to VIN and kicks X up before A1 brings it back; with X above OUT the
  off PMOS half conducts a little below threshold and carries charge from X to OUT. That reading
  fits its sign and its growth at ff; it is not split from the others by a run of its own. It moves
  little with VDD and grows with fast devices: -0.13 fC at ss, -0.20 fC at ff.
- The sum is negative at 12 corners and positive at five (sf_*_1v08, ff_wcs_1v08, ff_bcs_1v08,
  ff_bcs_1v32), at most 0.16 fC either way.

## Second sources

| check | first | second | agreement |
|---|---|---|---|
| charge on X a cycle, tt_1v20, schematic, before CA | bench (run C, no CA): +0.3598 fC | the block's ratio run B0: dV_k grows -0.2034 mV a cycle, times C1 (1743.4 fF): +0.3546 fC | 1.5 % |
| the same after CA | bench (run A): -0.0855 fC | ratio run A: +0.0485 mV a cycle: -0.0846 fC | 1.2 % |
| the main devices' charge, tt_1v20, schematic | bench (run A): q_a + q_main_b = 9.81 + 10.96 = 20.77 fC | hand (run H): channel W L Cox (V_GS - V_T): NMOS -0.86 fC (V_OV 0.036 V), PMOS +9.61 fC (V_OV 0.141 V); overlap, the model's gate-drain overlap capacitance averaged over on and off (7.16 and 14.36 fF a side) times 1.2 V on each side: NMOS -17.18 fC, PMOS +34.46 fC; sum +26.03 fC | bench 0.80 of the hand figure |

- The channel charge alone (+8.75 fC) is 0.42 of the bench's total: outside a factor of 2, because
  the overlaps carry about twice the channel's charge in this switch (wide devices at the shortest
  length, whose channel has only 0.04 to 0.14 V of overdrive at VCM). With the overlaps the hand
  figure is within a factor of 2; the channel alone, against the bench's total, is not.

The hand deck of run H holds tg_12_30's halves as single devices of the cell's fingers (NMOS 6 x 2 um,
PMOS 6 x 5 um, L 0.13 um) at mos_tt, VDD 1.2 V. Each half is on, its gate on its on rail, and again
off, with its source at VCM, its drain 1 mV above and its body on its rail. V_T is read at that bias.
Cox is 3.9 eps0 / TOXO as in doc/tgate.md run E (15.4 and 17.5 fF/um2). A figure is the charge a half
sends into a and b as it opens, so the NMOS half's is negative.

| figure | what it is |
|---|---|
| vov_n, vov_p | V_GS - V_T of each half at VCM (V) |
| q_channel_n_fc, q_channel_p_fc | channel charge W L Cox V_OV of each half (fC) |
| cov_n_ff, cov_p_ff | gate-drain overlap capacitance of each half, on and off averaged (fF) |
| q_overlap_n_fc, q_overlap_p_fc | that overlap times the 1.2 V swing, on the a side and the b side (fC) |
| q_hand_fc | the sum of the four charges (fC) |

## The bench's numerics (run N, tt_1v20, schematic, with CA)

| reltol | step ceiling | q_x_fc (fC) |
|---|---|---|
| 1e-4 | 2 ns | -0.019 |
| 1e-4 | 0.5 ns | -0.046 |
| 1e-4 | 0.1 ns | -0.051 |
| 1e-4 | 20 ps | -0.077 |
| 1e-5 (the bench) | 2 ns | -0.0855 |
| 1e-5 | 0.1 ns | -0.0863 |
| 1e-6 | 2 ns | -0.0882 |

The charge is a few thousandths of the 20 fC that moves at the edge, and reltol 1e-4 leaves it up
to 0.067 fC off; 1e-5 lies within 0.003 fC of 1e-6 and of a 20-times finer step.

## The supplies through a package (runs P1 and P2)

Every bench feeds VDD and VSS from ideal sources at the block's pins, while phase_drv's last stages
swing the switches' gates in tens of ps and CA returns OUT to VSS (design review R25). The supply case
(`benches/studies/supply_case.py`) runs x_switch, a2_switch and ratio again with 1 nH and 1 ohm in
series with each of VDD and VSS between the source and every instance's supply pins, phase_drv's
among them; VCM, VIN and the phase sources stay on the board's ground. It prints each bench's
figures, the largest excursion of the block's VSS from the board's ground (`vss_bounce_mv`) and the
largest drop from the board's VDD to the block's (`vdd_droop_mv`).

Before MDECAP (run P2, lever no_decap, schematic) VSS bounced by up to 75 mV and both switches left
their lines at ff_*_1v32: the X switch +0.333 and +0.335 fC against 0.31 fC, A2's summing switch
-0.240 and -0.234 fC against 0.157 fC. The two errors have opposite signs on dV10 (-q_x/C1 and
-q_s2/C3), so ratio_error, which holds only their sum, did not show it.

The levers, each alone through the package from the block without MDECAP (run P2, fC; bold: outside
the row; as_drawn is the block with MDECAP):

x_switch, q_x_fc (fC; bold: outside the row):

| corner | as_drawn | no_decap | ca_vcm | decap_1p | decap_2p | decap_5p |
|---|---|---|---|---|---|---|
| ss_wcs_1v32 | -0.047 | +0.005 | -0.154 | -0.027 | -0.047 | -0.063 |
| ff_bcs_1v08 | +0.187 | +0.292 | -0.003 | +0.220 | +0.189 | +0.163 |
| ff_wcs_1v32 | +0.046 | **+0.333** | -0.240 | +0.109 | +0.048 | +0.017 |
| ff_bcs_1v32 | +0.105 | **+0.335** | -0.173 | +0.157 | +0.107 | +0.083 |

a2_switch, q_s2_fc (fC; bold: outside the row):

| corner | as_drawn | no_decap | ca_vcm | ca_vcm_cb_vss | decap_1p | decap_2p | decap_5p |
|---|---|---|---|---|---|---|---|
| ss_wcs_1v32 | -0.058 | -0.125 | -0.110 | +0.016 | -0.079 | -0.057 | -0.038 |
| ff_bcs_1v08 | -0.042 | -0.119 | -0.099 | +0.022 | -0.071 | -0.043 | -0.020 |
| ff_wcs_1v32 | -0.049 | **-0.240** | **-0.195** | +0.087 | -0.092 | -0.052 | -0.025 |
| ff_bcs_1v32 | -0.047 | **-0.234** | **-0.195** | +0.088 | -0.089 | -0.049 | -0.022 |

- CA returned to VCM, the lever architecture 1.5 named, brings the X switch inside its line at the
  four corners but leaves A2's at -0.195 fC. With CA on VCM, a 0.2 pF capacitor from HOLD to VSS
  brings A2's inside too (+0.088 fC at most) but costs a second capacitor on A2's output.
- A capacitor from VDD to VSS inside the block acts on the cause: it carries phase_drv's edge
  currents, so VSS bounces less (27 to 38 mV at ff_wcs_1v32 with 2 pF, against 68 to 74 mV), and
  both switches come inside their lines from 1 pF on.
- The block takes MDECAP: an NMOS of 8 fingers of 10/2 um with its gate on VDD and its drain,
  source and body on VSS, about 2 pF of gate at 1.2 V (the kit's 2.24 nm oxide, about 15 fF/um2), in
  about 160 um2 of gate. It reads as the ideal 2 pF within 0.003 fC at each corner of run P2. An
  ideal supply sees none of it, so every row at the 17 corners stands (doc/a2_switch.md runs W1 and
  W2).

Through the package with MDECAP (run P1), each row's figure beside the ideal supply's:

| bench (figure, unit) | view | corner | ideal supply | through the package | VSS bounce (mV) | VDD droop (mV) | row |
|---|---|---|---|---|---|---|---|
| x_switch (q_x_fc) | schematic | ss_wcs_1v08 | -0.04367 | -0.01843 | 13.7 | 14 | met |
| x_switch (q_x_fc) | schematic | ss_wcs_1v32 | -0.09735 | -0.04739 | 20.7 | 19.4 | met |
| x_switch (q_x_fc) | schematic | ss_bcs_1v08 | -0.02166 | -0.008265 | 13.5 | 14.1 | met |
| x_switch (q_x_fc) | schematic | ss_bcs_1v32 | -0.06563 | -0.03197 | 20.8 | 19.6 | met |
| x_switch (q_x_fc) | schematic | ff_wcs_1v08 | 0.05788 | 0.1346 | 17.6 | 15.2 | met |
| x_switch (q_x_fc) | schematic | ff_wcs_1v32 | -0.04269 | 0.04627 | 38.1 | 28.7 | met |
| x_switch (q_x_fc) | schematic | ff_bcs_1v08 | 0.1332 | 0.1872 | 17.6 | 15.1 | met |
| x_switch (q_x_fc) | schematic | ff_bcs_1v32 | 0.05034 | 0.1051 | 37.9 | 28.9 | met |
| x_switch (q_x_fc) | layout | ss_wcs_1v08 | -0.06282 | -0.04307 | 12.9 | 12.1 | met |
| x_switch (q_x_fc) | layout | ss_wcs_1v32 | -0.09592 | -0.05305 | 19.3 | 21.1 | met |
| x_switch (q_x_fc) | layout | ss_bcs_1v08 | -0.055 | -0.04173 | 12.9 | 12 | met |
| x_switch (q_x_fc) | layout | ss_bcs_1v32 | -0.07767 | -0.04812 | 19.3 | 21 | met |
| x_switch (q_x_fc) | layout | ff_wcs_1v08 | -0.01692 | 0.04046 | 17.1 | 13.5 | met |
| x_switch (q_x_fc) | layout | ff_wcs_1v32 | -0.07454 | 0.0001916 | 31.5 | 28.1 | met |
| x_switch (q_x_fc) | layout | ff_bcs_1v08 | 0.02142 | 0.06289 | 17 | 13.5 | met |
| x_switch (q_x_fc) | layout | ff_bcs_1v32 | -0.01796 | 0.02858 | 31.1 | 27.7 | met |
| a2_switch (q_s2_fc) | schematic | ss_wcs_1v08 | -0.01181 | -0.04808 | 13.3 | 12.1 | met |
| a2_switch (q_s2_fc) | schematic | ss_wcs_1v32 | 0.0002171 | -0.05757 | 19.6 | 19.6 | met |
| a2_switch (q_s2_fc) | schematic | ss_bcs_1v08 | -0.01102 | -0.04712 | 13.2 | 12.2 | met |
| a2_switch (q_s2_fc) | schematic | ss_bcs_1v32 | 0.002443 | -0.05558 | 19.5 | 19.7 | met |
| a2_switch (q_s2_fc) | schematic | ff_wcs_1v08 | 0.02178 | -0.0443 | 13.5 | 13.6 | met |
| a2_switch (q_s2_fc) | schematic | ff_wcs_1v32 | 0.05052 | -0.04948 | 27 | 25.9 | met |
| a2_switch (q_s2_fc) | schematic | ff_bcs_1v08 | 0.02502 | -0.0417 | 13.5 | 13.5 | met |
| a2_switch (q_s2_fc) | schematic | ff_bcs_1v32 | 0.0544 | -0.04659 | 26.8 | 26.2 | met |
| a2_switch (q_s2_fc) | layout | ss_wcs_1v08 | -0.03398 | -0.05544 | 12.4 | 12.6 | met |
| a2_switch (q_s2_fc) | layout | ss_wcs_1v32 | -0.03622 | -0.07224 | 19.2 | 18.8 | met |
| a2_switch (q_s2_fc) | layout | ss_bcs_1v08 | -0.03441 | -0.05668 | 12.4 | 12.5 | met |
| a2_switch (q_s2_fc) | layout | ss_bcs_1v32 | -0.03581 | -0.07245 | 19.3 | 18.7 | met |
| a2_switch (q_s2_fc) | layout | ff_wcs_1v08 | -0.02589 | -0.06601 | 13.1 | 12.4 | met |
| a2_switch (q_s2_fc) | layout | ff_wcs_1v32 | -0.02688 | -0.09276 | 25.4 | 25.1 | met |
| a2_switch (q_s2_fc) | layout | ff_bcs_1v08 | -0.02523 | -0.06579 | 13.1 | 12.4 | met |
| a2_switch (q_s2_fc) | layout | ff_bcs_1v32 | -0.02537 | -0.09251 | 25.4 | 24.9 | met |
| ratio (err_pct, %) | schematic | ss_wcs_1v08 | 0.007051 | 0.007283 | 12.7 | 13.4 | met |
| ratio (err_pct, %) | schematic | ss_wcs_1v32 | 0.01501 | 0.01341 | 18.9 | 20.3 | met |
| ratio (err_pct, %) | schematic | ss_bcs_1v08 | 0.004617 | 0.008081 | 12.5 | 13.4 | met |
| ratio (err_pct, %) | schematic | ss_bcs_1v32 | 0.01108 | 0.01431 | 18.6 | 20.3 | met |
| ratio (err_pct, %) | schematic | ff_wcs_1v08 | -0.01034 | -0.01925 | 13.4 | 13 | met |
| ratio (err_pct, %) | schematic | ff_wcs_1v32 | 0.002305 | -0.003115 | 25.9 | 27.2 | met |
| ratio (err_pct, %) | schematic | ff_bcs_1v08 | -0.02829 | -0.03382 | 13.4 | 13 | met |
| ratio (err_pct, %) | schematic | ff_bcs_1v32 | -0.01724 | -0.01582 | 25.6 | 27.3 | met |
| ratio (err_pct, %) | layout | ss_wcs_1v08 | 0.007051 | 0.007283 | 12.7 | 13.4 | met |
| ratio (err_pct, %) | layout | ss_wcs_1v32 | 0.01501 | 0.01341 | 18.9 | 20.3 | met |
| ratio (err_pct, %) | layout | ss_bcs_1v08 | 0.004617 | 0.008081 | 12.5 | 13.4 | met |
| ratio (err_pct, %) | layout | ss_bcs_1v32 | 0.01108 | 0.01431 | 18.6 | 20.3 | met |
| ratio (err_pct, %) | layout | ff_wcs_1v08 | -0.01034 | -0.01925 | 13.4 | 13 | met |
| ratio (err_pct, %) | layout | ff_wcs_1v32 | 0.002305 | -0.003115 | 25.9 | 27.2 | met |
| ratio (err_pct, %) | layout | ff_bcs_1v08 | -0.02829 | -0.03382 | 13.4 | 13 | met |
| ratio (err_pct, %) | layout | ff_bcs_1v32 | -0.01724 | -0.01582 | 25.6 | 27.3 | met |

- Every row holds through the package at the eight corners in both variants with MDECAP.
- The ratio bench runs on the block's schematic in both variants while the block has no layout, so
  its two halves of the table are the same runs' figures.
- The cases are kept as rows of `signoff/supply_case.toml` at the corner where each missed before
  MDECAP: x_switch_charge_package at ff_bcs_1v32 and a2_switch_charge_package at ff_wcs_1v32, on
  decks that `make` writes from benches/x_switch.sp and benches/a2_switch.sp. As x_switch_charge
  in the layout variant, they wait for phase_drv's layout (pending `supply_case:spec:*`).

