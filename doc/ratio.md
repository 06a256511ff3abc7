# mismatch_amp on its schematic: ratio, theta and supply

The block of architecture 1.1 to 1.3 on its xschem schematic (`schematics/mismatch_amp.sch`,
netlisted by `make netlist`): A1 and A2 (`ota_miller`), `bias_gen`, C1 and C2 in `cap_cc8`
(8 + 8 units of 12 x 12 um, each its own m=1 instance), C3 = C1 as eight m=1 units, nine
transmission gates (`tg_12_30` on X, `tg_4_10` elsewhere) wired as the switch table of 1.3
(`tests/test_block_schematic.py` holds the netlist to it), and `phase_drv` (doc/phase_drv.md).
No ideal element is in the cell; sources live in the benches.

The figures on this page are of study S4's sizes of ota_miller and bias_gen (design file at
bd2fc91). Since 4efbdfb the design file holds study S6's sizes (issue 28). Every row at the 17 corners
in both variants with S6's sizes is in doc/ota_sizing.md, section "The chosen point (S6) and signoff".

The runs below were made before CA, the 0.2 pF capacitor on A1's output that holds the X
switch's charge (issue 27): the block's figures since, at every corner, are in doc/x_switch.md run A
(dV10 at theta = 1 from -1.00 to +0.75 mV, ratio_error -0.0332 % at worst, the resolve rows met at
17 corners).

## The benches (architecture 5.2)

`benches/ratio.sp` (row ratio_error) runs the block at theta = 1 with no netlist edit, C1 = C2 = 8
units as drawn, so a layout fault such as one C2 unit removed shows as a figure here, not as an
error. Its clock is that of architecture 1.2: RST high for the first 1 us cycle, then 1 MHz cycles
of P1 and P2, each 450 ns high with 1 ns edges and 50 ns between them, where architecture 1.2 asks
for at least 25 ns of non-overlap. V_IN is 0.3 V above VCM (0.65 V). dV_k = V(OUT) - V(VCM) is read
at the end of phase 1 of cycle k, 1 ns before P1 starts to fall (k us + 449 ns), before phase_drv
moves any switch; A1 is auto-zeroed against VCM, so dV_k holds no offset of A1. reltol is 1e-4 (see
the tolerance table).

| figure | what it is |
|---|---|
| `v_in_v` | V_IN = V(VIN) - V(VCM), V |
| `dv1_v` .. `dv10_v` | dV_1 .. dV_10, V |
| `dv10_per_vin` | dV_10 / V_IN, V/V |
| `err_pct` | 100 dV_10 / (10 V_IN), row ratio_error |

`kascal.bench.theta` (command) solves each of C2's eight units to theta times its own capacitance
at the run's cap corner and runs `benches/ratio.sp` at 0.995 and 1.005 in one ngspice process; it
prints C2's unit count, drawn area and capacitance (`c2_units`, `c2_area_um2`, `c2_ff`), the change
of C2 at each theta (`dc2_ff_TTTT`, fF), `dv10_TTTT` = dV_10 / V_IN (V/V) and dV_k in volts as
`dv_TTTT_kK_v`. The runs below ran
0.999 and 1.001 in the same process; since design review R24 they are the bench `resolve`
(`kascal.bench.resolve`), a process of its own (doc/runtime.md).

`benches/supply.sp` (row supply_current, judged at tt_1v20; stretch row supply_every_corner) reads
the block's total VDD current: A1, A2, bias_gen, phase_drv and the switch gates it drives. Sources
and clock are those of `benches/ratio.sp`; VIN, VCM and the phase inputs are the bench's sources,
not the block's supply. The current is averaged over the second full cycle (2 to 3 us), where A1
and A2 slew and settle as in every later cycle.

| figure | what it is |
|---|---|
| `idd_ua` | mean current drawn from VDD over the second cycle, uA |
| `idd_peak_ua` | the largest current drawn from VDD in that cycle, uA |
| `idd_avg_amp`, `idd_max_amp` | the same in A, printed by the deck's meas lines |

## Runs

| run | commit | command | date |
|---|---|---|---|
| R1 | c2b0478 | `signoff run signoff/mismatch_amp.toml -D view=schematic -D gds=` on a clean clone (after `make gds netlist`); tables by `python3 benches/studies/ratio_table.py build/signoff/mismatch_amp-schematic/spec` | 2026-12-23 |
| R2 | c2b0478 | `python3 benches/studies/ratio_study.py parts build/signoff/mismatch_amp-schematic/spec/ratio/CORNER` (run R1's folders) | 2026-12-23 |
| R3 | c2b0478 | `python3 benches/studies/ratio_study.py tolerance build/signoff/mismatch_amp-schematic/spec/ratio/CORNER` (run R1's folders) | 2026-12-23 |
| R4 | c2b0478 | `python3 benches/studies/theta_parallel.py build/signoff/mismatch_amp-schematic/spec/theta/CORNER` (run R1's folders; `make block-study` runs the same from its own theta runs) | 2026-12-23 |
| R5 | c2b0478 | `taskset -c 4 signoff sim signoff/mismatch_amp.toml ratio --corner tt_1v20 --schematic`, and `theta` the same on core 5, at once (another job held cores 0 and 1) | 2026-12-23 |
| I | da3a9b7 | in `tests/`: `python3 -c` calling `test_ideal_bench.deviations` on `ideal_mismatch_amp.sp` and `ideal_mismatch_amp_swapped.sp`, and `test_theta.run_command` on `ideal_mismatch_amp_cmim.spice` (the functions `python3 -m pytest -q tests/test_ideal_bench.py tests/test_theta.py` asserts on), printing the largest deviation and dv10_* | 2026-12-23 |

## The rows on the schematic (run R1)

| corner | err_pct (%) | dV10 at theta = 1 (mV) | dv10_0995 (V/V) | vs closed form (%) | dv10_1005 (V/V) | vs closed form (%) | dv10_0999 (V/V) | dv10_1001 (V/V) | idd (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v20 | -0.0668 | -2.003 | +0.04194 | -14.2 | -0.05761 | +12.6 | +0.00320 | -0.01675 | 153.0 |
| ss_wcs_1v08 | -0.0289 | -0.866 | +0.04555 | -6.8 | -0.05366 | +4.9 | +0.00692 | -0.01287 | 118.9 |
| ss_wcs_1v32 | -0.0403 | -1.210 | +0.04464 | -8.7 | -0.05500 | +7.6 | +0.00581 | -0.01401 | 136.6 |
| ss_bcs_1v08 | -0.0355 | -1.064 | +0.04487 | -8.2 | -0.05420 | +6.0 | +0.00633 | -0.01350 | 154.1 |
| ss_bcs_1v32 | -0.0493 | -1.479 | +0.04387 | -10.3 | -0.05595 | +9.4 | +0.00474 | -0.01514 | 177.0 |
| ff_wcs_1v08 | -0.1460 | -4.379 | +0.03412 | -30.2 | -0.06557 | +28.2 | -0.00475 | -0.02461 | 134.2 |
| ff_wcs_1v32 | -0.1539 | -4.618 | +0.03351 | -31.5 | -0.06661 | +30.3 | -0.00546 | -0.02546 | 150.2 |
| ff_bcs_1v08 | -0.1766 | -5.299 | +0.03114 | -36.3 | -0.06851 | +34.0 | -0.00768 | -0.02767 | 172.7 |
| ff_bcs_1v32 | -0.1870 | -5.610 | +0.03034 | -37.9 | -0.06993 | +36.7 | -0.00881 | -0.02877 | 193.2 |
| sf_wcs_1v08 | -0.1223 | -3.668 | +0.03647 | -25.4 | -0.06309 | +23.4 | -0.00227 | -0.02221 | 127.0 |
| sf_wcs_1v32 | -0.0909 | -2.726 | +0.03956 | -19.1 | -0.06022 | +17.7 | +0.00080 | -0.01919 | 143.9 |
| sf_bcs_1v08 | -0.1462 | -4.386 | +0.03408 | -30.3 | -0.06560 | +28.3 | -0.00470 | -0.02452 | 164.2 |
| sf_bcs_1v32 | -0.1106 | -3.317 | +0.03776 | -22.8 | -0.06215 | +21.5 | -0.00113 | -0.02112 | 185.9 |
| fs_wcs_1v08 | -0.0477 | -1.430 | +0.04369 | -10.6 | -0.05549 | +8.5 | +0.00508 | -0.01474 | 126.4 |
| fs_wcs_1v32 | -0.1018 | -3.055 | +0.03875 | -20.7 | -0.06129 | +19.8 | -0.00017 | -0.02039 | 143.2 |
| fs_bcs_1v08 | -0.0576 | -1.727 | +0.04267 | -12.7 | -0.05645 | +10.4 | +0.00409 | -0.01574 | 162.9 |
| fs_bcs_1v32 | -0.1241 | -3.723 | +0.03622 | -25.9 | -0.06353 | +24.2 | -0.00269 | -0.02247 | 184.6 |

Closed form (kascal.theory): dv10_0995 = +0.04889, dv10_1005 = -0.05114, dv10_0999 = +0.00996, dv10_1001 = -0.01005 V/V.

| row | limit | run R1 | where | verdict |
|---|---|---|---|---|
| ratio_error | -0.25 to +0.25 % | -0.1870 % worst | ff_bcs_1v32 | met at 17 corners, 25 % of the limit left there |
| sense_0995 | 0.01 to 0.1 V/V | +0.03034 to +0.04555 | least at ff_bcs_1v32 | met at 17 corners |
| sense_1005 | -0.1 to -0.01 V/V | -0.06993 to -0.05366 | largest at ff_bcs_1v32 | met at 17 corners |
| supply_current | at most 250 uA, tt_1v20 | 153.0 uA | tt_1v20 | met |
| supply_every_corner (stretch) | at most 250 uA | 193.2 uA worst | ff_bcs_1v32 | met; 118.9 uA at ss_wcs_1v08, the Monte Carlo corner |
| resolve_0999 (stretch) | 0.005 to 0.015 V/V | -0.00881 to +0.00692 | worst ff_bcs_1v32 | met at 4 corners (ss_wcs_1v08, ss_wcs_1v32, ss_bcs_1v08, fs_wcs_1v08), missed at 13 |
| resolve_1001 (stretch) | -0.015 to -0.005 V/V | -0.02877 to -0.01287 | worst ff_bcs_1v32 | met at 4 corners (ss_wcs_1v08, ss_wcs_1v32, ss_bcs_1v08, fs_wcs_1v08), missed at 13 |

- dV10 at theta = 1 is negative at every corner: -0.87 mV (ss_wcs_1v08) to -5.61 mV (ff_bcs_1v32), -2.00 mV at tt_1v20; the same step each cycle (dV_k grows linearly in k).
- That is inside the systematic line of architecture 1.5 (4.5 mV) at 14 of 17 corners, past it at ff_wcs_1v32 (-4.62 mV), ff_bcs_1v08 (-5.30 mV) and ff_bcs_1v32 (-5.61 mV); inside the resolve column (1.2 mV) only at ss_wcs_1v08 and ss_bcs_1v08.
- The same step adds to theta != 1: dv10_0995 reads 7 to 38 % under the closed form and dv10_1005 5 to 37 % over it in magnitude; the sense rows keep their sign with room at every corner.

## Where dV10 at theta = 1 comes from (run R2)

Each group of switches replaced by an ideal switch (100 ohm, no charge), the rest as drawn:

| corner | as drawn (mV) | ideal X switch (mV) | ideal A2 switch (mV) | ideal plate switches (mV) |
|---|---|---|---|---|
| tt_1v20 | -2.003 | +0.010 | -2.009 | -3.278 |
| sf_bcs_1v08 | -4.386 | -0.099 | -4.245 | -5.987 |
| ff_bcs_1v32 | -5.610 | -0.276 | -5.247 | -7.886 |

- The X switch (tg_12_30) makes the error: ideal, it leaves -0.28 to +0.01 mV.
- -0.20 mV a cycle at tt_1v20 is 0.35 fC on C1 (1.74 pF), and -0.56 mV a cycle at ff_bcs_1v32 is 0.88 fC (C1 1.57 pF at cap bcs): against the 0.31 fC of row tg_x_inject, which the cell meets at all 17 corners on its own bench (-0.014 fC at tt with aligned edges, doc/tgate.md).
- The cell bench holds the switch's a side with an ideal source and b on 1.2 pF; in the block a is A1's output inside the auto-zero loop and b carries C1 + C2, so the channel charge no longer splits as the half-size dummy assumes. Not measured here: the switch's charge as the block drives it, per corner (pending kascal:study:x_switch_in_block).
- phase_drv is not the cause: its skew at the X switch is +0.5 ps at tt_1v20 and +1.3 ps at ff_*_1v32 (doc/phase_drv.md), and 20 ps moves the cell's charge by less than 0.31 fC.
- The plate switches take about a third of it back: ideal, they make dV10 1.3 to 2.3 mV worse.

## The solver's tolerance (run R3)

| corner | reltol 1e-3 (ngspice's default) | 1e-4 (the deck) | 1e-5 | 1e-4, chgtol 1e-16 | 1e-4, 1 ns step ceiling |
|---|---|---|---|---|---|
| tt_1v20 | +0.161 mV | -2.003 mV | -1.908 mV | -1.906 mV | -2.045 mV |
| ff_bcs_1v32 | +0.351 mV | -5.610 mV | -5.517 mV | -5.504 mV | -5.587 mV |

- At the default reltol the deck read dV10 2.2 and 6.0 mV off; the block's first run (4a97ff6, `.ci/run`) was made so and read +0.16 mV at tt_1v20, which this run replaces.
- 1e-4 lies within 0.11 mV of 1e-5 and of a tighter charge tolerance. Its ratio run took 25.4 s on one core (R5), against 26.3 s at the default (4a97ff6, the same command on core 7).

## Second method for the theta editor (run R4)

An ideal capacitor of the editor's printed change of C2 (-8.72 fF at 0.995, +8.72 fF at 1.005, typ) beside the unedited C2, against the editor's edited units:

| corner | dV10/V_IN editor, 0.995 | parallel C | difference (%) | editor, 1.005 | parallel C | difference (%) |
|---|---|---|---|---|---|---|
| tt_1v20 | 0.0419444 | 0.0419273 | -0.041 | -0.0576071 | -0.0575632 | -0.076 |
| ss_wcs_1v08 | 0.0455511 | 0.0455164 | -0.076 | -0.0536552 | -0.0536206 | -0.064 |

- Within 0.5 % (architecture 5.4) at both corners. The same on the R and C extracted block waits for its layout (pending kascal:check:theta_parallel).
- The editor solves w per cap corner: cornerCAP.lib scales the area term (cap_carea 0.9, 1 and 1.1 x 1.5 fF/um2) but not the perimeter term (CJSW = 40 aF/um in cmim_core), so the w that gives theta differs by corner (11.939705, 11.939735 and 11.939759 um at 0.995 for bcs, typ and wcs; tests/test_theta.py). Architecture 1.4 says the same w holds at every corner; the kit's model does not bear that out.

## The ideal bench (run I)

`tests/cases/ideal_mismatch_amp.sp`: VCVS op-amps (gain 1e6), ideal switches and capacitors, the phase sequence of `benches/ratio.sp`, in `tests/` only.
- dV_k within 2 % of the closed form for k = 1..10 and theta 0.99, 0.995, 0.999, 1.001, 1.005, 1.01; largest deviation -0.0022 %, at theta = 1.001, k = 10.
- With C1 and C2 exchanged the comparison fails, by -191 to -211 %.
- Through the whole theta command (ideal block, C1 and C2 as cap_cmim units): dv10_0995 = 0.0488894 V/V (closed form 0.0488899), not 0.0147 (the volts); dv10_1005 = -0.0511408 (closed form -0.0511401).

## dV_k / V_IN at tt_1v20 against the closed form and the paper (run R1)

The paper's table is its transistor simulation (Tiew and Geiger, *An Alternative Method for Characterizing Capacitor Matching*, section "Simulation result": HSPICE, 82 dB, 10 MHz op-amp, minimum-size switches; its caption reads Table 1, its text calls it Table 2); compared only, never a pass mark.

| k | 0.995 ours | closed form | paper simulated | 1.005 ours | closed form | paper simulated |
|---|---|---|---|---|---|---|
| 1 | +0.0044 | +0.0050 | +0.0061 | -0.0056 | -0.0050 | -0.0040 |
| 2 | +0.0087 | +0.0100 | +0.0127 | -0.0113 | -0.0100 | -0.0070 |
| 3 | +0.0130 | +0.0149 | +0.0193 | -0.0170 | -0.0151 | -0.0099 |
| 4 | +0.0172 | +0.0199 | +0.0258 | -0.0227 | -0.0202 | -0.0135 |
| 5 | +0.0214 | +0.0248 | +0.0330 | -0.0285 | -0.0253 | -0.0164 |
| 6 | +0.0255 | +0.0296 | +0.0397 | -0.0343 | -0.0304 | -0.0191 |
| 7 | +0.0297 | +0.0345 | +0.0461 | -0.0401 | -0.0355 | -0.0221 |
| 8 | +0.0338 | +0.0393 | +0.0532 | -0.0459 | -0.0407 | -0.0263 |
| 9 | +0.0379 | +0.0441 | +0.0593 | -0.0517 | -0.0459 | -0.0300 |
| 10 | +0.0419 | +0.0489 | +0.0662 | -0.0576 | -0.0511 | -0.0330 |

- Ours run about -0.2 mV a cycle (-0.0007 V/V) off the closed form in both columns, the X switch's step; the paper's run about +0.0017 V/V a cycle off, which the paper puts down to its op-amp and switches (section "Simulation result").

## Run time (run R5)

| run | wall time, one core |
|---|---|
| one ten-cycle schematic transient (ratio, tt_1v20) | 25.4 s |
| the theta bench at one corner (four decks, one ngspice process) | 102.4 s |

- Each corner of the schematic variant costs about 2.2 minutes of one core for ratio and theta together; both variants run them (the layout variant on the schematic while the block has no layout): 17 x 2 x 128 s, about 73 core-minutes.
- The schematic transient alone is 25 s, over the 20 s that architecture 5.5 allows the extracted one (T) for 2 cores to finish CI; T is measured once the block is extracted (pending kascal:study:runtime_budget). Of the levers of 5.5, one ngspice process for the theta decks is used; a faster clock is not yet, and reltol is held at what the rows need (run R3). doc/runtime.md has the run time since (a 10 ns step ceiling, theta and resolve apart).
