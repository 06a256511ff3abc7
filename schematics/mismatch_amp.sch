v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mismatch_amp: the iterative SC mismatch amplifier (architecture 1.1 to 1.3). Reset, then each cycle P1 throws C2 from HOLD to VIN against C1 and P2 writes OUT back through A2 onto C2.} -300 -800 0 0 0.4 0.4 {}
T {A1 is auto-zeroed through SX in RST and P2, so dV = V(OUT) - V(VCM) holds no offset of A1; A2 is a flip-around sample-and-hold on C3, so its offset cancels.} -300 -770 0 0 0.4 0.4 {}
T {SX and SA2 open on phase_drv's early edges, before any plate switch moves (bottom-plate order); their b side faces the summing node and carries the half-size dummies.} -300 -740 0 0 0.4 0.4 {}
T {Every TG is wired clk=ck, clkb=ckb, dn=ckb, dp=ck: the dummies move opposite to the main device and take back its channel charge.} -300 -710 0 0 0.4 0.4 {}
T {C1 and C2 are the signed-off cap_cc8 (8 + 8 units, each its own m=1 instance, design review R9); C3 = C1 is eight m=1 units, so A2's injection lands on as much as A1's.} -300 -680 0 0 0.4 0.4 {}
T {Switch table (architecture 1.3): SX OUT-x RST,P2 early | SA2 HOLD-s2 RST,P1 early | S1V VIN-c1b RST,P2 | S1O OUT-c1b P1 | S2M VCM-c2b RST | S2V VIN-c2b P1 | S2H HOLD-c2b P2 | S3O OUT-c3l RST,P1 | S3H HOLD-c3l P2} -300 1000 0 0 0.4 0.4 {}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=VIN}
C {ipin.sym} -300 -560 0 0 {name=p2 lab=VCM}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=RST}
C {ipin.sym} -300 -480 0 0 {name=p4 lab=P1}
C {ipin.sym} -300 -440 0 0 {name=p5 lab=P2}
C {opin.sym} 1800 -600 0 0 {name=p6 lab=OUT}
C {opin.sym} 1800 -560 0 0 {name=p7 lab=HOLD}
C {iopin.sym} -300 -360 0 1 {name=p8 lab=VDD}
C {iopin.sym} -300 -320 0 1 {name=p9 lab=VSS}
C {ota_miller.sym} 400 -400 0 0 {name=XA1}
C {lab_pin.sym} 280 -440 0 0 {name=l1 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 280 -360 0 0 {name=l2 sig_type=std_logic lab=x}
C {lab_pin.sym} 560 -400 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 340 -260 0 0 {name=l4 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 380 -260 0 1 {name=l5 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 420 -540 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -260 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {ota_miller.sym} 1400 -400 0 0 {name=XA2}
C {lab_pin.sym} 1280 -440 0 0 {name=l8 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1280 -360 0 0 {name=l9 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1560 -400 0 1 {name=l10 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1340 -260 0 0 {name=l11 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1380 -260 0 1 {name=l12 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1420 -540 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -260 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {bias_gen.sym} 900 -100 0 0 {name=XBIAS}
C {lab_pin.sym} 1000 -120 0 1 {name=l15 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1000 -80 0 1 {name=l16 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 900 -180 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -20 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {cap_cc8.sym} 400 200 0 0 {name=XC12}
C {lab_pin.sym} 400 120 0 1 {name=l19 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 280 0 0 {name=l20 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 420 280 0 1 {name=l21 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 480 240 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C3_1
w=12e-6
l=12e-6
m=1
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=CA
w=11.5e-6
l=11.5e-6
m=1
model=cap_cmim
spiceprefix=X
}
C {lab_pin.sym} 700 -230 0 0 {name=l90 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 700 -170 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {CA, 0.2 pF from OUT to VSS beside SX's a side, holds OUT still while SX opens: A1's output alone is soft at the edge, so SX's charge crossed onto x and its half-size dummy no longer cancelled it (doc/x_switch.md).} -300 -650 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=MDECAP
w=10u
l=2u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -60 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -90 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -30 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -60 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {MDECAP, about 2 pF of gate from VDD to VSS: through 1 nH and 1 ohm in each supply, phase_drv's edges bounced VSS by 75 mV and put SX and SA2 past their charge rows (doc/x_switch.md, supply case).} -300 -700 0 0 0.4 0.4 {}
C {lab_pin.sym} 1200 170 0 0 {name=l23 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1200 230 0 0 {name=l24 sig_type=std_logic lab=c3l}
C {sg13g2_pr/cap_cmim.sym} 1260 200 0 0 {name=C3_2
w=12e-6
l=12e-6
m=1
model=cap_cmim
spiceprefix=X
}
C {lab_pin.sym} 1260 170 0 0 {name=l25 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1260 230 0 0 {name=l26 sig_type=std_logic lab=c3l}
C {sg13g2_pr/cap_cmim.sym} 1320 200 0 0 {name=C3_3
w=12e-6
l=12e-6
m=1
model=cap_cmim
spiceprefix=X
}
C {lab_pin.sym} 1320 170 0 0 {name=l27 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1320 230 0 0 {name=l28 sig_type=std_logic lab=c3l}
C {sg13g2_pr/cap_cmim.sym} 1380 200 0 0 {name=C3_4
w=12e-6
l=12e-6
m=1
model=cap_cmim
spiceprefix=X
}
C {lab_pin.sym} 1380 170 0 0 {name=l29 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1380 230 0 0 {name=l30 sig_type=std_logic lab=c3l}
C {sg13g2_pr/cap_cmim.sym} 1440 200 0 0 {name=C3_5
w=12e-6
l=12e-6
m=1
model=cap_cmim
spiceprefix=X
}
C {lab_pin.sym} 1440 170 0 0 {name=l31 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1440 230 0 0 {name=l32 sig_type=std_logic lab=c3l}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=C3_6
w=12e-6
l=12e-6
m=1
model=cap_cmim
spiceprefix=X
}
C {lab_pin.sym} 1500 170 0 0 {name=l33 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1500 230 0 0 {name=l34 sig_type=std_logic lab=c3l}
C {sg13g2_pr/cap_cmim.sym} 1560 200 0 0 {name=C3_7
w=12e-6
l=12e-6
m=1
model=cap_cmim
spiceprefix=X
}
C {lab_pin.sym} 1560 170 0 0 {name=l35 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1560 230 0 0 {name=l36 sig_type=std_logic lab=c3l}
C {sg13g2_pr/cap_cmim.sym} 1620 200 0 0 {name=C3_8
w=12e-6
l=12e-6
m=1
model=cap_cmim
spiceprefix=X
}
C {lab_pin.sym} 1620 170 0 0 {name=l37 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1620 230 0 0 {name=l38 sig_type=std_logic lab=c3l}
C {tg_12_30.sym} 0 700 0 0 {name=XSX}
C {lab_pin.sym} -80 700 0 0 {name=l39 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 80 700 0 1 {name=l40 sig_type=std_logic lab=x}
C {lab_pin.sym} -30 640 0 0 {name=l41 sig_type=std_logic lab=ck_x}
C {lab_pin.sym} -10 640 0 0 {name=l42 sig_type=std_logic lab=ckb_x}
C {lab_pin.sym} 10 640 0 1 {name=l43 sig_type=std_logic lab=ckb_x}
C {lab_pin.sym} 30 640 0 1 {name=l44 sig_type=std_logic lab=ck_x}
C {lab_pin.sym} -20 760 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 760 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {tg_4_10.sym} 250 700 0 0 {name=XSA2}
C {lab_pin.sym} 170 700 0 0 {name=l47 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 330 700 0 1 {name=l48 sig_type=std_logic lab=s2}
C {lab_pin.sym} 220 640 0 0 {name=l49 sig_type=std_logic lab=ck_a2}
C {lab_pin.sym} 240 640 0 0 {name=l50 sig_type=std_logic lab=ckb_a2}
C {lab_pin.sym} 260 640 0 1 {name=l51 sig_type=std_logic lab=ckb_a2}
C {lab_pin.sym} 280 640 0 1 {name=l52 sig_type=std_logic lab=ck_a2}
C {lab_pin.sym} 230 760 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 760 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {tg_4_10.sym} 500 700 0 0 {name=XS1V}
C {lab_pin.sym} 420 700 0 0 {name=l55 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 580 700 0 1 {name=l56 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 470 640 0 0 {name=l57 sig_type=std_logic lab=ck_rp2}
C {lab_pin.sym} 490 640 0 0 {name=l58 sig_type=std_logic lab=ckb_rp2}
C {lab_pin.sym} 510 640 0 1 {name=l59 sig_type=std_logic lab=ckb_rp2}
C {lab_pin.sym} 530 640 0 1 {name=l60 sig_type=std_logic lab=ck_rp2}
C {lab_pin.sym} 480 760 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 760 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {tg_4_10.sym} 750 700 0 0 {name=XS1O}
C {lab_pin.sym} 670 700 0 0 {name=l63 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 830 700 0 1 {name=l64 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 720 640 0 0 {name=l65 sig_type=std_logic lab=ck_p1}
C {lab_pin.sym} 740 640 0 0 {name=l66 sig_type=std_logic lab=ckb_p1}
C {lab_pin.sym} 760 640 0 1 {name=l67 sig_type=std_logic lab=ckb_p1}
C {lab_pin.sym} 780 640 0 1 {name=l68 sig_type=std_logic lab=ck_p1}
C {lab_pin.sym} 730 760 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 760 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {tg_4_10.sym} 1000 700 0 0 {name=XS2M}
C {lab_pin.sym} 920 700 0 0 {name=l71 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1080 700 0 1 {name=l72 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 970 640 0 0 {name=l73 sig_type=std_logic lab=ck_r}
C {lab_pin.sym} 990 640 0 0 {name=l74 sig_type=std_logic lab=ckb_r}
C {lab_pin.sym} 1010 640 0 1 {name=l75 sig_type=std_logic lab=ckb_r}
C {lab_pin.sym} 1030 640 0 1 {name=l76 sig_type=std_logic lab=ck_r}
C {lab_pin.sym} 980 760 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 760 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {tg_4_10.sym} 1250 700 0 0 {name=XS2V}
C {lab_pin.sym} 1170 700 0 0 {name=l79 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1330 700 0 1 {name=l80 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1220 640 0 0 {name=l81 sig_type=std_logic lab=ck_p1}
C {lab_pin.sym} 1240 640 0 0 {name=l82 sig_type=std_logic lab=ckb_p1}
C {lab_pin.sym} 1260 640 0 1 {name=l83 sig_type=std_logic lab=ckb_p1}
C {lab_pin.sym} 1280 640 0 1 {name=l84 sig_type=std_logic lab=ck_p1}
C {lab_pin.sym} 1230 760 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 760 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {tg_4_10.sym} 1500 700 0 0 {name=XS2H}
C {lab_pin.sym} 1420 700 0 0 {name=l87 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1580 700 0 1 {name=l88 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1470 640 0 0 {name=l89 sig_type=std_logic lab=ck_p2}
C {lab_pin.sym} 1490 640 0 0 {name=l90 sig_type=std_logic lab=ckb_p2}
C {lab_pin.sym} 1510 640 0 1 {name=l91 sig_type=std_logic lab=ckb_p2}
C {lab_pin.sym} 1530 640 0 1 {name=l92 sig_type=std_logic lab=ck_p2}
C {lab_pin.sym} 1480 760 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 760 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {tg_4_10.sym} 1750 700 0 0 {name=XS3O}
C {lab_pin.sym} 1670 700 0 0 {name=l95 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1830 700 0 1 {name=l96 sig_type=std_logic lab=c3l}
C {lab_pin.sym} 1720 640 0 0 {name=l97 sig_type=std_logic lab=ck_rp1}
C {lab_pin.sym} 1740 640 0 0 {name=l98 sig_type=std_logic lab=ckb_rp1}
C {lab_pin.sym} 1760 640 0 1 {name=l99 sig_type=std_logic lab=ckb_rp1}
C {lab_pin.sym} 1780 640 0 1 {name=l100 sig_type=std_logic lab=ck_rp1}
C {lab_pin.sym} 1730 760 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1770 760 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {tg_4_10.sym} 2000 700 0 0 {name=XS3H}
C {lab_pin.sym} 1920 700 0 0 {name=l103 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2080 700 0 1 {name=l104 sig_type=std_logic lab=c3l}
C {lab_pin.sym} 1970 640 0 0 {name=l105 sig_type=std_logic lab=ck_p2}
C {lab_pin.sym} 1990 640 0 0 {name=l106 sig_type=std_logic lab=ckb_p2}
C {lab_pin.sym} 2010 640 0 1 {name=l107 sig_type=std_logic lab=ckb_p2}
C {lab_pin.sym} 2030 640 0 1 {name=l108 sig_type=std_logic lab=ck_p2}
C {lab_pin.sym} 1980 760 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 760 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {phase_drv.sym} 1000 1400 0 0 {name=XDRV}
C {lab_pin.sym} 880 1140 0 0 {name=l112 sig_type=std_logic lab=RST}
C {lab_pin.sym} 880 1180 0 0 {name=l113 sig_type=std_logic lab=P1}
C {lab_pin.sym} 880 1220 0 0 {name=l114 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1120 1120 0 1 {name=l115 sig_type=std_logic lab=ck_x}
C {lab_pin.sym} 1120 1140 0 1 {name=l116 sig_type=std_logic lab=ckb_x}
C {lab_pin.sym} 1120 1180 0 1 {name=l117 sig_type=std_logic lab=ck_a2}
C {lab_pin.sym} 1120 1200 0 1 {name=l118 sig_type=std_logic lab=ckb_a2}
C {lab_pin.sym} 1120 1240 0 1 {name=l119 sig_type=std_logic lab=ck_rp2}
C {lab_pin.sym} 1120 1260 0 1 {name=l120 sig_type=std_logic lab=ckb_rp2}
C {lab_pin.sym} 1120 1300 0 1 {name=l121 sig_type=std_logic lab=ck_rp1}
C {lab_pin.sym} 1120 1320 0 1 {name=l122 sig_type=std_logic lab=ckb_rp1}
C {lab_pin.sym} 1120 1360 0 1 {name=l123 sig_type=std_logic lab=ck_r}
C {lab_pin.sym} 1120 1380 0 1 {name=l124 sig_type=std_logic lab=ckb_r}
C {lab_pin.sym} 1120 1420 0 1 {name=l125 sig_type=std_logic lab=ck_p1}
C {lab_pin.sym} 1120 1440 0 1 {name=l126 sig_type=std_logic lab=ckb_p1}
C {lab_pin.sym} 1120 1480 0 1 {name=l127 sig_type=std_logic lab=ck_p2}
C {lab_pin.sym} 1120 1500 0 1 {name=l128 sig_type=std_logic lab=ckb_p2}
C {lab_pin.sym} 1000 1080 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 1720 0 1 {name=l130 sig_type=std_logic lab=VSS}
