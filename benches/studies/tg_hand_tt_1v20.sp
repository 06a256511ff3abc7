* tg_hand_tt_1v20: makes run E's tt figures of doc/tgate.md: tg_4_10's fingers (2 a side) at mos_tt, VDD 1.2 V, 27 C.
* Run by `tg_studies.py hand` in a folder with the kit's start-up file (make studies).
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd = 1.2
.param nf = 2
.include tg_hand_op.inc
.end
