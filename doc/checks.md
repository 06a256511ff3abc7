# Own checks: what signoff does not make

The own checks hold the design to what signoff does not check: the capacitor arrays against their
hand figure, matched capacitor units, one cell a file, one list of cells, the design review table,
the guard rings drawn in the GDS and the space beside wide TopMetal2 lines (TM2.bR); yield_flag
gives signoff each Monte Carlo sample's verdict.

Each check is a module of `kascal/checks/`, run as `python3 -m kascal.checks.NAME`. `make checks`
runs all but yield_flag, the guard rings through `make check-rings` and TM2.bR through
`make check-topmetal2`; signoff runs yield_flag as the post of the bench mc. A check's last line
is its verdict, `NAME: PASS` or `NAME: FAIL`; it exits 1 on a failure or an input it can't read,
and cap_hand, guard_ring and topmetal2_space exit 2 on a usage error. yield_flag alone prints a
figure instead of a verdict.

## cap_hand: the arrays against the hand figure

    python3 -m kascal.checks.cap_hand build/signoff/primitives/spec/cap_ratio/tt_1v20/run.log

It reads c1_ff, c2_ff, c1_cc4_ff, c2_cc4_ff and the C1, C2 and C3 of cap_cc8_c3 (c1_cc8_c3_ff,
c2_cc8_c3_ff, c3_cc8_c3_ff) from the cap_ratio run of `make signoff` (extracted,
wiring included, tt_1v20) and holds each within 3 % (TOLERANCE_PCT) of the hand figure, units x
(area x 1.5 fF/um2 + perimeter x 40 aF/um): the kit's cap_cmim model at cap_typ, without wiring. It
prints each figure beside its hand figure. A figure that is missing, unreadable, not finite or
printed twice fails. The figures and what a miss catches are in
doc/cap_array.md, section "Hand calculation against the bench", and doc/floorplan_cells.md.

## cap_units: each matched unit its own instance (design review R9)

    python3 -m kascal.checks.cap_units FILE.spice [FILE.spice ...]

`make checks` gives it schematics/*.spice and build/netlist/*.spice. A cap_cmim whose two plates
are on different nets is matched and must have m = 1; a dummy (both plates on one net) may stay one
line with any m. The reason is in doc/cap_array.md, section "Random mismatch: schematic against
extracted array". A file that can't be read, an xschem .sch (check its netlist instead), an
instance that can't be parsed or an m that is no plain number fails: the check never passes what it
did not decide.

## cell_files: one cell, one file (architecture 2)

    python3 -m kascal.checks.cell_files [ROOT]

Every .py file under kascal/ is under 50 KB (MAX_BYTES), and every module under kascal/cells/ and
kascal/blocks/ but `__init__` builds exactly one top cell, named as the file. ROOT is the project,
`.` if left out.

## cell_list: one list of cells (design review R14)

    python3 -m kascal.checks.cell_list [ROOT]

The signoff configurations, kascal's cells and signoff/pending agree:
- a cell that a configuration names is drawn by kascal, or signoff/pending holds
  `kascal:cell:NAME` for it (a cell listed before it is drawn, so that every row is run and
  printed);
- signoff/pending holds no `kascal:cell:NAME` for a cell that kascal draws;
- every cell that kascal draws is named by a configuration.

The configurations are signoff/*.toml but the locked *.limits.toml; a cell is named by `[library]
cells` or by a `[[cell]]` entry. kascal's cells are those of the imported package
(`kascal.cells.names()`). ROOT is the project, `.` if left out.

## review_table: the design review table (design review R22)

    python3 -m kascal.checks.review_table FILE [ROOT]

`make checks` gives it doc/design_review.rst; ROOT, `.` if left out, is where the tests and
documents it names are looked up. The table passes when:
- docutils reads the file without a warning or an error;
- the file holds one table, headed id, failing case, severity, fix or the reason for none, test or
  run, each row of five cells, none empty, no id twice;
- a severity cell starts with high, medium or low, a colon and its reason;
- the last cell starts with `open:` or `closed:`, and a closed row names tests/test_NAME.py or
  doc/NAME.md run ID (or runs ID, ID and ID), each of which exists under ROOT. A run is a line of
  that document that starts `| ID |`, as the runs tables do.

The pass line gives the number of rows: `review_table: PASS (N rows)`.

## guard_ring: guard rings from the GDS

R and C extraction cannot see a missing or broken guard ring, so signoff does not catch one.

    python3 -m kascal.checks.guard_ring GDS CELL KIND:NET[:COUNT] [KIND:NET[:COUNT] ...]

`make check-rings` runs it on the GDS of every cell that declares RINGS (`kascal.cells.with_rings()`),
with the cell's own KIND:NET[:COUNT] list. The cell is read flattened. It prints one line for each
ring with its figures (loops, Metal1 loops, contacts, gates inside, net labels) and PASS or FAIL and
the reasons.

| KIND | ring diffusion | guards (gate = GatPoly & Activ) |
|---|---|---|
| ptap | Activ & pSD, not in NWell | NMOS gates: not in NWell, not in pSD |
| ntap | Activ & NWell, not in pSD | PMOS gates: in NWell and in pSD |

For each KIND:NET one ring passes when all of these hold:
1. Loop: the ring diffusion, merged with corners that only touch kept apart, holds exactly one
   polygon with exactly one hole (other tap pieces without a hole are ignored), and Metal1 & that
   loop holds exactly one polygon that goes round the loop's hole. A 5 nm cut anywhere in either
   leaves no such polygon, so it fails.
2. Contacts: ring contacts are Cont lying wholly on the loop and wholly under its Metal1. The loop
   less the ring contacts sized by MAX_CONT_GAP_UM / 2 (1 um) must hold no piece that touches both
   the loop's outer edge and its hole's edge. Such a piece is a stretch across the full ring width
   with no contact within 1 um on either side, that is a stretch longer than MAX_CONT_GAP_UM (2 um)
   between contacts, edge to edge. Round a corner this holds along the hole's edge; on the ring's
   centre line the stretch may reach just under 2 um plus the ring width.
3. Devices: there is at least one gate of the kind guarded, and every one lies wholly inside the
   loop's hole.
4. Net: the net of the loop's Metal1, traced through Metal1, Via1, Metal2 and on up to TopMetal2,
   carries a text NET on the text (25) or pin (2) datatype of one of its metals. Only metals and
   vias are traced, not Activ or GatPoly through Cont.

KIND:NET:COUNT asks for COUNT nested rings of one kind on one net; KIND:NET is COUNT 1. The ring
diffusion must then hold exactly COUNT loops as in 1, and the hole of one of them, the outermost,
must hold the holes of all the others, or the rings are not nested and fail. Each loop passes the
Metal1 part of 1, and 2 and 4, on its own; the outermost passes 3; every other loop must hold at
least one gate of the kind in its hole, since a ring round nothing guards nothing. Nested rings
whose diffusions touch merge into one polygon with two holes: no loop.

It exits 0 when every ring passes, 1 when one fails or the GDS or the cell cannot be read, and 2 on
a usage error (argument count, a KIND:NET[:COUNT] that does not parse, a COUNT that is not a
positive integer).

## topmetal2_space: TM2.bR from the GDS

The kit's rule TM2.bR (main_rules.md of its KLayout deck): two TopMetal2 lines at least 5.0 um
apart where one is wider than 5.0 um and they run side by side for more than 50.0 um. The kit's
deck checks TopMetal2 against its own wide part with one separation check. Run on cap_cc4 as
drawn at e754308, whose strips lie 2.8 um apart over 63.8 um, the deck (KLayout 0.30.8) executed
TM2.bR and reported nothing (`make gds`, then `klayout -b -r
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc -rd input=build/gds/cap_cc4.gds -rd
topcell=cap_cc4 -rd report=build/drc_r/cap_cc4.lyrdb -rd run_mode=flat -rd no_feol=true`,
2026-12-26). signoff runs that deck, so it does not catch this either.

    python3 -m kascal.checks.topmetal2_space GDS CELL

`make check-topmetal2` runs it on the GDS of every cell. The cell is read flattened and its
TopMetal2 merged into pieces. For each piece, its part wider than 5.0 um (the piece sized in by
2.5 um and out again) is checked against every other piece: a pair of edges under 5.0 um apart
whose run, the length one edge's projection covers of the other, is over 50.0 um is a finding.
It prints one line for each pair of pieces, the nearest of their findings with its place, space
and run, and the count of pieces and pairs. A notch within one piece is not checked.

It exits 0 with no finding, 1 on a finding or where the GDS or the cell cannot be read, and 2 on
a usage error (argument count). `tests/test_topmetal2_space.py` draws the cases: space 5.0 and
4.99 um, width 5.0 and 5.01 um with the wide line drawn first and last, run 50.0 and 50.01 um
along the strips and by shifting one, a missing, a garbled and a wrong cell. The planted fault
`tests/faults/topmetal2_strip_whole.patch` (signoff/primitives.toml) draws each strip whole
again. In run T1 the check then found 5 pairs in each of cap_cc4, cap_cc8 and cap_cc8_c3, 2.8 um
apart over 63.8 um (cap_cc4) and 93.8 um (cap_cc8 and cap_cc8_c3), at the places that issue 51
lists; these are the hand figures: strips 15 - 2.8 = 12.2 um wide on a 15 um pitch, as high as
the array less 0.2 um at each end (4 x 15 - 3 + 2 x 3.4 = 63.8 um, 6 x 15 - 3 + 2 x 3.4 = 93.8 um).

| run | commit | command | date |
|---|---|---|---|
| T1 | c46e474 | `make gds`, then `signoff run signoff/primitives.toml` (fault topmetal2_strip_whole, its `command.log`) | 2026-12-26 |

## yield_flag: one Monte Carlo sample's verdict (architecture 5.2, design review R8)

The post of the bench mc (doc/block_schematic.md); its command line is in
`python3 -m kascal.checks.yield_flag --help`. It reads one sample's run.log and prints a figure that
mc_yield averages over 40 samples.

| figure | what it is |
|---|---|
| all_pass | 1 when ota_gain, ota_ugf, ota_pm, supply_current and ratio_error all hold in the sample, else 0 |

The limits and figure names come from the locked limits file, and each row's corners are ignored:
architecture 5.2 asks every row (supply_current's 250 uA too) to hold in each sample at
ss_wcs_1v08. A figure that is missing, garbled (no finite number, or two different values under one
name) or from a run that did not finish (no `mc_done = 1`, or no log) fails the sample: a sample the
script cannot judge must not raise the yield, as a skip would. A failing sample is a figure and
exits 0; unlike the other checks, only a broken configuration (limits file unreadable, a row absent,
without a limit or with a figure that is not BENCH.NAME; no log named) exits non-zero, with no
all_pass line. Its other lines are led by `yield_flag:` and hold no `=`, since signoff reads
`name = number` from the output.
