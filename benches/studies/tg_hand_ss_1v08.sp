* tg_hand_ss_1v08: makes run E's ss figures of doc/tgate.md: tg_12_30's fingers (6 a side) at mos_ss, VDD 1.08 V, 27 C.
* Run from this folder with the kit's start-up file: `make -C benches/studies hand` (Makefile beside this deck).
.lib cornerMOSlv.lib mos_ss
.temp 27
.param vdd = 1.08
.param nf = 6
.include tg_hand_op.inc
.end
