# A2's summing switch as the block drives it

A2's summing switch is tg_4_10 (doc/tgate.md): NMOS 4 um and PMOS 10 um at 0.13 um, with half-size
dummies on its b side. In the block its a side is HOLD, A2's output inside A2's unity-gain loop, and
its b side is s2, A2's summing node, which carries C3 (eight 12 x 12 um cap_cmim units). phase_drv
opens it on the early edge at the end of each P1 (ck_a2, doc/phase_drv.md). The charge it leaves on
s2 lands on C3 and comes out on HOLD as -q/C3, and HOLD is written onto C2 in P2 (architecture 1.5,
second line of the error budget; design review R26). The X switch sits in the same kind of loop and
read 11 to 28 times its cell figure there (doc/x_switch.md), so this switch is held as the block
drives it, not only by its cell row tg_a2_inject.

## Bench

`benches/a2_switch.sp` is the whole block as `schematics/mismatch_amp.sch` wires it: A1 and A2 with
bias_gen, cap_cc8, C3, CA, MDECAP, every plate switch and phase_drv, clocked as `benches/ratio.sp`
clocks the block (RST for the first cycle, then P1 and P2 of 450 ns at 1 MHz, V_IN = 0.3 V). Zero-volt
sources on the switch's a and b pins and on its dummies' gates (dn from ckb_a2, dp from ck_a2) give
the charge each one moves. The edge window runs from 20 ns before P1 ends (1.43 us) to 5 ns after it;
the cycle window runs on to 1 ns before P2 starts to fall (1.949 us), when C2's bottom plate leaves
HOLD. reltol is 1e-5, as in benches/x_switch.sp, because the figure is a residue of a few fC that
move at the edge (doc/x_switch.md, run N). `tests/test_a2_switch_deck.py` holds the read-out to
current pulses of known charge and the bench's instances to the block's netlist.

| printed | what |
|---|---|
| `q_s2_fc` | charge the switch leaves on s2 over the cycle window; rows a2_switch_charge (0.157 fC) and a2_switch_charge_aim (0.05 fC, stretch) |
| `q_s2_edge_fc` | the same over the edge window |
| `q_a_fc` | charge onto HOLD over the edge window |
| `q_dummy_fc` | charge the dummies move onto s2 over the edge window |
| `q_main_b_fc` | `q_s2_edge_fc` less `q_dummy_fc`: the main devices' charge onto s2 |
| `split_b` | the main devices' share that lands on s2, `q_main_b / (q_main_b + q_a)` |
| `dv_hold_mv` | HOLD at the end of P2 less OUT at the end of P1 (1.449 us), the step A2 puts on C3 |
| `dv_hold_q_mv` | -q_s2 / C3 for comparison, with C3 from its drawn units at the run's cap corner (`c3_ff`) |

Sign: > 0 is positive charge onto s2. The row's line is architecture 1.5's 0.1 mV a cycle on C3 at
cap bcs: 8 x (144 um2 x 1.35 fF/um2 + 48 um x 0.04 fF/um) = 1570.6 fF, so 0.157 fC, the same line as
tg_a2_inject. The aim is the resolve column's 0.05 fC.

## Runs

| run | commit | command | date |
|---|---|---|---|
| W1 | 6fe8cbb | `signoff run signoff/mismatch_amp.toml -D view=schematic -D gds=` (the rows of the schematic variant; `make a2-switch-study` runs the bench alone) | 2026-12-24 |
| W2 | 6fe8cbb | `signoff run signoff/mismatch_amp.toml` (layout variant: A1, A2, bias_gen, the switches and cap_cc8 extracted, phase_drv on its schematic) | 2026-12-24 |
| S | c4c2ba1 | `python3 benches/studies/a2_switch_source.py --out build/studies/a2_switch/source` (in `make a2-switch-study`) | 2026-12-24 |

## What the switch leaves on s2 (runs W1 and W2, fC)

| corner | q_s2, schematic | edge part | split_b | dv_hold (mV) | -q_s2/C3 (mV) | q_s2, layout variant | edge part | split_b |
|---|---|---|---|---|---|---|---|---|
| tt_1v20 | +0.0005 | +0.0063 | 0.529 | +0.0020 | -0.0003 | -0.0342 | -0.0113 | 0.519 |
| ss_wcs_1v08 | -0.0118 | -0.0078 | 0.527 | +0.0080 | +0.0062 | -0.0340 | -0.0154 | 0.518 |
| ss_wcs_1v32 | +0.0002 | +0.0034 | 0.532 | +0.0009 | -0.0001 | **-0.0362** | -0.0158 | 0.521 |
| ss_bcs_1v08 | -0.0110 | -0.0081 | 0.527 | +0.0091 | +0.0070 | -0.0344 | -0.0153 | 0.518 |
| ss_bcs_1v32 | +0.0024 | +0.0041 | 0.533 | -0.0004 | -0.0016 | -0.0358 | -0.0166 | 0.521 |
| ff_wcs_1v08 | +0.0218 | +0.0397 | 0.529 | -0.0078 | -0.0114 | -0.0259 | +0.0062 | 0.520 |
| ff_wcs_1v32 | **+0.0505** | +0.0556 | 0.537 | -0.0231 | -0.0264 | -0.0269 | -0.0005 | 0.523 |
| ff_bcs_1v08 | +0.0250 | +0.0403 | 0.529 | -0.0104 | -0.0159 | -0.0252 | +0.0057 | 0.520 |
| ff_bcs_1v32 | **+0.0544** | +0.0549 | 0.537 | -0.0302 | -0.0346 | -0.0254 | -0.0031 | 0.523 |
| sf_wcs_1v08 | +0.0131 | +0.0239 | 0.528 | -0.0056 | -0.0068 | -0.0235 | +0.0012 | 0.519 |
| sf_wcs_1v32 | +0.0163 | +0.0241 | 0.532 | -0.0071 | -0.0085 | -0.0347 | -0.0093 | 0.521 |
| sf_bcs_1v08 | +0.0157 | +0.0250 | 0.528 | -0.0083 | -0.0100 | -0.0237 | +0.0006 | 0.520 |
| sf_bcs_1v32 | +0.0200 | +0.0252 | 0.532 | -0.0106 | -0.0128 | -0.0337 | -0.0110 | 0.520 |
| fs_wcs_1v08 | -0.0065 | -0.0016 | 0.527 | +0.0069 | +0.0034 | -0.0340 | -0.0129 | 0.517 |
| fs_wcs_1v32 | +0.0264 | +0.0258 | 0.536 | -0.0115 | -0.0138 | -0.0323 | -0.0120 | 0.522 |
| fs_bcs_1v08 | -0.0051 | -0.0011 | 0.527 | +0.0078 | +0.0032 | -0.0342 | -0.0131 | 0.518 |
| fs_bcs_1v32 | +0.0300 | +0.0266 | 0.536 | -0.0155 | -0.0191 | -0.0314 | -0.0137 | 0.522 |

| row | limit | schematic (W1) | layout variant (W2) | verdict |
|---|---|---|---|---|
| a2_switch_charge | -0.157 to +0.157 fC | -0.0118 (ss_wcs_1v08) to +0.0544 (ff_bcs_1v32) | -0.0362 (ss_wcs_1v32) to -0.0235 (sf_wcs_1v08) | met at 17 corners in both views, a third of the line used at most |
| a2_switch_charge_aim (stretch) | -0.05 to +0.05 fC | outside at ff_wcs_1v32 (+0.0505) and ff_bcs_1v32 (+0.0544) | inside at 17 corners | missed on the schematic; pending `kascal:row:a2_switch_charge_aim` |

- In the layout variant A1, A2, bias_gen, the switches and cap_cc8 are extracted and phase_drv is on
  its schematic, as for x_switch (pending `mismatch_amp-layout:spec:a2_switch_charge`).
- Unlike the X switch before CA, this one reads close to its cell figure. The main devices send 52.7
  to 53.7 % of their charge onto s2 on the schematic (51.7 to 52.3 % extracted), and the dummies take
  back 3.21 to 4.01 fC, about 0.53 of the main devices' 6.1 to 7.6 fC, so the two nearly cancel. Our
  reading, not split by a run: C3's far plate c3l sits on OUT, which CA holds still, so s2 is stiff,
  and A2's output does not swing as A1's did before CA.
- The figure grows with fast devices and high supply (ff_*_1v32, +0.05 fC), where the edge is
  fastest; the part after the edge is within 0.033 fC at every corner.
- Over ten cycles the largest charge gives 10 x 0.0544 fC / 1570.6 fF = 0.35 mV on HOLD, against the
  1 mV line of architecture 1.5.

## Second source (run S, ff_bcs_1v32, schematic)

`benches/studies/a2_switch_source.py` runs the ratio deck at ff_bcs_1v32 with reltol 1e-5 and reads
HOLD at the end of each P2 against OUT at the end of the P1 before it, for cycles 1 to 9. That step
is what A2 puts on C3, -q/C3 at theta = 1; times C3 at the run's cap corner it gives the charge.
`tests/test_a2_switch_source.py` holds the read-out to a stand-in whose HOLD and OUT step at known
times.

| check | bench (W1) | ratio deck (S) | ratio |
|---|---|---|---|
| charge on s2 a cycle, ff_bcs_1v32 | +0.0544 fC | -C3 x (HOLD - OUT), mean of 9 cycles: +0.0468 fC (-0.0298 mV) | 0.86 |

- The two agree in sign and within 14 %, tight enough to catch a factor of 2 or a swapped sign. The
  rest is A2's own gain error and the X switch's part of OUT's step, which the deck's S/H step also
  holds.
- At tt_1v20 the charge (+0.0005 fC) is below what this comparison resolves: dv_hold reads +0.002 mV
  where -q/C3 is -0.0003 mV, so the second source is taken at the corner of the largest charge.

## Through a package

The supply case of architecture 1.5 (design review R25) runs this bench with 1 nH and 1 ohm in each
supply: doc/x_switch.md, section "The supplies through a package". Without MDECAP the switch left
-0.234 and -0.240 fC at ff_*_1v32 on the schematic (run P2), past its line; with MDECAP, -0.058 fC
at most on the schematic and -0.093 fC in the layout variant (run P1).
