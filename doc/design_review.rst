Design review table
===================

One row for each finding of the design review of release 1 (beside the plan, R1 to R29 in its five
rounds) and for the cases S1 to S3 of issue 6, with the test or run that shows it closed; figures
stay in the documents a row names. Severity is high when a binding row or a gate could pass on a
wrong design, medium when a figure is off but another check catches it, and low for cost or clarity.

.. list-table::
   :header-rows: 1
   :widths: 4 34 18 26 18

   * - id
     - failing case
     - severity
     - fix or the reason for none
     - test or run
   * - R1
     - layout view: C2's bottom plate comes out as ``c2b`` and ``c2b__N``; an exact-name match
       scales one unit of eight
     - high: sense rows could pass on a wrong theta edit
     - fold ``c2b__N`` into ``c2b``, flatten first, require exactly 8 units and the schematic's area
       (architecture 1.4)
     - open: tests/test_theta.py holds the editor; the extracted cross-check waits (pending
       ``kascal:check:theta_parallel``)
   * - R2
     - RST and P2 at ``ss_wcs_1v08``: the switch on X and C1 + C2 put a pole under A1's crossing;
       no row looked at this loop
     - high: a ringing auto-zero loop passed every row
     - the switch on X sized for the loop, and a binding row az_pm from a loop-gain probe
       (architecture 1.3, 5.2)
     - closed: doc/ota_layout.md run L1 (az_pm extracted), doc/tgate.md run A (R_on of the switch
       on X)
   * - R3
     - mc at ``ss_wcs_1v08`` with the systematic error near its bound: too few of 40 samples pass
     - medium: the error budget is off; mc_yield fails the block
     - mean + 2 sigma within the bound: a smaller systematic line, units of 144 um2 or more
       (architecture 1.5)
     - open: tests/test_cap_array.py (unit size), doc/block_schematic.md run S1 (mc on the
       schematic); pending ``mismatch_amp-layout:spec:mc_yield``
   * - R4
     - ss at 1.08 V with VCM at VDD/2: the switches barely conduct at VCM
     - medium: the switches' R_on is off at low supply; the slow corners' rows fail it
     - a fixed VCM, a variable of the sizing study, with the headroom printed (architecture 1.2, 4)
     - closed: doc/ota_sizing.md run S4 (headroom and R_on at ``ss_*_1v08``),
       tests/test_bench_vcm.py
   * - R5
     - va bench at theta = 1: the transistor block gains injected charge each cycle, the model none
     - medium: the model's dV_k is off; va_model fails on it
     - feed-through capacitances on X and A2's summing node, fitted on the theta = 1 run
       (architecture 6)
     - open: no test yet (pending ``mismatch_amp:spec:va_model``, ``kascal:check:va_fit``)
   * - R6
     - every theta, ratio, mc and fault run, extracted at 17 corners, is many hours of CPU on 2
       cores
     - low: cost: CI would not end in its time
     - a run-time budget in units of one extracted run T, T measured, studies out of CI
       (architecture 5.5)
     - open: doc/runtime.md run A2 (2 cores, green); T waits for the extracted block (pending
       ``kascal:study:runtime_budget``)
   * - R7
     - theta = 1: A2's summing-node switch adds as much as the one on X, and the systematic sum
       passes its bound
     - medium: the error budget is off; the block's ratio and mc rows catch it
     - its own budget line, and C3 at least C1 (architecture 1.5)
     - closed: doc/tgate.md run B (tg_inject per switch at 17 corners); the switch in the block is
       R20's
   * - R8
     - mc sample: one cell's flat netlist holds no OTA to test, and rows fixed to ``tt_1v20`` count
       among every binding row
     - high: mc_yield could skip rows silently
     - one deck with mismatch_amp and ota_miller, rows listed from the limits file, a missing figure
       a fail (architecture 5.2)
     - closed: tests/test_yield_flag.py, doc/block_schematic.md run S1 (schematic); extracted with
       the block's layout (issue 19)
   * - R9
     - schematic mc: one ``m=8`` cap_cmim draws one mismatch for all its units
     - medium: the schematic's sigma(C2/C1) is off; the extracted array disagrees with it
     - every matched cap_cmim unit its own ``m=1`` instance; the theta editor counts instances
       (architecture 2, 1.4)
     - closed: tests/test_cap_units.py; sigma(C2/C1) in doc/cap_array.md, runs M1 and M2
   * - R10
     - a bias that overshoots and settles slowly: first entry into the band passes, the row's
       "stays within" fails
     - high: startup could pass on a slow, overshooting start
     - settle_us from the last exit of the band, a figure only with run time after it, the live
       point by nodeset (architecture 5.2)
     - closed: doc/block_schematic.md run S1 (planted slow and dead starts, schematic); extracted
       with the block's layout (issue 19)
   * - R11
     - one command bench for ratio and theta: the C2 fault reads as an error, and dV10 in volts
       passes sense_0995 by accident
     - high: sense_0995 could pass on the wrong unit
     - ratio a plain deck at theta = 1; theta the command for theta != 1 only, in V/V
       (architecture 1.4, 5.3)
     - open: tests/test_theta.py (V/V); the C2 fault's ratio part waits for the layout (pending
       ``kascal:fault:c2_unit_removed_ratio``)
   * - R12
     - the charge left on X comes out at OUT over C1, not C_X, so the X switch's rows allowed twice
       the budget
     - high: tg_x_inject could pass twice the budgeted charge
     - the X switch's charge bounded by C1 and A2's by C3, both at cap bcs (architecture 1.5)
     - closed: doc/tgate.md run B, and its run P (signoff at eda2994): all six rows met at 17
       corners
   * - R13
     - scaling w by theta leaves the perimeter and the wiring, so the cross-check misses its
       tolerance on a correct editor
     - medium: the cross-check fails a correct editor; nothing wrong passes
     - the editor solves each unit's w from the kit's area and perimeter terms and prints the change
       of C2 (architecture 1.4)
     - open: doc/ratio.md run R4 (schematic); the extracted block waits (pending
       ``kascal:check:theta_parallel``)
   * - R14
     - signoff/mismatch_amp.toml names phase_drv and mismatch_amp before they are drawn, so a
       cell-list test fails a correct project
     - medium: a correct project fails CI; nothing wrong passes
     - a configured cell that kascal lacks passes only while signoff/pending holds
       ``kascal:cell:NAME`` (architecture 2)
     - closed: tests/test_cell_list.py
   * - R15
     - the injected charge differs between the two views, so one fitted model fails
       va_model/schematic
     - medium: the model is off in one view; va_model fails on it
     - the va bench fits on the same view's theta = 1 run; the model's default is the extracted fit
       (architecture 6)
     - open: no test yet (pending ``mismatch_amp:spec:va_model``, ``kascal:view:verilog_a``,
       ``kascal:check:va_fit``)
   * - R16
     - a clean clone has no spec table before ``signoff run``, and a pending row stops the
       datasheet's generator
     - low: build order: the datasheet stops; nothing wrong passes
     - ``make datasheet`` after ``signoff run``; a pending row printed with its reason
       (architecture 5.5, 6)
     - open: no test yet (pending ``kascal:view:datasheet``)
   * - R17
     - the resolve rows need a systematic dV10 far under what the error budget allows, so a block
       within budget misses them
     - medium: the error budget is off; the resolve rows show the miss
     - a stretch column in the budget, tighter charge bounds, phase_drv's skew aimed at 5 ps
       (architecture 1.3, 1.5)
     - open: resolve_0999 and _1001, which read the resolve bench since the lock of issue 34, met
       at 17 corners on the schematic (doc/a2_switch.md run W1); pending
       ``kascal:row:resolve_0999``, ``kascal:row:resolve_1001`` until the block is extracted
   * - R18
     - the two OTAs alone take the block past its area, and the levers the budget names cannot
       take it back
     - medium: the area budget is off; row area shows it
     - an 8+8 array with C3 in the dummy ring, and ota_miller redrawn smaller, before the block's
       layout (architecture 1.6)
     - open: both cells drawn and signed off, doc/floorplan_cells.md runs F1 and F4 (cap_cc8_c3 with
       C3 in its ring, 8873.6 um2; the drawn parts 16393.1 um2) and doc/ota_layout.md run R1
       (ota_miller 2377.6 um2, every OTA row met); pending ``kascal:row:area`` until the block is
       drawn (issue 19)
   * - R19
     - the plan gave CI twice the specification's time, and its run-time table left parts of CI
       out
     - medium: CI's limit is off; a whole run timed shows the miss
     - 60 minutes on CI's machine, the CPU table read from a whole run, a kept crossing in its own
       configuration (architecture 5.5)
     - open: doc/runtime.md runs A8 and A2 (CPU table, 8 and 2 cores); T not measured (pending
       ``kascal:study:runtime_budget``)
   * - R20
     - in the block the X switch leaves more charge than its budget while its cell rows are met,
       and a b-side dummy would break them
     - high: tg_x_inject passes a switch that misses its budget in the block
     - a bench of the switch as the block drives it, with its own row; a lever on the a side first
       (architecture 1.5)
     - closed: bench x_switch and row x_switch_charge met at 17 corners in both views with CA,
       0.2 pF on A1's output (doc/x_switch.md runs L, C and A; tests/test_x_switch_deck.py)
   * - R21
     - every corner runs at 27 C, and nothing holds the specification's runs where the ranges cross
     - high: corners could count as closed without the crossings
     - the crossings and each block's shortest bench named; a miss mended and kept as a row of its
       own configuration (architecture 5.1)
     - open: ratio_error fails at ff, 125 C, 1.08 V (pending ``kascal:study:crossings``)
   * - R22
     - the specification keeps the table in doc/design_review.rst, short and with severity; the
       project had a Markdown table without it
     - low: clarity: the table was not where or what the specification says
     - documents in doc/; the table in reStructuredText, one or two lines a cell, with severity
       (architecture 2)
     - closed: tests/test_review_table.py
   * - R23
     - mc_yield has two spare samples of 40, and every netlist change draws the samples again, so
       ota_ugf's misses come and go
     - medium: the yield budget counts dV10 alone; mc_yield can turn red on a redraw
     - ota_ugf its own yield line, its miss rate from at least 400 seeds outside CI brought down
       (architecture 1.5)
     - closed: doc/ota_sizing.md runs M3, M4, Z1 and Z2, tests/test_sizing_ota.py (issue 28).
       With study S4's sizes, 400 seeds at ss_wcs_1v08 missed 1.5 % (0.55 to 3.24 %) on the
       schematic and 2.0 % (0.87 to 3.90 %) in the layout variant, 94 % of sigma(ugf_hz) from
       bias_gen's core (runs M1, M2, G). Study S6 holds ota_ugf's normal tail over its 40 samples
       at 0.3 % or less (106.7 uA): 0 of 400 (0 to 0.92 %) on the schematic, 1 of 400 (0.006 to
       1.39 %) in the layout variant, every row met at 17 corners in both variants. The UGF's
       sigma did not fall; its mean rose by 2.8 MHz, and the larger core's smaller current spread
       is spent on a steeper x (runs G2, G1x). With MDECAP in the block, which drew ota_ugf's
       samples again, 3 of 400 (0.15 to 2.18 %) on the schematic and 1 of 400 (0.006 to
       1.39 %) in the layout variant (doc/ota_sizing.md runs M5 and M6)
   * - R24
     - theta runs its four values in one ngspice process, so a failing 1.001 deck leaves the sense
       rows without a figure
     - medium: a stretch deck's error fails binding rows; nothing wrong passes
     - two command benches, theta (binding sense rows) and resolve (stretch rows), each failing on
       its own decks (architecture 1.4, 5.5)
     - closed: tests/test_theta.py (a failing 1.001 deck leaves the sense figures);
       doc/runtime.md run A8
   * - R25
     - every bench feeds VDD and VSS ideally, while phase_drv's edges and CA return through the
       same pins
     - high: the switch rows could pass on a block that misses them through a package
     - the supply case (1 nH and 1 ohm in each supply) outside CI; MDECAP, about 2 pF of NMOS gate
       from VDD to VSS, and the case kept as rows of signoff/supply_case.toml (architecture 1.5)
     - closed: doc/x_switch.md runs P1 and P2, tests/test_supply_case.py
   * - R26
     - A2's summing switch sits in A2's unity-gain loop with C3 on its b side, as the X switch
       did, and only its cell bench held it
     - high: ratio_error holds the sum, so a miss could hide behind the other switch
     - a bench of the switch as the block drives it, with a row at 0.157 fC at 17 corners in both
       views and an aim of 0.05 fC (architecture 1.5)
     - closed: doc/a2_switch.md runs W1, W2 and S, tests/test_a2_switch_deck.py
   * - R27
     - about 173 T in the layout view does not fit 85 s a T
     - medium: CI could pass 60 minutes once the block is extracted
     - T under about 80 s at 6.5 busy cores, about 51 s on 2 cores (architecture 5.5)
     - open: T is measured on the extracted block (issue 19, pending
       ``kascal:study:runtime_budget``)
   * - R28
     - with S6's sizes and CA the parts of the floorplan come to about 21,200 um2 with every lever
     - low: cost: the stretch row area is missed, no binding row
     - CA and the folded bias core as levers, the rest printed with the part table (architecture
       1.6)
     - open: the block's area table from its GDS (issue 17 and 19, pending ``kascal:row:area``)
   * - R29
     - the rule for the auto-zero switch named 1 kOhm and ss_wcs_1v08, where it gives 758 ohm and
       ss_bcs_1v08 is the worst
     - low: clarity: the rule is a guide, and az_pm holds the loop
     - architecture 1.3 corrected; az_pm at every corner in both views
     - closed: doc/ota_sizing.md runs Z1 and Z2 (az_pm least 66.70 deg with CA and S6's sizes),
       tests/test_bench_decks.py
   * - S1
     - a startup bench that waits only for a settled supply current passes when the bias never
       starts
     - high: startup could pass with a dead bias
     - no figure when the final current is off the live operating point's or the start ends late; a
       planted dead bias
     - closed: tests/test_bench_decks.py, doc/block_schematic.md run S1 (schematic); the branch's
       own case is ``kascal:case:startup_branch``
   * - S2
     - an OTA bench with an ideal bias hides the rppd corner, where ota_ugf misses
     - high: ota_ugf could pass on an ideal bias
     - every OTA bench biased from bias_gen, extracted in the layout view; a test that no deck holds
       an ideal bias
     - open: tests/test_bench_decks.py, doc/ota_layout.md run L1; mc in the layout view waits
       (pending ``mismatch_amp-layout:spec:mc_yield``)
   * - S3
     - az_pm in one phase only: RST loads A1 more than P2, so a margin read in P2 misses the worse
       phase
     - high: az_pm could pass on the better phase
     - the loop bench runs RST and P2 apart and prints the smaller margin as pm_az_deg
     - closed: tests/test_bench_decks.py, doc/ota_sizing.md run S4
