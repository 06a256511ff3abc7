# Design review table

One row for each finding of the design review of release 1 (`design-review.md` beside the
plan, findings R1 to R8, from its second round R9 to R13, and from its third round R14 to R18), and
for the cases brought in by issue 6 (S1 to S3): the test or run that must show it closed, and its
status. Status as of commit 0e4eceb, 2026-12-22 (R3 as of c649f0a; R7 and R9 to R13 as of eda2994;
R2, R4, S2 and S3 as of the sizing commit of issue 4, 2026-12-23; R6, R8, R10, S1 and S2 as of the commit of issue 10 that adds doc/block_schematic.md, 2026-12-23; R14 to R18 as of the commit of
issue 16 that adds their rows, 2026-12-23; R1, R7, R11 to R13 and R17 as of the commit of issue 9 that puts the block on its
schematic, 2026-12-23).

| id | finding | shown closed by | status |
|---|---|---|---|
| R1 | theta editor misses C2's pieces `c2b__N` on extracted netlists | unit tests of `kascal.bench.theta` (split net, hierarchical netlist, 7 units fails, garbled netlist fails); ideal parallel capacitor cross-check on the R and C extracted 8+8 array | unit tests closed: `kascal.bench.theta` flattens the instances on C2's bottom plate, folds `c2b` and `c2b__N` into one net and edits exactly 8 units in a flat, a hierarchical and a split-net netlist; 7 units, an area 1.1 % off, no unit, an m=2 unit, garbled netlists and an ngspice error each exit non-zero (`tests/test_theta.py`). Cross-check on the schematic closed (R13 row); on the R and C extracted block open (pending kascal:check:theta_parallel) |
| R2 | A1's auto-zero loop has a pole in it | loop bench pm_az_deg at every corner (row az_pm); TG R_on table at ss_*_1v08 in the datasheet | closed on the schematic: the switch on X is tg_12_30; row tg_x_ron holds R_on at VCM under 758 ohm at all 17 corners (signoff run signoff/primitives.toml, 486d1bc; doc/tgate.md), and 617 ohm at ss_*_1v08 at the sized point (doc/ota_sizing_figures.md). The loop bench `benches/loop.sp` gives az_pm (the smaller of RST and P2) 65.45 deg least, at sf_bcs_1v08, at all 17 corners as az_pm/schematic (`signoff run signoff/mismatch_amp.toml -D view=schematic`, see doc/ota_sizing.md). On the extracted layout (ota_miller, bias_gen, tg_12_30, tg_4_10 and cap_cc8 extracted with R and C): az_pm 65.81 deg least, at sf_bcs_1v08, met at all 17 corners (`signoff run signoff/mismatch_amp.toml` at 83845bb, 2026-12-23; doc/ota_layout.md) |
| R3 | error budget leaves no room for mismatch | unit size: units of 144 um2; first mc run of the block with its pass count and sigma(dV10) against 1.25 mV | unit size closed: cap_cc8 units are 12 x 12 um, refused under 144 um2 by `tests/test_cap_array.py::test_unit_just_under_144_um2_fails`; hand sigma(C2/C1) 0.0417 % (`test_sigma_of_the_ratio_matches_the_plan`). The mc part is open (pending mismatch_amp:spec:mc_yield) |
| R4 | VCM = VDD/2 starves the switches at 1.08 V | sizing report: tail V_DS - V_DSAT and every switch R_on at ss_*_1v08; ota_ac biased at the block's VCM | closed on the schematic: the sizing study keeps V_DS - V_DSAT >= 50 mV on every gain device; at the chosen point, VCM 0.65 V, the tail has 159 mV (ss_wcs_1v08) and 137 mV (ss_bcs_1v08), with every switch's R_on at VCM in doc/ota_sizing_figures.md. ota_ac runs at the design file's VCM (tests/test_bench_vcm.py) |
| R5 | Verilog-A model has no charge injection | row va_model; unit test of the feed-through fit on a synthetic dV_k sequence | open (pending mismatch_amp:spec:va_model, kascal:check:va_fit) |
| R6 | CI cannot finish on 2 cores | measured T and a whole `.ci/run` timed with the core count named; projection for 2 cores | open: T needs the extracted block (pending kascal:study:runtime_budget). Whole `.ci/run` on a clean clone of 0e4eceb with an empty HOME, 2026-12-22: 2 min 1 s on 8 cores, 3 min 15 s under `taskset -c 0,1` (2 cores); of 00f10d3 (the extracted OTA and bias, their faults), 2026-12-23: 3 min 15 s on 8 cores, 7 min 19 s under `taskset -c 0,1`; no block transient in it yet; of 5344939 (the block's startup and mc benches in both variants), 2026-12-23: 31 min 36 s on 8 cores, 12307 s of CPU (103 min over 2 cores, a lower bound; not run on 2 cores); of 9a8382f, 53 min 25 s on 6 cores, 13961 s of CPU (116 min over 2 cores, against 120) (doc/block_schematic.md, runs C1 and C2) |
| R7 | A2's summing-node injection missing from the budget | charge-injection bench on the TG cell, per switch, at every corner | bench built: tg_inject at all 17 corners, rows tg_x_inject and tg_a2_inject met with aligned 200 ps edges (486d1bc at 0.70 and 0.175 fC; eda2994 at 0.31 and 0.157 fC after R12); fault tg_dummy_full_size is caught by tg_x_inject. Clock skew between clk and clkb moves the charge far more than the edge time: rows tg_*_inject_*20 hold both switches with 20 ps either way; phase_drv holds 5.8 ps at the X switch and 2.9 ps at A2's on the schematic at 17 corners (doc/phase_drv.md); in the block the X switch leaves 0.35 to 0.88 fC a cycle, more than its cell bench shows (R17 row, doc/ratio.md; pending kascal:study:x_switch_in_block) |
| R8 | the yield flag cannot form one sample's verdict | unit tests of the yield flag: missing figure, garbled figure, each figure just past its limit on both sides, rows in both orders | closed on the schematic: `kascal.checks.yield_flag`, the post of `benches/mc.sp` (block and separate ota_miller with its own bias_gen on its own supply), with `tests/test_yield_flag.py` (each figure just past its limit on each side, missing, garbled and unfinished figures, samples in both orders); mc_yield/schematic 0.95 over 40 samples at ss_wcs_1v08, seeds 1 to 40; sigma(err_pct) 0.0411 % against the hand figure 0.0413 % (doc/block_schematic.md, run S1 at f1daae8). The extracted item waits for the block's layout (issue 19) |
| R9 | a capacitor written as one `m=8` cap_cmim draws one mismatch for all its units | a test that refuses `m` > 1 on a matched cap_cmim; schematic and extracted sigma(C2/C1) within 10 % of each other and of the kit model | closed: every matched unit of cap_cc8 and cap_cc4 is its own m=1 instance, LVS passes (`signoff run signoff/primitives.toml`, eda2994, SIGNOFF PASS); `kascal.checks.cap_units` in `make checks`, `tests/test_cap_units.py` (an m=8 copy of cap_cc8 fails); sigma(C2/C1) of cap_cc8, 300 samples at tt_1v20: schematic 0.0452 %, extracted 0.0419 %, kit model 0.0417 % (89d827f; 0.121 % on the schematic at b382777), doc/cap_array.md |
| R10 | the start-up figure is not the row's figure (last exit from the +-5 % band, not first entry) | a planted slow start (overshoot) and a planted dead bias, each failing the row; the live start's settle_us at the slowest corner | closed on the schematic: `benches/startup.sp` (ramp, live and dead copies; last exit of the band, interpolated); planted startup_dead_bias and startup_slow each fail startup/schematic; the live start's settle_us 0.4097 us at ss_bcs_1v08, the slowest corner (doc/block_schematic.md, run S1 at f1daae8). The extracted item waits for the block's layout (issue 19) |
| R11 | one command bench for ratio and theta breaks names, a fault and units | the C2 fault caught by spec:ratio_error in the layout variant; a unit test of the printed unit (V/V) | benches split: `ratio` is a plain deck at theta = 1 (`benches/ratio.sp`), `theta` the command `kascal.bench.theta` for theta != 1 only, printing dv10_* in V/V: 0.0489 on the ideal block at 0.995, not 0.0147 (`tests/test_theta.py`); dV_k in volts as dv_TTTT_kK_v. The C2 fault's spec:ratio_error part needs the block's layout (pending kascal:fault:c2_unit_removed_ratio) |
| R12 | injection on X lands on C1, not on C_X, so the X switch's rows allowed twice the budget | rows tg_x_inject and tg_x_inject_late20/early20 at 0.31 fC, tg_a2_inject and its skew rows at 0.1 mV x C3 (bcs), all met at 17 corners | rows closed: tightened to 0.31 fC (0.2 mV x C1 at cap bcs, 1570.6 fF) and 0.157 fC (C3 = C1) in 89d827f; all six met at 17 corners in `signoff run signoff/primitives.toml` at eda2994 (SIGNOFF PASS); worst -0.280 fC (tg_x_inject_early20, ff_wcs_1v32: 1.1x room) and -0.046 fC (tg_a2_inject_early20); conversion corrected in doc/tgate.md. The skew the rows assume (20 ps) is held by phase_drv on the schematic: 5.8 ps worst at the X switch (doc/phase_drv.md) |
| R13 | the theta editor's cross-check cannot pass as written (w scaled by theta leaves the perimeter and the wiring) | the cross-check on the schematic at 0.995 and 1.005 within 0.5 %; on the extracted block once it exists | closed on the schematic: the editor solves each unit's w from the kit's area and perimeter terms at the run's cap corner and prints the change of C2 (-8.72 fF at 0.995, typ); an ideal capacitor of that change beside C2 gives dV10 within 0.076 % of the editor's at 0.995 and 1.005, at tt_1v20 and ss_wcs_1v08 (`benches/studies/theta_parallel.py`, doc/ratio.md run R4). On the extracted block open (pending kascal:check:theta_parallel) |
| R14 | a cell-list test fails on the configuration as committed (phase_drv and mismatch_amp are configured before they are drawn) | the test on three cases: a cell neither drawn nor pending, a pending line for a drawn cell, a drawn cell in no configuration | closed: `kascal.checks.cell_list` (in `make checks`) allows a configured cell that kascal lacks only while `signoff/pending` holds `kascal:cell:NAME`; `tests/test_cell_list.py` fails each of the three cases naming its cell (phase_drv, ota_miller, tg_min) and passes the project as committed. kascal's list is the files of `kascal/cells` and `kascal/blocks`; the Makefile takes its GDS list from it. The inverter's row is `kascal:primitive:inverter` (a generator signed off inside phase_drv; it leaves with phase_drv) |
| R15 | va_model binds on both views, but the fit is made on one | va_model met in both variants; the fit's unit test | open: no Verilog-A model, fit or bench va (pending mismatch_amp:spec:va_model, kascal:view:verilog_a, kascal:check:va_fit) |
| R16 | the datasheet cannot be built where make test built it (before signoff run; stops on a pending row) | the generator's tests: a pending row printed with its reason, a missing and a garbled unlisted row each stopping it | open: no `make datasheet` (pending kascal:view:datasheet) |
| R17 | the error budget guarantees a miss of the resolve rows (4.5 mV systematic allowed where about 1.5 mV is needed) | the skew bench of phase_drv at 17 corners; the resolve rows' margin per corner in the block's doc, or the miss with its parts | skew bench built: phase_drv holds the skew at the X and A2 switches within 5.8 and 2.9 ps and the early edge's lead at 819 ps or more at 17 corners on the schematic (rows drv_*, doc/phase_drv.md); the 5 ps aim is missed at the X switch by 0.78 ps at ss_*_1v08. The resolve rows miss at 13 of 17 corners on the schematic: dV10 at theta = 1 is -0.87 to -5.61 mV, almost all from the X switch's charge in the block (ideal X switch: -0.28 to +0.01 mV; doc/ratio.md), so the 1.2 mV column holds only at ss_wcs_1v08 and ss_bcs_1v08 (pending kascal:row:resolve_0999, kascal:row:resolve_1001) |
| R18 | the area budget cannot be met by the levers it names | both cells' areas from their GDS against 1.6; the block's area table | open: cap_cc8_c3 not drawn; ota_miller is 3605.2 um2 against 2750 um2 (`signoff run signoff/mismatch_amp.toml` at 83845bb, doc/ota_layout.md run L1) (pending kascal:cell:cap_cc8_c3, kascal:study:floorplan, kascal:row:area) |
| S1 | startup passes with a dead bias: a bench that only waits for a settled supply current passes when the bias never starts | startup bench fails when its final current is more than 5 % from the operating-point current at the same corner with the clock held, and when the start falls after the run ends; a planted dead-bias case | closed on the schematic: startup withholds its figure when the ramp or the dead copy ends more than 5 % off the live current or leaves its band within 10 us of the run's end (`tests/test_bench_decks.py`, just past 5 % on each side); the planted dead bias fails the row at 15 of 17 corners (doc/block_schematic.md). Without the leak the copy still starts with XMS3 out (pending kascal:case:startup_branch) |
| S2 | an OTA bench with an ideal bias hides the rppd corner: 20.5 MHz x 0.91 = 18.7 MHz < 20 MHz | ota_ac, loop, psrr and mc bias A1 and A2 from bias_gen, extracted in the layout view; a test that no bench deck holds an ideal bias source | closed for ota_ac, loop and psrr: each biases every OTA from bias_gen (`tests/test_bench_decks.py::test_otas_biased_from_bias_gen`); ota_ugf least 24.69 MHz at ss_wcs_1v08 with rppd wcs. In the layout variant the OTAs are biased from the extracted bias_gen: ota_ugf least 24.43 MHz at ss_wcs_1v08 (`signoff run signoff/mismatch_amp.toml` at 83845bb, doc/ota_layout.md). Open for mc (issue 10): pending kascal:case:ota_bench_bias; mc biases its separate OTA from its own bias_gen, and the block's A1 and A2 from the block's bias_gen (the same test covers benches/mc.sp) |
| S3 | az_pm run in one phase only misses the worse one: RST loads A1 with C3 and A2 (about 5.2 pF), P2 about 3.5 pF; output pole 22.6 against 33.6 MHz at gm2 = 740 uS, 9 to 11 deg lost at a 13 to 20 MHz crossing | loop bench runs RST and P2 apart and prints the smaller margin as pm_az_deg | closed: `benches/loop.sp` runs RST and P2 apart and prints the smaller as pm_az_deg; the pick is tested in both orders on a two-pole stand-in (`tests/test_bench_decks.py`). At the sized point RST loses 6.3 to 9.2 deg against P2 over the 17 corners (doc/ota_sizing_figures.md) |
