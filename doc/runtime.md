# Run time of CI

CI (`.ci/run`) installs its tools and runs `make test`: pytest, the GDS and netlists, `signoff run` on
`signoff/primitives.toml` and on `signoff/mismatch_amp.toml` in its layout and schematic variants, the
own checks and a three-trial sizing smoke run. The specification gives it 60 minutes on the machine
that runs it, and the workplace stops it at 120 (architecture 5.5, design review R19). This page reads
the CPU time of every part of one whole run, cuts the largest parts with the levers of architecture
5.5, and says what is left for the extracted block (issue 19).

The figures on this page are of study S4's sizes of ota_miller and bias_gen (design file at
bd2fc91). Since 4efbdfb the design file holds study S6's sizes (issue 28). Every row at the 17 corners
in both variants with S6's sizes is in doc/ota_sizing.md, section "The chosen point (S6) and signoff".

## Runs

| run | commit | command | date |
|---|---|---|---|
| B0 | 43d3a8a | `git clone . CLONE && cd CLONE && HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run`, CLONE a fresh folder outside the project with `../shared` beside it, 8 cores; table by `python3 benches/studies/cpu_table.py CLONE/build/signoff` | 2026-12-23 |
| P1 | be7dae2 | `make runtime-study` (benches/studies/tran_step.py on `signoff sim` runs at each row's worst corner); its signoff sim lines ran at 9d9978c, whose benches are the same, and its tran_step lines ran side by side | 2026-12-23 |
| A8 | be7dae2 | as B0, 8 cores, nothing else running; pytest, sizing-smoke and checks timed apart afterwards with `/usr/bin/time make TARGET` in the same clone under `taskset -c 2-7`, beside A2 | 2026-12-23 |
| A2 | 0dd1606 | as B0 under `taskset -c 0,1` (2 cores); A8's steps timed apart ran on cores 2 to 7 beside its first minutes | 2026-12-23 |
| V1 | d5fedf4 | `python3 benches/studies/values_moved.py B0/build/signoff/VARIANT/spec/values.csv A8/build/signoff/VARIANT/spec/values.csv resolve_bench_0999=resolve_0999 resolve_bench_1001=resolve_1001` for each configuration and variant (B0 and A8 the clones of those runs) | 2026-12-23 |

Each tool that signoff starts writes one log, made when the tool gets its core and last written when
it ends; ngspice, Magic, Netgen and KLayout run one thread each on no more runs than there are cores,
so a log's span is that run's CPU time (benches/studies/cpu_table.py, tests/test_cpu_table.py). In
B0 the first lever trials (single decks, not kept as a run) ran beside the last 15 minutes of the
schematic variant, so some of its spans were stretched: they add up to 100.9 % of its measured CPU.

| run | cores | wall | CPU (user + system) | sum of the log spans |
|---|---|---|---|---|
| B0 | 8 | 38 min 52 s | 14706 s | 14832 s (100.9 %) |
| A8 | 8 | 23 min 30 s | 9201 s | 9015 s (98.0 %) |
| A2 | 2 | 1 h 18 min 12 s | 9099 s | 8913 s (98.0 %) |

Both ran green. On 8 cores CI ends in 23.5 minutes, inside the specification's 60; on 2 cores in 78
minutes, inside the workplace's 120-minute stop (60 minutes cannot be had on 2 cores, architecture 5.5).

Second source for the spans: the same deck alone, timed by the CPU of its process (P1), against its
span in A8 with eight runs side by side: ratio at ff_bcs_1v32 18.7 s alone and 20.5 s in A8, supply
at tt_1v20 2.8 and 2.7 s, startup at ss_bcs_1v08 10.6 and 13.8 s. A run among seven others takes up to
a third longer than alone; a factor of 2 or a log given to the wrong part would show.

Parts outside signoff, timed apart at be7dae2 (A8's clone): pytest 32 s, sizing-smoke 155 s (its
workers side by side), checks 9 s; with the GDS, netlists and signoff's own Python they are the 186 s between A8's
spans and its CPU.

## The CPU table before and after (B0, A8)

Written by `python3 benches/studies/cpu_table.py A8/build/signoff --total 9201 --before B0/build/signoff --before-total 14706`;
the share is of A8's whole CPU. A fault's parts are those of its own signoff run on a copy.

| part | variant | runs before | runs | CPU s a run before | CPU s a run | CPU s in all before | CPU s in all | share |
|---|---|---|---|---|---|---|---|---|
| bench mc | mismatch_amp-layout | 40 | 40 | 96.9 | 57.7 | 3876 | 2309 | 25.1 % |
| bench theta | mismatch_amp-schematic | 17 | 17 | 131.8 | 44.6 | 2241 | 759 | 8.2 % |
| bench theta | mismatch_amp-layout | 17 | 17 | 122.1 | 42.9 | 2076 | 730 | 7.9 % |
| bench mc | mismatch_amp-schematic | 40 | 40 | 35.0 | 25.2 | 1398 | 1008 | 11.0 % |
| bench resolve | mismatch_amp-schematic | 0 | 17 | - | 40.4 | 0 | 686 | 7.5 % |
| bench resolve | mismatch_amp-layout | 0 | 17 | - | 39.5 | 0 | 672 | 7.3 % |
| fault startup_slow: bench startup | mismatch_amp-layout | 17 | 0 | 33.1 | - | 563 | 0 | 0.0 % |
| fault startup_slow: bench startup | mismatch_amp-schematic | 17 | 17 | 31.7 | 16.8 | 538 | 286 | 3.1 % |
| fault startup_dead_bias: bench startup | mismatch_amp-layout | 17 | 0 | 29.7 | - | 505 | 0 | 0.0 % |
| bench ratio | mismatch_amp-schematic | 17 | 17 | 29.2 | 18.5 | 497 | 315 | 3.4 % |
| fault startup_dead_bias: bench startup | mismatch_amp-schematic | 17 | 17 | 28.4 | 14.6 | 483 | 248 | 2.7 % |
| bench ratio | mismatch_amp-layout | 17 | 17 | 28.3 | 19.5 | 481 | 332 | 3.6 % |
| bench startup | mismatch_amp-schematic | 17 | 17 | 23.5 | 11.7 | 400 | 198 | 2.2 % |
| bench startup | mismatch_amp-layout | 17 | 17 | 23.0 | 13.0 | 391 | 221 | 2.4 % |
| bench drv_skew | mismatch_amp-layout | 17 | 17 | 15.3 | 13.9 | 260 | 236 | 2.6 % |
| bench drv_skew | mismatch_amp-schematic | 17 | 17 | 11.1 | 10.5 | 189 | 178 | 1.9 % |
| bench loop | mismatch_amp-layout | 17 | 17 | 9.3 | 10.7 | 159 | 182 | 2.0 % |
| bench supply | mismatch_amp-layout | 17 | 17 | 6.9 | 3.6 | 118 | 61 | 0.7 % |
| bench supply | mismatch_amp-schematic | 17 | 17 | 6.7 | 3.5 | 114 | 60 | 0.7 % |
| fault tg_dummy_full_size: bench tg_inject | primitives | 17 | 17 | 4.6 | 4.2 | 79 | 71 | 0.8 % |
| bench bias_startup | mismatch_amp-layout | 17 | 17 | 3.2 | 3.8 | 54 | 64 | 0.7 % |
| bench tg_inject | primitives | 17 | 17 | 3.3 | 3.3 | 55 | 56 | 0.6 % |
| bench tg_inject_skew | primitives | 17 | 17 | 2.8 | 2.8 | 47 | 47 | 0.5 % |
| bench pair_offset | primitives | 17 | 17 | 2.3 | 2.4 | 39 | 40 | 0.4 % |
| bench loop | mismatch_amp-schematic | 17 | 17 | 1.6 | 1.8 | 27 | 30 | 0.3 % |
| bench bias_startup | mismatch_amp-schematic | 17 | 17 | 1.5 | 1.5 | 25 | 25 | 0.3 % |
| bench ota_ac | mismatch_amp-layout | 17 | 17 | 1.0 | 1.0 | 17 | 17 | 0.2 % |
| fault cc_quarter: bench ota_ac | mismatch_amp-layout | 17 | 17 | 0.9 | 0.9 | 15 | 14 | 0.2 % |
| drc | primitives | 3 | 3 | 4.4 | 4.8 | 13 | 14 | 0.2 % |
| drc | mismatch_amp-layout | 3 | 3 | 4.2 | 4.1 | 13 | 12 | 0.1 % |
| fault cap_spacing_cut: drc | primitives | 3 | 3 | 3.7 | 3.6 | 11 | 11 | 0.1 % |
| bench psrr | mismatch_amp-layout | 17 | 17 | 0.6 | 0.5 | 10 | 9 | 0.1 % |
| extraction and lvs | primitives | 32 | 32 | 0.2 | 0.3 | 7 | 8 | 0.1 % |
| fault cc_quarter: build | mismatch_amp-schematic | 1 | 1 | 6.8 | 8.1 | 7 | 8 | 0.1 % |
| fault ota_ring_deleted: build | mismatch_amp-layout | 1 | 1 | 7.1 | 5.7 | 7 | 6 | 0.1 % |
| fault tg_dummy_full_size: build | primitives | 1 | 1 | 6.1 | 6.9 | 6 | 7 | 0.1 % |
| bench ota_ac | mismatch_amp-schematic | 17 | 17 | 0.4 | 0.3 | 7 | 5 | 0.1 % |
| fault cc_quarter: build | mismatch_amp-layout | 1 | 1 | 6.8 | 6.5 | 7 | 6 | 0.1 % |
| fault cap_spacing_cut: build | primitives | 1 | 1 | 6.0 | 6.6 | 6 | 7 | 0.1 % |
| fault pair_drain_short: build | primitives | 1 | 1 | 6.2 | 6.5 | 6 | 6 | 0.1 % |
| fault guard_ring_deleted: build | primitives | 1 | 1 | 5.7 | 6.4 | 6 | 6 | 0.1 % |
| fault c2_unit_removed: build | primitives | 1 | 1 | 6.1 | 6.2 | 6 | 6 | 0.1 % |
| fault cc_quarter: bench ota_ac | mismatch_amp-schematic | 17 | 17 | 0.3 | 0.4 | 5 | 6 | 0.1 % |
| fault clean command | primitives | 1 | 1 | 5.3 | 5.8 | 5 | 6 | 0.1 % |
| fault ota_ring_deleted: command | mismatch_amp-schematic | 1 | 0 | 5.7 | - | 6 | 0 | 0.0 % |
| fault ota_ring_deleted: build | mismatch_amp-schematic | 1 | 0 | 5.7 | - | 6 | 0 | 0.0 % |
| fault clean command | mismatch_amp-layout | 1 | 1 | 5.7 | 5.6 | 6 | 6 | 0.1 % |
| bench cap_ratio | primitives | 17 | 17 | 0.2 | 0.3 | 4 | 5 | 0.1 % |
| fault ota_ring_deleted: command | mismatch_amp-layout | 1 | 1 | 5.2 | 4.6 | 5 | 5 | 0.0 % |
| fault clean command | mismatch_amp-schematic | 1 | 0 | 5.2 | - | 5 | 0 | 0.0 % |
| bench psrr | mismatch_amp-schematic | 17 | 17 | 0.3 | 0.2 | 5 | 4 | 0.0 % |
| bench tg_ron | primitives | 17 | 17 | 0.3 | 0.3 | 5 | 5 | 0.1 % |
| extraction and lvs | mismatch_amp-layout | 18 | 18 | 0.2 | 0.2 | 4 | 3 | 0.0 % |
| fault c2_unit_removed: extraction and lvs | primitives | 16 | 16 | 0.2 | 0.2 | 3 | 4 | 0.0 % |
| fault pair_drain_short: extraction and lvs | primitives | 16 | 16 | 0.2 | 0.2 | 3 | 3 | 0.0 % |
| bench mirror_ratio | primitives | 17 | 17 | 0.2 | 0.2 | 3 | 3 | 0.0 % |
| fault guard_ring_deleted: command | primitives | 1 | 1 | 2.0 | 1.8 | 2 | 2 | 0.0 % |
| fault tg_dummy_full_size: extraction and lvs | primitives | 9 | 9 | 0.2 | 0.2 | 2 | 2 | 0.0 % |
| fault cc_quarter: extraction and lvs | mismatch_amp-layout | 8 | 8 | 0.2 | 0.2 | 2 | 1 | 0.0 % |
| fault startup_dead_bias: build | mismatch_amp-layout | 1 | 0 | 0.9 | - | 1 | 0 | 0.0 % |
| fault startup_dead_bias: build | mismatch_amp-schematic | 1 | 1 | 0.7 | 0.9 | 1 | 1 | 0.0 % |
| fault startup_slow: build | mismatch_amp-schematic | 1 | 1 | 0.7 | 0.9 | 1 | 1 | 0.0 % |
| fault startup_slow: build | mismatch_amp-layout | 1 | 0 | 0.9 | - | 1 | 0 | 0.0 % |
| all parts above |  |  |  |  |  | 14832 | 9015 | 98.0 % |
| the whole run (/usr/bin/time) | | | | | | 14706 | 9201 | 100 % |

Of the 14706 s of B0, A8 takes 9201 s: 37 % less, short of the aim of half. What is left is mostly
the block's transients in both variants, run at every corner and sample the specification names.
In the layout variant ratio, theta, resolve, supply and startup still run the block's schematic
(2016 s in A8), the same netlists as the schematic variant, because mismatch_amp has no layout: they
are rows of that variant, and they become extracted runs when the block is drawn (below). Its mc
(2309 s) is no repeat: its deck names ota_miller and bias_gen, so A1, A2 and the bias inside the block
are the extracted cells there: a sample takes 57.7 s against 25.2 s on the schematic (A8).

## The levers (P1)

Each changed bench at the worst corner of the rows that read it, as committed against the setting it
had in B0, by `benches/studies/tran_step.py` (tests/test_tran_step.py): a figure may move by a tenth
of its row's remaining margin, the smaller margin of the two runs; a stretch row missed in both runs
must stay missed. CPU is that of the ngspice process alone.

| bench | row, corner | before | after | figure before | figure after | move | a tenth of the margin | CPU s before | after | time points before | after |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ratio | ratio_error, ff_bcs_1v32 | ceiling 2 ns | 10 ns | -0.186991 % | -0.186588 % | +0.00040 % | 0.0063 % | 25.8 | 18.7 | 8092 | 4200 |
| ratio | dV10 at theta = 1, ff_bcs_1v32 | 2 ns | 10 ns | -5.6097 mV | -5.5976 mV | +0.012 mV | 0.19 mV (ratio_error's) | | | | |
| theta, deck 0.995 | sense_0995, ff_bcs_1v32 | 2 ns | 10 ns | 0.0303429 V/V | 0.0302771 V/V | -0.000066 | 0.0020 | 26.5 | 18.5 | 8075 | 4176 |
| theta, deck 1.005 | sense_1005, ff_bcs_1v32 | 2 ns | 10 ns | -0.0699327 V/V | -0.0699010 V/V | +0.000032 | 0.0030 | 26.4 | 18.4 | 8103 | 4208 |
| resolve, deck 0.999 | resolve_0999 (stretch), ff_bcs_1v32 | 2 ns | 10 ns | -0.0088071 V/V | -0.0087241 V/V | +0.000083 | missed in both | 26.1 | 18.9 | 8084 | 4188 |
| resolve, deck 1.001 | resolve_1001 (stretch), ff_bcs_1v32 | 2 ns | 10 ns | -0.0287668 V/V | -0.0287645 V/V | +0.000002 | missed in both | 26.9 | 19.0 | 8098 | 4201 |
| supply | supply_current, tt_1v20 | 2 ns | 10 ns | 153.000 uA | 153.002 uA | +0.002 uA | 9.7 uA | 5.1 | 2.8 | 1704 | 560 |
| startup | startup, ss_bcs_1v08 | 60 us, 50 ns | 40 us, 200 ns | 0.409742 us | 0.411347 us | +0.0016 us | 1.96 us | 19.4 | 10.6 | 1241 | 268 |
| mc, sample 1 (layout) | ratio_error in the sample, ss_wcs_1v08 | 2 ns | 10 ns | -0.0625368 % | -0.0619404 % | +0.00060 % | 0.0187 % | 78.4 | 52.2 | 7565 | 3785 |
| mc, sample 1 (layout) | supply_current in the sample, ss_wcs_1v08 | 2 ns | 10 ns | 119.024 uA | 119.023 uA | -0.001 uA | 13.1 uA | | | | |
| mc, sample 2 (layout) | ratio_error in the sample, ss_wcs_1v08 | 2 ns | 10 ns | -0.0326595 % | -0.0318016 % | +0.00086 % | 0.0217 % | 74.3 | 52.0 | 7590 | 3762 |
| mc, sample 2 (layout) | supply_current in the sample, ss_wcs_1v08 | 2 ns | 10 ns | 120.580 uA | 120.580 uA | 0 | 12.9 uA | | | | |

- Step ceiling. The ten-cycle transients were held to 2 ns steps; the 40 clock edges set most of the
  points (every edge is a breakpoint of its source, and reltol stays at 1e-4, doc/ratio.md run R3), so
  10 ns halves the points and takes a third of the time. ratio, theta, resolve and mc share the ratio
  deck's transient; supply takes the same ceiling.
- Start-up length. settle_us counts from 9 us, and the bench gives no figure when the ramped or the
  dead copy leaves its band less than 10 us before the end: a settle at the row's 20 us leaves at
  29 us and needs 39 us of run. At 40 us every design that meets the row still gets its figure, and
  one that misses it gets a larger figure or none, as at 60 us. The final current is the mean of the
  last 2 us, wherever the run ends. The stand-in cases of tests/test_bench_decks.py that leave their
  band too late now leave it after 30 us (at about 32 and 34 us), and the hand figure holds to 5 ns
  with 200 ns steps.
- The verdicts in A8 are B0's: every ROW/schematic met at 17 corners in both variants, mc_yield 0.95
  (38 of 40) on the schematic and 1.0 in the layout variant, every fault caught.
- At every corner (V1, benches/studies/values_moved.py, tests/test_values_moved.py), each binding row
  of A8 lies within a tenth of its margin of B0's. The largest moves are at ss_wcs_1v32: ratio_error
  -0.0403 to -0.0427 % (a tenth of its margin 0.0207 %), which is 0.073 mV of dV10 at theta = 1. The
  stretch rows resolve_0999 and resolve_1001 are met there by 0.0008 V/V, and their figures move by
  0.00017 and 0.00022 V/V, more than a tenth of that margin (0.00006 and 0.00008 V/V); no verdict moves
  (13 of 17 corners missed in both runs). That move is 0.05 to 0.07 mV of dV10, under the 0.11 mV
  between reltol 1e-4 and 1e-5 (doc/ratio.md run R3), so the deck's own tolerance already blurs the
  resolve column that much; it is listed in `signoff/pending` beside those rows.
- The clock stays at 1 MHz. At 10 ns the ratio deck has 4200 points, of which the ceiling alone sets
  1050 over 10.5 us; the rest lie at the edges, which a shorter cycle keeps, so a 2 MHz clock could
  save a quarter of the points at most. It would also leave P1 little room: the loop bench gives A1's
  P1 crossing at 9.05 MHz at ss_wcs_1v08 extracted (9.25 MHz on the schematic, A8), tau 17.6 ns, 12 tau
  211 ns, against a 225 ns phase at 2 MHz (the auto-zero loop crosses at 13.8 and 15.5 MHz in RST and
  P2, 12 tau 138 and 123 ns).
- One ngspice process for several decks: theta keeps its two sense decks in one process; the stretch
  decks left it (below), since a row's figure must not hang on another deck's success (design review
  R24). This costs one more process start a corner (theta and resolve together 82 s a corner in the
  layout variant of A8, against 122 s for the four decks in one process in B0).

## Faults in the view where they bite

signoff plants every [[fault]] of a configuration in each variant that it runs; a fault entry has no
key that names a variant. The configuration's paths may hold entries of [vars], its include too
(`signoff help`, Configuration), so `signoff/mismatch_amp.toml` includes
`signoff/mismatch_amp_faults_$view.toml`, and each variant plants the faults of its own view:

| fault | patch | layout variant | schematic variant | why |
|---|---|---|---|---|
| cc_quarter | design file (both views) | spec:ota_pm, extracted | spec:ota_pm/schematic | bites in both, on different netlists |
| ota_ring_deleted | OTA layout | make check-rings | not planted | the ring check reads the GDS alone; the schematic variant would repeat it |
| startup_dead_bias | bias_gen schematic | not planted | spec:startup/schematic | a schematic fault; the layout variant ran the same schematic block and repeated each run, and once the block is drawn it runs the extracted block, which the patch does not reach |
| startup_slow | mismatch_amp schematic | not planted | spec:startup/schematic | as startup_dead_bias |

This took 1068 s of start-up runs and 12 s of ring checks out of B0; no fault is dropped, and each is
caught in A8 (faults 2 of 2 in the layout variant, 3 of 3 in the schematic variant). Once the block is
drawn, the layout fault c2_unit_removed's ratio part goes in the layout variant's file.

## theta and resolve (design review R24)

`theta` (`kascal.bench.theta`) runs 0.995 and 1.005, the binding sense rows, in one ngspice process;
`resolve` (`kascal.bench.resolve`) runs 0.999 and 1.001, the stretch rows, in one of its own. Each
exits non-zero on its own decks only. tests/test_theta.py plants tests/faults/resolve_1001_fails.patch
(a deliberate test bug: the 1.001 deck calls a subcircuit that no file defines) on a copy: resolve
fails, and theta still prints dv10_0995 and dv10_1005 within 1 % of the closed form on the ideal
block.

Until the lock of issue 34 the locked rows resolve_0999 and resolve_1001 named theta.dv10_0999 and
theta.dv10_1001, which theta no longer prints, and the project's stretch rows resolve_bench_0999 and
resolve_bench_1001 held resolve's figures to the same limits. The locked rows now name
resolve.dv10_0999 and resolve.dv10_1001, and the project's two rows are gone.

## What is left for the extracted block

When mismatch_amp is drawn (issue 19), the layout variant's block benches run the extracted block.
T is one R and C extracted ten-cycle transient (architecture 5.5). The runs that issue 19 adds or
turns into extracted ones, in units of T, with the shorter benches scaled by their schematic spans in
A8 (startup 11.7 s and supply 3.5 s against ratio 18.5 s):

| part | runs | T a run | T |
|---|---|---|---|
| ratio | 17 | 1 | 17 |
| zero-input ratio (architecture 1.5, issue 27) | 17 | 1 | 17 |
| theta | 17 | 2 | 34 |
| resolve | 17 | 2 | 34 |
| startup, three copies over 40 us | 17 | about 0.6 | 11 |
| supply | 17 | about 0.2 | 3 |
| mc, with its separate OTA | 40 | 1 and more | 40 |
| c2_unit_removed, ratio_error | 17 | 1 | 17 |
| sum | | | 173 |

The rest of CI, as A8 left it, is 9201 - 4325 = 4876 s (the layout variant's block benches of A8 take
4325 s: mc 2309, theta 730, resolve 672, ratio 332, startup 221, supply 61), and the schematic
variant's zero-input runs add about 17 x 18.5 = 315 s.

| machine | CPU CI may use | left for the extracted block | T at most, for 173 T |
|---|---|---|---|
| 8 cores, 60 minutes at the 6.5 busy cores of A8 (architecture 5.5) | 23400 s | 18209 s, 214 T at 85 s | 105 s |
| 2 cores, the 120-minute stop at the 1.94 busy cores of A2 | 13970 s | 8779 s, 103 T at 85 s | 51 s |

A lower bound for T: the mc deck of the layout variant, whose block has A1, A2 and bias_gen extracted
(its switches, capacitors and clock driver from the schematic) beside the separate extracted OTA, takes
52 s alone with its operating point and AC sweep (P1). On 8 cores the 85 s of architecture 5.5 holds
with room; on 2 cores the extracted block fits under the 120-minute stop only if T comes to 51 s or
less, which that bound leaves little hope of, so issue 19 measures T first and either finds the time or
lists the 2-core bound with its figure.
