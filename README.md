# Kascal

Kascal is a Python library of layout primitives for IHP SG13G2 (1.2 V core devices), and the
switched-capacitor blocks built from them. Release 1 is the library plus the iterative SC
mismatch amplifier of *An Alternative Method for Characterizing Capacitor Matching* (Tiew and
Geiger), laid out and signed off. The specification is `signoff/*.limits.toml`.

Layout is drawn with `klayout.db` and the kit's SG13_dev PCells (`kascal/kit.py` loads them);
schematics are written apart from the layout (`schematics/`); benches are ngspice decks
(`benches/`).

## Set-up on a fresh machine

    make          # the main job: GDS of every cell, netlists of the xschem schematics, signoff on every configuration
    make test     # the tests: pytest, GDS, netlists, signoff, own checks, a three-trial sizing smoke run; prints signoff/pending

Either command does all the set-up that a project can do. Before anything runs, make checks that
the machine has the Python, tools and kit that the table says come from the machine, and stops with one line naming what is
missing and what needs it. Then every target that runs Python first installs this package and
its test extra into `$(PYTHON)` (`pip install -e '.[test]'`), once for each interpreter, again
when `pyproject.toml` changes (a stamp under `build/installed/`), and again when the
interpreter's `kascal` is another clone's (signoff runs `python3 -m kascal...` outside the tree). `.ci/run` adds only what make
can't install (apt: make, patch) and calls `make test`.

| what | where it comes from | who needs it |
|---|---|---|
| Python 3.11 or newer (tomllib), with pip; `PYTHON=...` names another | the machine | everything: kascal, the tests, the studies |
| ngspice, Magic, Netgen, KLayout on PATH | the machine | signoff's benches, extraction, LVS and DRC; the studies |
| xschem on PATH | the machine | `make netlist` |
| `signoff` on PATH, the project's sign-off | the machine | `make signoff`, `make test` |
| the IHP SG13G2 kit, `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`) | the machine | the PCells, models, DRC deck and xschem symbols |
| make, patch | the machine (`.ci/run` installs them with apt) | make; signoff's planted faults |
| kascal itself (editable), klayout, optuna, pyyaml, docutils, pytest | `pyproject.toml`, installed by make | the layout, the sizing study, the review table's check, the tests |

signoff's last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every
failing item is on `signoff/pending`; `SIGNOFF FAIL` is a failure.

Outside CI:

    make sizing   # Optuna sizing of the OTA (doc/ota_sizing.md): rewrites design/ota_miller.yaml,
                  # writes its sizes into schematics/*.sch, netlists again, writes doc/ota_sizing_figures.md
    make studies  # the transmission-gate studies of doc/tgate.md
    make ota-layout-study   # the hand figures, table and pictures of doc/ota_layout.md (after make signoff)
    make floorplan-study    # the part areas and the array's picture of doc/floorplan_cells.md
    make block-study        # the theta editor against an ideal parallel capacitor (doc/ratio.md) and
                            # phase_drv's skew at 17 corners (doc/phase_drv.md)
    make block-mc           # the Monte Carlo against its hand figure and the corner table
                            # (doc/block_schematic.md, after the schematic variant)
    make runtime-study      # each changed transient bench at its rows' worst corner against its
                            # earlier step ceiling (doc/runtime.md, run P1)
    make x-switch-study     # the X switch's charge against its levers, CA's value and the hand
                            # charge (doc/x_switch.md, runs N, L, C, T and H)
    make x-switch-table BEFORE=SPEC   # the before-and-after tables of doc/x_switch.md (after make signoff)
    make a2-switch-study    # A2's summing switch at 17 corners in both variants and its second source
                            # (doc/a2_switch.md, runs W1, W2 and S)
    make supply-case        # x_switch, a2_switch and ratio through 1 nH and 1 ohm in each supply, and
                            # the levers (doc/x_switch.md, runs P1 and P2)
    make mc-rate            # each mc row's miss rate from 400 seeds at ss_wcs_1v08 in both views, and
                            # each device group's share of sigma(ugf_hz) (doc/ota_sizing.md)

## Layout of the project

| path | what |
|---|---|
| `kascal/kit.py` | layers, rule values cited by rule name, PCell loading |
| `kascal/route.py` | rectangles, via arrays, the kit's via stacks, pins and labels, a channel of Metal3 tracks |
| `kascal/floor.py` | what the blocks share: row cells placed by their bounding box, the design file |
| `kascal/primitives/cap_array.py` | common-centroid cap_cmim arrays |
| `kascal/primitives/mos_row.py` | one row of MOS fingers on shared diffusion, routed to Metal2 buses |
| `kascal/primitives/mos_pair.py`, `mos_mirror.py`, `tgate.py`, `guard_ring.py`, `resistor.py` | interdigitated pairs and mirrors, switches with half-size dummies, guard rings, the kit's rppd |
| `kascal/cells/` | the files of `kascal/cells` and `kascal/blocks` are the one list of cells (`kascal.cells.names()`, read by the Makefile and the checks; `kascal.checks.cell_list` holds it to the signoff configurations and `signoff/pending`); signed-off cells, one file each: `cap_cc8`, `cap_cc8_c3` (the block's array: cap_cc8 with C3 in its ring, doc/floorplan_cells.md), `cap_cc4`, `pair_n10`, `pair_n4`, `mirror_n_1to2`, `mirror_p_1to1`, `tg_4_10`, `tg_12_30`, `tg_min` |
| `kascal/blocks/` | blocks drawn from `design/ota_miller.yaml`, one file each: `ota_miller`, `bias_gen` (doc/ota_layout.md) |
| `kascal/extracted.py` | figures read from an R and C extracted netlist (capacitance between two nets) |
| `kascal/figures.py` | reads the `name = number` lines of bench logs for own checks and studies |
| `kascal/values.py` | reads signoff's `spec/values.csv` (the csv module) for the studies |
| `kascal/theory.py` | dV_k = (1 - theta^k) V_IN and its recurrence |
| `kascal/stats.py` | the normal-tail share outside a row's limits, read by the sizing study and `benches/studies/mc_rate.py` |
| `kascal/bench/theta.py`, `resolve.py` | the theta and resolve benches (signoff commands): C2's units edited to theta x their own on a copy of the block's netlist, benches/ratio.sp run at theta 0.995 and 1.005 (theta, the sense rows) and at 0.999 and 1.001 (resolve, the stretch rows), each pair in an ngspice process of its own |
| `kascal/checks/` | own checks signoff does not make (`cap_hand`, `cap_units`, `cell_files`, `cell_list`, `review_table`, `guard_ring`: `make check-rings`, `topmetal2_space`: `make check-topmetal2`), and `yield_flag`, the post of the mc bench; each described in `doc/checks.md` |
| `schematics/` | SPICE schematics of the primitive cells, with xschem symbols for those the block uses (`tg_12_30`, `tg_4_10`, `cap_cc8`, `cap_cc8_c3`); xschem schematics and symbols of `ota_miller`, `bias_gen`, `inverter`, `phase_drv` and `mismatch_amp`, netlisted by `make netlist` to `build/netlist/CELL.spice` from copies annotated with the design file |
| `design/ota_miller.yaml` | sizes of `ota_miller` and `bias_gen`, VCM and the switch on X: written by the sizing study, read by the schematics (`kascal.sizing.annotate`), the benches and the study |
| `kascal/sizing/` | `design.py` (the design file and netlist sizes), `ota.py` (the Optuna study), `annotate.py` (sizes into the .sch), `report.py` (figures of the design point) |
| `benches/` | ngspice decks run by signoff: primitives (cap_ratio, pair_offset, mirror_ratio, tg_*), the OTA (ota_ac, loop, psrr), the bias (bias_startup), the block (ratio, supply, startup, mc, x_switch, a2_switch, zero_input; theta and resolve are `kascal.bench.theta` and `kascal.bench.resolve`) and its clock driver (drv_skew) |
| `benches/studies/` | scripts and decks behind the figures of the reports (`make studies`, outside CI; output under `build/studies/`) |
| `signoff/` | configurations, locked limits (copies), `pending`; `supply_case.toml` keeps the supply case of x_switch and a2_switch as rows, on decks that `make` writes to `build/benches/` |
| `tests/` | pytest; `tests/cases/` the inputs the project writes for its tests (netlists, stand-in decks, logs, the ideal block of the ideal bench: VCVS op-amps and ideal switches, never in a signed-off cell), `tests/fixtures/` inputs taken from elsewhere with their source; `tests/faults/*.patch` planted by signoff on a copy |
| `doc/` | design review table (`design_review.rst`, held by `kascal.checks.review_table`), reports (`ratio.md`: the block's ratio rows on its schematic; `block_schematic.md`: every row of the block on its schematic, start-up and Monte Carlo; `phase_drv.md`: the clock driver; `runtime.md`: CI's CPU table and run time; `checks.md`: the own checks; `floorplan_cells.md`: the two cells of the 0.02 mm2 floorplan). A bench's wiring, windows and printed figures are in the document of its rows |

## Sign-off

    signoff run signoff/primitives.toml                         # the primitive cells, their rows and faults
    signoff run signoff/mismatch_amp.toml                       # the block, extracted layout
    signoff run signoff/mismatch_amp.toml -D view=schematic -D gds=   # the block, schematic
    signoff run signoff/supply_case.toml                        # the switches through a package

The schematic variant empties the drawn cells' layout path (`-D gds=`): signoff holds a row to
the schematic only while its cells have no layout.

`signoff/pending` is the one list of what is not met yet, with the project's own rows
(`kascal:...`) for every part of the plan not built yet. `make lock` copies the locked
specification into the project; CI never calls it.
