v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_drv: both gate polarities of every transmission gate of the block, from the phases RST, P1, P2 (architecture 1.3). ck_* high closes a switch; ckb_* is its PMOS gate; dummies take the opposite polarity.} -400 3600 0 0 0.4 0.4 {}
T {Early pairs (X switch: RST|P2, A2's summing node: RST|P1) come straight from the inputs; the late pairs (plate switches) from inputs delayed by two L = 1 um inverters each, so that every early switch is off before a plate switch starts to move (rows drv_lead_x, drv_lead_a2).} -400 3630 0 0 0.4 0.4 {}
T {Each pair: c (high = closed) drives ck through two inverters (XA, XF) and ckb through an always-on transmission gate and one inverter (MN/MPT, XG). At an opening edge the ck path is a PMOS rise then an NMOS fall and the ckb path an NMOS-led fall then a PMOS rise, so an sf or fs corner slows both paths alike.} -400 3660 0 0 0.4 0.4 {}
T {That holds only while the first stage is as slow as the last: the pre-stages are sized down with the final stages (X: 1.1/2.2 um into tg_12_30, pre-stages 0.2/0.53 um); XA's PMOS width sets the mean skew, XF and XG the edge (100 to 300 ps on ck_x, doc/tgate.md).} -400 3690 0 0 0.4 0.4 {}
T {XK/XL: weak cross-coupled inverters between ck and ckb; they pull the later of the two towards the earlier and keep the pair complementary.} -400 3720 0 0 0.4 0.4 {}
T {ckb's last stage carries the larger PMOS (2.5 x ck's NMOS) because its opening edge is a PMOS rise into the heavier load (30 um PMOS main + 6 um NMOS dummy against 12 um NMOS + 15 um PMOS dummy).} -400 3750 0 0 0.4 0.4 {}
T {RST|P1 drops for the 50 ns gap between RST and P1: A2's unity-gain switch and C3's OUT switch open and close again. Harmless: A2 samples again through the whole of P1, and C3 is written again from OUT.} -400 3780 0 0 0.4 0.4 {}
T {Static current: none; every stage is a CMOS inverter, NOR2 or on-TG between rails. Sizes are the run of doc/phase_drv.md.} -400 3810 0 0 0.4 0.4 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=RST}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=P1}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=P2}
C {opin.sym} 2600 -480 0 0 {name=p4 lab=ck_x}
C {opin.sym} 2600 -440 0 0 {name=p5 lab=ckb_x}
C {opin.sym} 2600 -400 0 0 {name=p6 lab=ck_a2}
C {opin.sym} 2600 -360 0 0 {name=p7 lab=ckb_a2}
C {opin.sym} 2600 -320 0 0 {name=p8 lab=ck_rp2}
C {opin.sym} 2600 -280 0 0 {name=p9 lab=ckb_rp2}
C {opin.sym} 2600 -240 0 0 {name=p10 lab=ck_rp1}
C {opin.sym} 2600 -200 0 0 {name=p11 lab=ckb_rp1}
C {opin.sym} 2600 -160 0 0 {name=p12 lab=ck_r}
C {opin.sym} 2600 -120 0 0 {name=p13 lab=ckb_r}
C {opin.sym} 2600 -80 0 0 {name=p14 lab=ck_p1}
C {opin.sym} 2600 -40 0 0 {name=p15 lab=ckb_p1}
C {opin.sym} 2600 0 0 0 {name=p16 lab=ck_p2}
C {opin.sym} 2600 40 0 0 {name=p17 lab=ckb_p2}
C {iopin.sym} -400 80 0 1 {name=p18 lab=VDD}
C {iopin.sym} -400 120 0 1 {name=p19 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MPXA
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -190 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -160 0 0 {name=l2 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=mX}
C {lab_pin.sym} 20 -160 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPXB
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -110 0 1 {name=l5 sig_type=std_logic lab=mX}
C {lab_pin.sym} -20 -80 0 0 {name=l6 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 -50 0 1 {name=l7 sig_type=std_logic lab=sx}
C {lab_pin.sym} 20 -80 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNXA
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -10 0 1 {name=l9 sig_type=std_logic lab=sx}
C {lab_pin.sym} -20 20 0 0 {name=l10 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 50 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 20 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 20 0 0 {name=MNXB
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 -10 0 1 {name=l13 sig_type=std_logic lab=sx}
C {lab_pin.sym} 100 20 0 0 {name=l14 sig_type=std_logic lab=P2}
C {lab_pin.sym} 140 50 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 20 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {inverter.sym} 300 0 0 0 {name=XCX wn=0.4u wp=0.8u lg=0.13u}
C {lab_pin.sym} 260 0 0 0 {name=l17 sig_type=std_logic lab=sx}
C {lab_pin.sym} 340 0 0 1 {name=l18 sig_type=std_logic lab=cx}
C {lab_pin.sym} 300 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {inverter.sym} 500 0 0 0 {name=XAx wn=0.2u wp=0.53u lg=0.13u}
C {lab_pin.sym} 460 0 0 0 {name=l21 sig_type=std_logic lab=cx}
C {lab_pin.sym} 540 0 0 1 {name=l22 sig_type=std_logic lab=a_x}
C {lab_pin.sym} 500 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 30 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {inverter.sym} 660 0 0 0 {name=XFx wn=1.1u wp=2.2u lg=0.13u}
C {lab_pin.sym} 620 0 0 0 {name=l25 sig_type=std_logic lab=a_x}
C {lab_pin.sym} 700 0 0 1 {name=l26 sig_type=std_logic lab=ck_x}
C {lab_pin.sym} 660 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 30 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=MNxT
w=0.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 90 0 1 {name=l29 sig_type=std_logic lab=cx}
C {lab_pin.sym} 480 120 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 150 0 1 {name=l31 sig_type=std_logic lab=b_x}
C {lab_pin.sym} 520 120 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 120 0 0 {name=MPxT
w=0.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 90 0 1 {name=l33 sig_type=std_logic lab=b_x}
C {lab_pin.sym} 600 120 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 150 0 1 {name=l35 sig_type=std_logic lab=cx}
C {lab_pin.sym} 640 120 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {inverter.sym} 820 120 0 0 {name=XGx wn=0.55u wp=2.75u lg=0.13u}
C {lab_pin.sym} 780 120 0 0 {name=l37 sig_type=std_logic lab=b_x}
C {lab_pin.sym} 860 120 0 1 {name=l38 sig_type=std_logic lab=ckb_x}
C {lab_pin.sym} 820 90 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 150 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {inverter.sym} 820 -100 0 0 {name=XKx wn=0.16u wp=0.33u lg=0.13u}
C {lab_pin.sym} 780 -100 0 0 {name=l41 sig_type=std_logic lab=ck_x}
C {lab_pin.sym} 860 -100 0 1 {name=l42 sig_type=std_logic lab=ckb_x}
C {lab_pin.sym} 820 -130 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -70 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {inverter.sym} 980 -100 0 0 {name=XLx wn=0.16u wp=0.33u lg=0.13u}
C {lab_pin.sym} 940 -100 0 0 {name=l45 sig_type=std_logic lab=ckb_x}
C {lab_pin.sym} 1020 -100 0 1 {name=l46 sig_type=std_logic lab=ck_x}
C {lab_pin.sym} 980 -130 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -70 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=MPAA
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 310 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 340 0 0 {name=l50 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 370 0 1 {name=l51 sig_type=std_logic lab=mA}
C {lab_pin.sym} 20 340 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=MPAB
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 390 0 1 {name=l53 sig_type=std_logic lab=mA}
C {lab_pin.sym} -20 420 0 0 {name=l54 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 450 0 1 {name=l55 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 420 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNAA
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l57 sig_type=std_logic lab=sa}
C {lab_pin.sym} -20 520 0 0 {name=l58 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 550 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 520 0 0 {name=MNAB
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 490 0 1 {name=l61 sig_type=std_logic lab=sa}
C {lab_pin.sym} 100 520 0 0 {name=l62 sig_type=std_logic lab=P1}
C {lab_pin.sym} 140 550 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 520 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {inverter.sym} 300 500 0 0 {name=XCA wn=1u wp=2u lg=0.13u}
C {lab_pin.sym} 260 500 0 0 {name=l65 sig_type=std_logic lab=sa}
C {lab_pin.sym} 340 500 0 1 {name=l66 sig_type=std_logic lab=ca}
C {lab_pin.sym} 300 470 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 530 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {inverter.sym} 500 500 0 0 {name=XAa2 wn=0.5u wp=1.4u lg=0.13u}
C {lab_pin.sym} 460 500 0 0 {name=l69 sig_type=std_logic lab=ca}
C {lab_pin.sym} 540 500 0 1 {name=l70 sig_type=std_logic lab=a_a2}
C {lab_pin.sym} 500 470 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 530 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {inverter.sym} 660 500 0 0 {name=XFa2 wn=1u wp=2u lg=0.13u}
C {lab_pin.sym} 620 500 0 0 {name=l73 sig_type=std_logic lab=a_a2}
C {lab_pin.sym} 700 500 0 1 {name=l74 sig_type=std_logic lab=ck_a2}
C {lab_pin.sym} 660 470 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 530 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 620 0 0 {name=MNa2T
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 590 0 1 {name=l77 sig_type=std_logic lab=ca}
C {lab_pin.sym} 480 620 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 650 0 1 {name=l79 sig_type=std_logic lab=b_a2}
C {lab_pin.sym} 520 620 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 620 0 0 {name=MPa2T
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 590 0 1 {name=l81 sig_type=std_logic lab=b_a2}
C {lab_pin.sym} 600 620 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 650 0 1 {name=l83 sig_type=std_logic lab=ca}
C {lab_pin.sym} 640 620 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {inverter.sym} 820 620 0 0 {name=XGa2 wn=0.5u wp=2.5u lg=0.13u}
C {lab_pin.sym} 780 620 0 0 {name=l85 sig_type=std_logic lab=b_a2}
C {lab_pin.sym} 860 620 0 1 {name=l86 sig_type=std_logic lab=ckb_a2}
C {lab_pin.sym} 820 590 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 650 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {inverter.sym} 820 400 0 0 {name=XKa2 wn=0.15u wp=0.3u lg=0.13u}
C {lab_pin.sym} 780 400 0 0 {name=l89 sig_type=std_logic lab=ck_a2}
C {lab_pin.sym} 860 400 0 1 {name=l90 sig_type=std_logic lab=ckb_a2}
C {lab_pin.sym} 820 370 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 430 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {inverter.sym} 980 400 0 0 {name=XLa2 wn=0.15u wp=0.3u lg=0.13u}
C {lab_pin.sym} 940 400 0 0 {name=l93 sig_type=std_logic lab=ckb_a2}
C {lab_pin.sym} 1020 400 0 1 {name=l94 sig_type=std_logic lab=ck_a2}
C {lab_pin.sym} 980 370 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 430 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {inverter.sym} -300 1000 0 0 {name=XD01 wn=0.3u wp=0.6u lg=1u}
C {lab_pin.sym} -340 1000 0 0 {name=l97 sig_type=std_logic lab=RST}
C {lab_pin.sym} -260 1000 0 1 {name=l98 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} -300 970 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 1030 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {inverter.sym} -140 1000 0 0 {name=XD02 wn=0.3u wp=0.6u lg=1u}
C {lab_pin.sym} -180 1000 0 0 {name=l101 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} -100 1000 0 1 {name=l102 sig_type=std_logic lab=rst_d}
C {lab_pin.sym} -140 970 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 1030 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {inverter.sym} -300 1100 0 0 {name=XD11 wn=0.3u wp=0.6u lg=1u}
C {lab_pin.sym} -340 1100 0 0 {name=l105 sig_type=std_logic lab=P1}
C {lab_pin.sym} -260 1100 0 1 {name=l106 sig_type=std_logic lab=p1_n}
C {lab_pin.sym} -300 1070 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 1130 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {inverter.sym} -140 1100 0 0 {name=XD12 wn=0.3u wp=0.6u lg=1u}
C {lab_pin.sym} -180 1100 0 0 {name=l109 sig_type=std_logic lab=p1_n}
C {lab_pin.sym} -100 1100 0 1 {name=l110 sig_type=std_logic lab=p1_d}
C {lab_pin.sym} -140 1070 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 1130 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {inverter.sym} -300 1200 0 0 {name=XD21 wn=0.3u wp=0.6u lg=1u}
C {lab_pin.sym} -340 1200 0 0 {name=l113 sig_type=std_logic lab=P2}
C {lab_pin.sym} -260 1200 0 1 {name=l114 sig_type=std_logic lab=p2_n}
C {lab_pin.sym} -300 1170 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 1230 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {inverter.sym} -140 1200 0 0 {name=XD22 wn=0.3u wp=0.6u lg=1u}
C {lab_pin.sym} -180 1200 0 0 {name=l117 sig_type=std_logic lab=p2_n}
C {lab_pin.sym} -100 1200 0 1 {name=l118 sig_type=std_logic lab=p2_d}
C {lab_pin.sym} -140 1170 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 1230 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1340 0 0 {name=MPRP2A
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1310 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1340 0 0 {name=l122 sig_type=std_logic lab=rst_d}
C {lab_pin.sym} 20 1370 0 1 {name=l123 sig_type=std_logic lab=mRP2}
C {lab_pin.sym} 20 1340 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1420 0 0 {name=MPRP2B
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1390 0 1 {name=l125 sig_type=std_logic lab=mRP2}
C {lab_pin.sym} -20 1420 0 0 {name=l126 sig_type=std_logic lab=p2_d}
C {lab_pin.sym} 20 1450 0 1 {name=l127 sig_type=std_logic lab=srp2}
C {lab_pin.sym} 20 1420 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=MNRP2A
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1490 0 1 {name=l129 sig_type=std_logic lab=srp2}
C {lab_pin.sym} -20 1520 0 0 {name=l130 sig_type=std_logic lab=rst_d}
C {lab_pin.sym} 20 1550 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1520 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1520 0 0 {name=MNRP2B
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 1490 0 1 {name=l133 sig_type=std_logic lab=srp2}
C {lab_pin.sym} 100 1520 0 0 {name=l134 sig_type=std_logic lab=p2_d}
C {lab_pin.sym} 140 1550 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1520 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {inverter.sym} 300 1500 0 0 {name=XCRP2 wn=1u wp=2u lg=0.13u}
C {lab_pin.sym} 260 1500 0 0 {name=l137 sig_type=std_logic lab=srp2}
C {lab_pin.sym} 340 1500 0 1 {name=l138 sig_type=std_logic lab=crp2}
C {lab_pin.sym} 300 1470 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1530 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {inverter.sym} 500 1500 0 0 {name=XArp2 wn=0.5u wp=1.4u lg=0.13u}
C {lab_pin.sym} 460 1500 0 0 {name=l141 sig_type=std_logic lab=crp2}
C {lab_pin.sym} 540 1500 0 1 {name=l142 sig_type=std_logic lab=a_rp2}
C {lab_pin.sym} 500 1470 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1530 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {inverter.sym} 660 1500 0 0 {name=XFrp2 wn=1u wp=2u lg=0.13u}
C {lab_pin.sym} 620 1500 0 0 {name=l145 sig_type=std_logic lab=a_rp2}
C {lab_pin.sym} 700 1500 0 1 {name=l146 sig_type=std_logic lab=ck_rp2}
C {lab_pin.sym} 660 1470 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 1530 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1620 0 0 {name=MNrp2T
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1590 0 1 {name=l149 sig_type=std_logic lab=crp2}
C {lab_pin.sym} 480 1620 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1650 0 1 {name=l151 sig_type=std_logic lab=b_rp2}
C {lab_pin.sym} 520 1620 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1620 0 0 {name=MPrp2T
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 1590 0 1 {name=l153 sig_type=std_logic lab=b_rp2}
C {lab_pin.sym} 600 1620 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1650 0 1 {name=l155 sig_type=std_logic lab=crp2}
C {lab_pin.sym} 640 1620 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {inverter.sym} 820 1620 0 0 {name=XGrp2 wn=0.5u wp=2.5u lg=0.13u}
C {lab_pin.sym} 780 1620 0 0 {name=l157 sig_type=std_logic lab=b_rp2}
C {lab_pin.sym} 860 1620 0 1 {name=l158 sig_type=std_logic lab=ckb_rp2}
C {lab_pin.sym} 820 1590 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1650 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {inverter.sym} 820 1400 0 0 {name=XKrp2 wn=0.15u wp=0.3u lg=0.13u}
C {lab_pin.sym} 780 1400 0 0 {name=l161 sig_type=std_logic lab=ck_rp2}
C {lab_pin.sym} 860 1400 0 1 {name=l162 sig_type=std_logic lab=ckb_rp2}
C {lab_pin.sym} 820 1370 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1430 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {inverter.sym} 980 1400 0 0 {name=XLrp2 wn=0.15u wp=0.3u lg=0.13u}
C {lab_pin.sym} 940 1400 0 0 {name=l165 sig_type=std_logic lab=ckb_rp2}
C {lab_pin.sym} 1020 1400 0 1 {name=l166 sig_type=std_logic lab=ck_rp2}
C {lab_pin.sym} 980 1370 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1430 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1840 0 0 {name=MPRP1A
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1810 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1840 0 0 {name=l170 sig_type=std_logic lab=rst_d}
C {lab_pin.sym} 20 1870 0 1 {name=l171 sig_type=std_logic lab=mRP1}
C {lab_pin.sym} 20 1840 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MPRP1B
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1890 0 1 {name=l173 sig_type=std_logic lab=mRP1}
C {lab_pin.sym} -20 1920 0 0 {name=l174 sig_type=std_logic lab=p1_d}
C {lab_pin.sym} 20 1950 0 1 {name=l175 sig_type=std_logic lab=srp1}
C {lab_pin.sym} 20 1920 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2020 0 0 {name=MNRP1A
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1990 0 1 {name=l177 sig_type=std_logic lab=srp1}
C {lab_pin.sym} -20 2020 0 0 {name=l178 sig_type=std_logic lab=rst_d}
C {lab_pin.sym} 20 2050 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2020 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 2020 0 0 {name=MNRP1B
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 1990 0 1 {name=l181 sig_type=std_logic lab=srp1}
C {lab_pin.sym} 100 2020 0 0 {name=l182 sig_type=std_logic lab=p1_d}
C {lab_pin.sym} 140 2050 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2020 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {inverter.sym} 300 2000 0 0 {name=XCRP1 wn=1u wp=2u lg=0.13u}
C {lab_pin.sym} 260 2000 0 0 {name=l185 sig_type=std_logic lab=srp1}
C {lab_pin.sym} 340 2000 0 1 {name=l186 sig_type=std_logic lab=crp1}
C {lab_pin.sym} 300 1970 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 2030 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {inverter.sym} 500 2000 0 0 {name=XArp1 wn=0.5u wp=1.4u lg=0.13u}
C {lab_pin.sym} 460 2000 0 0 {name=l189 sig_type=std_logic lab=crp1}
C {lab_pin.sym} 540 2000 0 1 {name=l190 sig_type=std_logic lab=a_rp1}
C {lab_pin.sym} 500 1970 0 0 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 2030 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {inverter.sym} 660 2000 0 0 {name=XFrp1 wn=1u wp=2u lg=0.13u}
C {lab_pin.sym} 620 2000 0 0 {name=l193 sig_type=std_logic lab=a_rp1}
C {lab_pin.sym} 700 2000 0 1 {name=l194 sig_type=std_logic lab=ck_rp1}
C {lab_pin.sym} 660 1970 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 2030 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2120 0 0 {name=MNrp1T
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 2090 0 1 {name=l197 sig_type=std_logic lab=crp1}
C {lab_pin.sym} 480 2120 0 0 {name=l198 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 2150 0 1 {name=l199 sig_type=std_logic lab=b_rp1}
C {lab_pin.sym} 520 2120 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2120 0 0 {name=MPrp1T
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 2090 0 1 {name=l201 sig_type=std_logic lab=b_rp1}
C {lab_pin.sym} 600 2120 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2150 0 1 {name=l203 sig_type=std_logic lab=crp1}
C {lab_pin.sym} 640 2120 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {inverter.sym} 820 2120 0 0 {name=XGrp1 wn=0.5u wp=2.5u lg=0.13u}
C {lab_pin.sym} 780 2120 0 0 {name=l205 sig_type=std_logic lab=b_rp1}
C {lab_pin.sym} 860 2120 0 1 {name=l206 sig_type=std_logic lab=ckb_rp1}
C {lab_pin.sym} 820 2090 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2150 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {inverter.sym} 820 1900 0 0 {name=XKrp1 wn=0.15u wp=0.3u lg=0.13u}
C {lab_pin.sym} 780 1900 0 0 {name=l209 sig_type=std_logic lab=ck_rp1}
C {lab_pin.sym} 860 1900 0 1 {name=l210 sig_type=std_logic lab=ckb_rp1}
C {lab_pin.sym} 820 1870 0 0 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1930 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {inverter.sym} 980 1900 0 0 {name=XLrp1 wn=0.15u wp=0.3u lg=0.13u}
C {lab_pin.sym} 940 1900 0 0 {name=l213 sig_type=std_logic lab=ckb_rp1}
C {lab_pin.sym} 1020 1900 0 1 {name=l214 sig_type=std_logic lab=ck_rp1}
C {lab_pin.sym} 980 1870 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1930 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {inverter.sym} 140 2500 0 0 {name=XSR wn=1u wp=2u lg=0.13u}
C {lab_pin.sym} 100 2500 0 0 {name=l217 sig_type=std_logic lab=rst_d}
C {lab_pin.sym} 180 2500 0 1 {name=l218 sig_type=std_logic lab=sr}
C {lab_pin.sym} 140 2470 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 2530 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {inverter.sym} 300 2500 0 0 {name=XCR wn=1u wp=2u lg=0.13u}
C {lab_pin.sym} 260 2500 0 0 {name=l221 sig_type=std_logic lab=sr}
C {lab_pin.sym} 340 2500 0 1 {name=l222 sig_type=std_logic lab=cr}
C {lab_pin.sym} 300 2470 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 2530 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {inverter.sym} 500 2500 0 0 {name=XAr wn=0.5u wp=1.4u lg=0.13u}
C {lab_pin.sym} 460 2500 0 0 {name=l225 sig_type=std_logic lab=cr}
C {lab_pin.sym} 540 2500 0 1 {name=l226 sig_type=std_logic lab=a_r}
C {lab_pin.sym} 500 2470 0 0 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 2530 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {inverter.sym} 660 2500 0 0 {name=XFr wn=1u wp=2u lg=0.13u}
C {lab_pin.sym} 620 2500 0 0 {name=l229 sig_type=std_logic lab=a_r}
C {lab_pin.sym} 700 2500 0 1 {name=l230 sig_type=std_logic lab=ck_r}
C {lab_pin.sym} 660 2470 0 0 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 2530 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2620 0 0 {name=MNrT
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 2590 0 1 {name=l233 sig_type=std_logic lab=cr}
C {lab_pin.sym} 480 2620 0 0 {name=l234 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 2650 0 1 {name=l235 sig_type=std_logic lab=b_r}
C {lab_pin.sym} 520 2620 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2620 0 0 {name=MPrT
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 2590 0 1 {name=l237 sig_type=std_logic lab=b_r}
C {lab_pin.sym} 600 2620 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2650 0 1 {name=l239 sig_type=std_logic lab=cr}
C {lab_pin.sym} 640 2620 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {inverter.sym} 820 2620 0 0 {name=XGr wn=0.5u wp=2.5u lg=0.13u}
C {lab_pin.sym} 780 2620 0 0 {name=l241 sig_type=std_logic lab=b_r}
C {lab_pin.sym} 860 2620 0 1 {name=l242 sig_type=std_logic lab=ckb_r}
C {lab_pin.sym} 820 2590 0 0 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2650 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {inverter.sym} 820 2400 0 0 {name=XKr wn=0.15u wp=0.3u lg=0.13u}
C {lab_pin.sym} 780 2400 0 0 {name=l245 sig_type=std_logic lab=ck_r}
C {lab_pin.sym} 860 2400 0 1 {name=l246 sig_type=std_logic lab=ckb_r}
C {lab_pin.sym} 820 2370 0 0 {name=l247 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2430 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {inverter.sym} 980 2400 0 0 {name=XLr wn=0.15u wp=0.3u lg=0.13u}
C {lab_pin.sym} 940 2400 0 0 {name=l249 sig_type=std_logic lab=ckb_r}
C {lab_pin.sym} 1020 2400 0 1 {name=l250 sig_type=std_logic lab=ck_r}
C {lab_pin.sym} 980 2370 0 0 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 2430 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {inverter.sym} 140 2900 0 0 {name=XSP1 wn=1u wp=2u lg=0.13u}
C {lab_pin.sym} 100 2900 0 0 {name=l253 sig_type=std_logic lab=p1_d}
C {lab_pin.sym} 180 2900 0 1 {name=l254 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 140 2870 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 2930 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {inverter.sym} 300 2900 0 0 {name=XCP1 wn=2u wp=4u lg=0.13u}
C {lab_pin.sym} 260 2900 0 0 {name=l257 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 340 2900 0 1 {name=l258 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 300 2870 0 0 {name=l259 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 2930 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {inverter.sym} 500 2900 0 0 {name=XAp1 wn=1u wp=2.8u lg=0.13u}
C {lab_pin.sym} 460 2900 0 0 {name=l261 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 540 2900 0 1 {name=l262 sig_type=std_logic lab=a_p1}
C {lab_pin.sym} 500 2870 0 0 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 2930 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {inverter.sym} 660 2900 0 0 {name=XFp1 wn=2u wp=4u lg=0.13u}
C {lab_pin.sym} 620 2900 0 0 {name=l265 sig_type=std_logic lab=a_p1}
C {lab_pin.sym} 700 2900 0 1 {name=l266 sig_type=std_logic lab=ck_p1}
C {lab_pin.sym} 660 2870 0 0 {name=l267 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 2930 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3020 0 0 {name=MNp1T
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 2990 0 1 {name=l269 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 480 3020 0 0 {name=l270 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 3050 0 1 {name=l271 sig_type=std_logic lab=b_p1}
C {lab_pin.sym} 520 3020 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3020 0 0 {name=MPp1T
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 2990 0 1 {name=l273 sig_type=std_logic lab=b_p1}
C {lab_pin.sym} 600 3020 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 3050 0 1 {name=l275 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 640 3020 0 1 {name=l276 sig_type=std_logic lab=VDD}
C {inverter.sym} 820 3020 0 0 {name=XGp1 wn=1u wp=5u lg=0.13u}
C {lab_pin.sym} 780 3020 0 0 {name=l277 sig_type=std_logic lab=b_p1}
C {lab_pin.sym} 860 3020 0 1 {name=l278 sig_type=std_logic lab=ckb_p1}
C {lab_pin.sym} 820 2990 0 0 {name=l279 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3050 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {inverter.sym} 820 2800 0 0 {name=XKp1 wn=0.3u wp=0.6u lg=0.13u}
C {lab_pin.sym} 780 2800 0 0 {name=l281 sig_type=std_logic lab=ck_p1}
C {lab_pin.sym} 860 2800 0 1 {name=l282 sig_type=std_logic lab=ckb_p1}
C {lab_pin.sym} 820 2770 0 0 {name=l283 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2830 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {inverter.sym} 980 2800 0 0 {name=XLp1 wn=0.3u wp=0.6u lg=0.13u}
C {lab_pin.sym} 940 2800 0 0 {name=l285 sig_type=std_logic lab=ckb_p1}
C {lab_pin.sym} 1020 2800 0 1 {name=l286 sig_type=std_logic lab=ck_p1}
C {lab_pin.sym} 980 2770 0 0 {name=l287 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 2830 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {inverter.sym} 140 3300 0 0 {name=XSP2 wn=1u wp=2u lg=0.13u}
C {lab_pin.sym} 100 3300 0 0 {name=l289 sig_type=std_logic lab=p2_d}
C {lab_pin.sym} 180 3300 0 1 {name=l290 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 140 3270 0 0 {name=l291 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 3330 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {inverter.sym} 300 3300 0 0 {name=XCP2 wn=2u wp=4u lg=0.13u}
C {lab_pin.sym} 260 3300 0 0 {name=l293 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 340 3300 0 1 {name=l294 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 300 3270 0 0 {name=l295 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 3330 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {inverter.sym} 500 3300 0 0 {name=XAp2 wn=1u wp=2.8u lg=0.13u}
C {lab_pin.sym} 460 3300 0 0 {name=l297 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 540 3300 0 1 {name=l298 sig_type=std_logic lab=a_p2}
C {lab_pin.sym} 500 3270 0 0 {name=l299 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 3330 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {inverter.sym} 660 3300 0 0 {name=XFp2 wn=2u wp=4u lg=0.13u}
C {lab_pin.sym} 620 3300 0 0 {name=l301 sig_type=std_logic lab=a_p2}
C {lab_pin.sym} 700 3300 0 1 {name=l302 sig_type=std_logic lab=ck_p2}
C {lab_pin.sym} 660 3270 0 0 {name=l303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 3330 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3420 0 0 {name=MNp2T
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 3390 0 1 {name=l305 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 480 3420 0 0 {name=l306 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 3450 0 1 {name=l307 sig_type=std_logic lab=b_p2}
C {lab_pin.sym} 520 3420 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3420 0 0 {name=MPp2T
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 3390 0 1 {name=l309 sig_type=std_logic lab=b_p2}
C {lab_pin.sym} 600 3420 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 3450 0 1 {name=l311 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 640 3420 0 1 {name=l312 sig_type=std_logic lab=VDD}
C {inverter.sym} 820 3420 0 0 {name=XGp2 wn=1u wp=5u lg=0.13u}
C {lab_pin.sym} 780 3420 0 0 {name=l313 sig_type=std_logic lab=b_p2}
C {lab_pin.sym} 860 3420 0 1 {name=l314 sig_type=std_logic lab=ckb_p2}
C {lab_pin.sym} 820 3390 0 0 {name=l315 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3450 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {inverter.sym} 820 3200 0 0 {name=XKp2 wn=0.3u wp=0.6u lg=0.13u}
C {lab_pin.sym} 780 3200 0 0 {name=l317 sig_type=std_logic lab=ck_p2}
C {lab_pin.sym} 860 3200 0 1 {name=l318 sig_type=std_logic lab=ckb_p2}
C {lab_pin.sym} 820 3170 0 0 {name=l319 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3230 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {inverter.sym} 980 3200 0 0 {name=XLp2 wn=0.3u wp=0.6u lg=0.13u}
C {lab_pin.sym} 940 3200 0 0 {name=l321 sig_type=std_logic lab=ckb_p2}
C {lab_pin.sym} 1020 3200 0 1 {name=l322 sig_type=std_logic lab=ck_p2}
C {lab_pin.sym} 980 3170 0 0 {name=l323 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 3230 0 0 {name=l324 sig_type=std_logic lab=VSS}
