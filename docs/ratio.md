# mismatch_amp on its schematic: ratio, theta and supply

The block of architecture 1.1 to 1.3 on its xschem schematic (`schematics/mismatch_amp.sch`,
netlisted by `make netlist`): A1 and A2 (`ota_miller`), `bias_gen`, C1 and C2 in `cap_cc8`
(8 + 8 units of 12 x 12 um, each its own m=1 instance), C3 = C1 as eight m=1 units, nine
transmission gates (`tg_12_30` on X, `tg_4_10` elsewhere) wired as the switch table of 1.3
(`tests/test_block_schematic.py` holds the netlist to it), and `phase_drv` (docs/phase_drv.md).
No ideal element is in the cell; sources live in the benches.

Benches (architecture 5.2):
- `benches/ratio.sp`: theta = 1, no netlist edit; reset, then ten 1 MHz cycles; dV_k = V(OUT) - V(VCM) 1 ns before P1 of cycle k starts to fall; prints `err_pct` = 100 dV_10 / (10 V_IN), V_IN = 0.3 V.
- `kascal.bench.theta` (command): C2's eight units each solved to theta times their own capacitance at the run's cap corner, `benches/ratio.sp` run at 0.995, 1.005, 0.999, 1.001 in one ngspice process; prints `dv10_TTTT` = dV_10 / V_IN (V/V) and dV_k in volts as `dv_TTTT_kK_v`.
- `benches/supply.sp`: VDD current averaged over the second full cycle (2 to 3 us).

## Runs

| run | commit | command | date |
|---|---|---|---|
| R1 | 4a97ff6 | `.ci/run` on a clean clone, empty HOME (its `signoff run signoff/mismatch_amp.toml -D view=schematic -D gds=`), tables by `python3 benches/studies/ratio_table.py build/signoff/mismatch_amp-schematic/spec` | 2026-12-23 |
| R2 | 4a97ff6 | `python3 benches/studies/ratio_parts.py build/signoff/mismatch_amp-schematic/spec/ratio/CORNER` on the folders of the same deck and netlist (first run on the tree before the commit, whose ratio deck sampled 1 ns later) | 2026-12-23 |
| R3 | 4a97ff6 | `make block-study` (theta at tt_1v20 and ss_wcs_1v08, then `benches/studies/theta_parallel.py` on each run folder); first made on the tree before the commit with the same figures | 2026-12-23 |
| R4 | 4a97ff6 | `taskset -c 7 signoff sim signoff/mismatch_amp.toml ratio --corner tt_1v20 --schematic`, then the same for `theta` (one core, while another job held cores 0 and 1) | 2026-12-23 |
| I | 4a97ff6 | `python3 -m pytest -q tests/test_ideal_bench.py tests/test_theta.py` (the ideal block, `tests/cases/ideal_mismatch_amp*.sp*`) | 2026-12-23 |

## The rows on the schematic (run R1)

| corner | err_pct (%) | dV10 at theta = 1 (mV) | dv10_0995 (V/V) | vs closed form (%) | dv10_1005 (V/V) | vs closed form (%) | dv10_0999 (V/V) | dv10_1001 (V/V) | idd (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v20 | +0.0054 | +0.161 | +0.04897 | +0.2 | -0.05024 | -1.8 | +0.01000 | -0.00947 | 153.0 |
| ss_wcs_1v08 | +0.0081 | +0.242 | +0.04642 | -5.0 | -0.05036 | -1.5 | +0.01064 | -0.00972 | 118.9 |
| ss_wcs_1v32 | +0.0006 | +0.017 | +0.04862 | -0.5 | -0.05076 | -0.7 | +0.00995 | -0.01009 | 136.6 |
| ss_bcs_1v08 | +0.0096 | +0.287 | +0.04901 | +0.3 | -0.04961 | -3.0 | +0.01034 | -0.00897 | 154.1 |
| ss_bcs_1v32 | +0.0015 | +0.046 | +0.04858 | -0.6 | -0.05065 | -1.0 | +0.01004 | -0.00982 | 177.0 |
| ff_wcs_1v08 | +0.0139 | +0.418 | +0.04675 | -4.4 | -0.04920 | -3.8 | +0.00592 | -0.01113 | 134.2 |
| ff_wcs_1v32 | +0.0095 | +0.284 | +0.04816 | -1.5 | -0.04985 | -2.5 | +0.01085 | -0.00903 | 150.2 |
| ff_bcs_1v08 | +0.0090 | +0.270 | +0.04921 | +0.7 | -0.05193 | +1.5 | +0.01014 | -0.01066 | 172.7 |
| ff_bcs_1v32 | +0.0117 | +0.351 | +0.04907 | +0.4 | -0.04972 | -2.8 | +0.01103 | -0.00881 | 193.2 |
| sf_wcs_1v08 | -0.1856 | -5.569 | +0.03008 | -38.5 | -0.06762 | +32.2 | -0.00878 | -0.02244 | 127.0 |
| sf_wcs_1v32 | -0.0089 | -0.268 | +0.04707 | -3.7 | -0.05063 | -1.0 | +0.00933 | -0.00965 | 143.9 |
| sf_bcs_1v08 | -0.2198 | -6.593 | +0.03426 | -29.9 | -0.06441 | +26.0 | -0.01203 | -0.03202 | 164.2 |
| sf_bcs_1v32 | +0.0012 | +0.037 | +0.04819 | -1.4 | -0.05090 | -0.5 | +0.00997 | -0.00980 | 185.9 |
| fs_wcs_1v08 | -0.0921 | -2.764 | +0.03937 | -19.5 | -0.06005 | +17.4 | +0.00067 | -0.01920 | 126.4 |
| fs_wcs_1v32 | +0.0017 | +0.052 | +0.04876 | -0.3 | -0.05075 | -0.8 | +0.01006 | -0.00976 | 143.2 |
| fs_bcs_1v08 | -0.1144 | -3.431 | +0.03733 | -23.6 | -0.06196 | +21.2 | -0.00093 | -0.02102 | 162.9 |
| fs_bcs_1v32 | +0.0029 | +0.087 | +0.04883 | -0.1 | -0.05050 | -1.2 | +0.01017 | -0.00968 | 184.6 |

Closed form (kascal.theory): dv10_0995 = +0.04889, dv10_1005 = -0.05114, dv10_0999 = +0.00996, dv10_1001 = -0.01005 V/V.

| row | limit | worst (run R1) | where | verdict |
|---|---|---|---|---|
| ratio_error | -0.25 to +0.25 % | -0.2198 % | sf_bcs_1v08 | met at 17 corners, 12 % of the limit left there |
| sense_0995 | 0.01 to 0.1 V/V | +0.03008 | sf_wcs_1v08 | met at 17 corners |
| sense_1005 | -0.1 to -0.01 V/V | -0.04920 | ff_wcs_1v08 | met at 17 corners (least in magnitude; largest -0.06762 at sf_wcs_1v08) |
| supply_current | at most 250 uA, tt_1v20 | 153.0 uA | tt_1v20 | met |
| supply_every_corner (stretch) | at most 250 uA | 193.2 uA | ff_bcs_1v32 | met; 118.9 uA at ss_wcs_1v08, the Monte Carlo corner |
| resolve_0999 (stretch) | 0.005 to 0.015 V/V | -0.01203 | sf_bcs_1v08 | missed at sf_wcs_1v08, sf_bcs_1v08, fs_wcs_1v08, fs_bcs_1v08 |
| resolve_1001 (stretch) | -0.015 to -0.005 V/V | -0.03202 | sf_bcs_1v08 | missed at the same four corners |

- At theta = 1, |dV10| stays within 0.42 mV at the 13 corners other than sf and fs at 1.08 V: inside the 1.2 mV of the resolve column (architecture 1.5) there.
- At sf and fs at 1.08 V, dV10 at theta = 1 is -2.8 to -6.6 mV: about -0.3 to -0.7 mV a cycle, the same each cycle.
- At 0.995 and 1.005 dV10 / V_IN lies within -5.0 to +1.5 % of the closed form where dV10 at theta = 1 is small; at sf and fs at 1.08 V the theta = 1 error adds to both, which moves them by up to 38 %.
- ss_wcs_1v08 and ff_wcs_1v08 read 4 to 5 % low at 0.995 with dV10 at theta = 1 under 0.42 mV; not traced here.

## Where dV10 at theta = 1 comes from (run R2)

Each group of switches replaced by an ideal switch (100 ohm, no charge), the rest as drawn:

| corner | as drawn (mV) | ideal X switch (mV) | ideal A2 switch (mV) | ideal plate switches (mV) |
|---|---|---|---|---|
| tt_1v20 | +0.161 | +0.031 | +0.104 | +0.218 |
| sf_bcs_1v08 | -6.593 | +0.102 | -6.646 | -7.015 |
| fs_bcs_1v08 | -3.431 | +0.083 | -3.359 | -3.222 |

- The X switch (tg_12_30) makes the error at sf and fs at 1.08 V: ideal, it leaves +0.10 mV.
- -0.66 mV a cycle at sf_bcs_1v08 is about 1.0 fC on C1 (1.57 pF at cap bcs), 3.4 times the 0.31 fC of row tg_x_inject, which the cell meets at all 17 corners with 20 ps of skew (docs/tgate.md).
- The cell bench holds the switch's a side with an ideal source; in the block it is A1's output inside the auto-zero loop, so the channel charge no longer splits as the half-size dummy assumes. At 1.08 V the NMOS half is off at VCM (docs/tgate.md, run E) and the PMOS half carries the charge, which sf (fast PMOS) makes larger.
- phase_drv is not the cause: its skew at the X switch is -3.0 ps at sf_*_1v08 (docs/phase_drv.md), and 20 ps moves the cell's charge by less than 0.31 fC.
- Not yet measured: the X switch's charge as the block drives it (A1 on a, C1 + C2 on b), per corner; it belongs with the switch's next step, with the resolve rows (signoff/pending).

## Second method for the theta editor (run R3)

An ideal capacitor of the editor's printed change of C2 (-8.72 fF at 0.995, +8.72 fF at 1.005, typ) beside the unedited C2, against the editor's edited units:

| corner | dV10/V_IN editor, 0.995 | parallel C | difference (%) | editor, 1.005 | parallel C | difference (%) |
|---|---|---|---|---|---|---|
| tt_1v20 | 0.0489675 | 0.0489679 | +0.0008 | -0.0502428 | -0.0502424 | -0.0008 |
| ss_wcs_1v08 | 0.0464214 | 0.0464219 | +0.0011 | -0.0503629 | -0.0503629 | -0.0000 |

- Within 0.5 % (architecture 5.4) at both corners. The same on the R and C extracted block waits for its layout (pending kascal:check:theta_parallel).
- The editor solves w per cap corner: cornerCAP.lib scales the area term (cap_carea 0.9, 1 and 1.1 x 1.5 fF/um2) but not the perimeter term (CJSW = 40 aF/um in cmim_core), so the w that gives theta differs by corner (11.939705, 11.939735 and 11.939759 um at 0.995 for bcs, typ and wcs). Architecture 1.4 says the same w holds at every corner; the kit's model does not bear that out.

## The ideal bench (run I)

`tests/cases/ideal_mismatch_amp.sp`: VCVS op-amps (gain 1e6), ideal switches and capacitors, the phase sequence of `benches/ratio.sp`, in `tests/` only.
- dV_k within 2 % of the closed form for k = 1..10 and theta 0.99, 0.995, 0.999, 1.001, 1.005, 1.01; largest deviation -0.0071 %, at theta = 1.01, k = 9.
- With C1 and C2 exchanged the comparison fails, by -190 to -211 %.
- Through the whole theta command (ideal block, C1 and C2 as cap_cmim units): dv10_0995 = 0.048885 V/V (closed form 0.048890), not 0.0147 (the volts).

## dV_k / V_IN at tt_1v20 against the closed form and the paper (run R1)

The paper's table is its transistor simulation (Tiew and Geiger, *An Alternative Method for Characterizing Capacitor Matching*, section "Simulation result": HSPICE, 82 dB, 10 MHz op-amp, minimum-size switches); compared only, never a pass mark.

| k | 0.995 ours | closed form | paper simulated | 1.005 ours | closed form | paper simulated |
|---|---|---|---|---|---|---|
| 1 | +0.0050 | +0.0050 | +0.0061 | -0.0050 | -0.0050 | -0.0040 |
| 2 | +0.0100 | +0.0100 | +0.0127 | -0.0099 | -0.0100 | -0.0070 |
| 3 | +0.0150 | +0.0149 | +0.0193 | -0.0149 | -0.0151 | -0.0099 |
| 4 | +0.0200 | +0.0199 | +0.0258 | -0.0199 | -0.0202 | -0.0135 |
| 5 | +0.0249 | +0.0248 | +0.0330 | -0.0249 | -0.0253 | -0.0164 |
| 6 | +0.0297 | +0.0296 | +0.0397 | -0.0299 | -0.0304 | -0.0191 |
| 7 | +0.0346 | +0.0345 | +0.0461 | -0.0350 | -0.0355 | -0.0221 |
| 8 | +0.0394 | +0.0393 | +0.0532 | -0.0401 | -0.0407 | -0.0263 |
| 9 | +0.0442 | +0.0441 | +0.0593 | -0.0451 | -0.0459 | -0.0300 |
| 10 | +0.0490 | +0.0489 | +0.0662 | -0.0502 | -0.0511 | -0.0330 |

- Ours follow the closed form within 1.8 % at k = 10; the paper's simulated values sit about +0.017 V/V off at k = 10 in both columns, the offset its switches and op-amp leave (its own text says so).

## Run time (run R4)

| run | wall time, one core |
|---|---|
| one ten-cycle schematic transient (ratio, tt_1v20) | TIME_RATIO |
| the theta bench at one corner (four decks, one ngspice process) | TIME_THETA |
