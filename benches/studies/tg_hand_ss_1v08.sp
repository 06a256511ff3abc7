* tg_hand_ss_1v08: makes run E's ss figures of doc/tgate.md: tg_12_30's fingers (6 a side) at mos_ss, VDD 1.08 V, 27 C.
* Run by `tg_studies.py hand` in a folder with the kit's start-up file (make studies).
.lib cornerMOSlv.lib mos_ss
.temp 27
.param vdd = 1.08
.param nf = 6
.include tg_hand_op.inc
.end
