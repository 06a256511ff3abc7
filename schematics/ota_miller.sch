v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sizes come from design/ota_miller.yaml; kascal.sizing.annotate writes them here, so edit the yaml, not this sheet.} -160 500 0 0 0.4 0.4 {}
T {o1 is the high-impedance side of the mirror, so it drives M6; the diode side o1n sits at 1/gm3 and would give little gain.} -160 530 0 0 0.4 0.4 {}
T {CC is four cap_cmim units of m=1, not one m=4: the kit draws one mismatch per instance (kascal.checks.cap_units).} -160 560 0 0 0.4 0.4 {}
T {XRZ in series with CC moves the right-half-plane zero (gm6/CC) that a bare Miller capacitor would add.} -160 590 0 0 0.4 0.4 {}
T {M8 cascodes the M7 sink, so the sink's output resistance no longer sets the second-stage gain alone.} -160 620 0 0 0.4 0.4 {}
T {Pair bodies go to VSS, not to tail: the lv nmos shares the p-substrate, no isolated well is drawn.} -160 650 0 0 0.4 0.4 {}
N 80 -390 80 -440 {lab=VDD}
N 80 -360 60 -360 {lab=VDD}
N 60 -360 60 -440 {lab=VDD}
N 360 -390 360 -440 {lab=VDD}
N 360 -360 380 -360 {lab=VDD}
N 380 -360 380 -440 {lab=VDD}
N 120 -360 160 -360 {lab=o1n}
N 160 -360 320 -360 {lab=o1n}
N 160 -360 160 -300 {lab=o1n}
N 160 -300 80 -300 {lab=o1n}
N 80 -330 80 -300 {lab=o1n}
N 80 -300 80 -130 {lab=o1n}
N 360 -330 360 -260 {lab=o1}
N 360 -260 360 -130 {lab=o1}
N 80 -100 100 -100 {lab=VSS}
N 100 -100 100 -40 {lab=VSS}
N 360 -100 340 -100 {lab=VSS}
N 340 -100 340 -40 {lab=VSS}
N 80 -70 80 -20 {lab=tail}
N 80 -20 220 -20 {lab=tail}
N 220 -20 360 -20 {lab=tail}
N 360 -20 360 -70 {lab=tail}
N 220 -20 220 30 {lab=tail}
N 220 90 220 440 {lab=VSS}
N 220 60 240 60 {lab=VSS}
N 240 60 240 440 {lab=VSS}
N -160 -100 40 -100 {lab=inn}
N -160 60 180 60 {lab=nbias}
N 1120 -290 1120 -440 {lab=VDD}
N 1120 -260 1140 -260 {lab=VDD}
N 1140 -260 1140 -440 {lab=VDD}
N 360 -260 520 -260 {lab=o1}
N 520 -260 1080 -260 {lab=o1}
N 520 -260 520 -230 {lab=o1}
N 520 -170 520 -120 {lab=cz}
N 520 -120 680 -120 {lab=cz}
N 680 -120 840 -120 {lab=cz}
N 840 -120 1000 -120 {lab=cz}
N 520 -60 680 -60 {lab=out}
N 680 -60 840 -60 {lab=out}
N 840 -60 1000 -60 {lab=out}
N 1000 -60 1120 -60 {lab=out}
N 1120 -230 1120 -60 {lab=out}
N 1120 -60 1120 20 {lab=out}
N 1120 20 1120 130 {lab=out}
N 1120 20 1200 20 {lab=out}
N 1120 160 1140 160 {lab=VSS}
N 1140 160 1140 300 {lab=VSS}
N 1080 160 1040 160 {lab=vcas}
N 1120 190 1120 230 {lab=d7}
N 1120 230 1120 270 {lab=d7}
N 1080 300 1040 300 {lab=nbias}
N 1120 330 1120 440 {lab=VSS}
N 1120 300 1140 300 {lab=VSS}
N 1140 300 1140 440 {lab=VSS}
N -160 -440 60 -440 {lab=VDD}
N 60 -440 80 -440 {lab=VDD}
N 80 -440 360 -440 {lab=VDD}
N 360 -440 380 -440 {lab=VDD}
N 380 -440 1120 -440 {lab=VDD}
N 1120 -440 1140 -440 {lab=VDD}
N -160 440 220 440 {lab=VSS}
N 220 440 240 440 {lab=VSS}
N 240 440 1120 440 {lab=VSS}
N 1120 440 1140 440 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -100 0 0 {name=M1
w=6u
l=1.5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -100 0 1 {name=M2
w=6u
l=1.5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -300 0 0 {name=l1 sig_type=std_logic lab=o1n}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -360 0 1 {name=M3
w=5u
l=1.25u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -360 0 0 {name=M4
w=5u
l=1.25u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 -40 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -40 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -100 0 1 {name=l4 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 -20 0 1 {name=l5 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M5
w=3u
l=1.5u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} -160 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 440 0 1 {name=p2 lab=VSS}
C {ipin.sym} -160 -180 0 0 {name=p3 lab=inp}
C {ipin.sym} -160 -100 0 0 {name=p4 lab=inn}
C {ipin.sym} -160 60 0 0 {name=p5 lab=nbias}
C {ipin.sym} -160 140 0 0 {name=p6 lab=vcas}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -260 0 0 {name=M6
w=8u
l=0.3u
ng=1
m=11
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 -260 0 1 {name=l6 sig_type=std_logic lab=o1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=M7
w=3u
l=1.5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=M8
w=3u
l=0.5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 520 -200 0 0 {name=RZ
w=0.5u
l=17.5u
m=1
b=0
model=rppd
body=VSS
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 520 -90 0 0 {name=CC1
w=14.75u
l=14.75u
m=1
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 680 -90 0 0 {name=CC2
w=14.75u
l=14.75u
m=1
model=cap_cmim
spiceprefix=X
}
C {lab_pin.sym} 520 -120 0 0 {name=l7 sig_type=std_logic lab=cz}
C {sg13g2_pr/cap_cmim.sym} 840 -90 0 0 {name=CC3
w=14.75u
l=14.75u
m=1
model=cap_cmim
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1000 -90 0 0 {name=CC4
w=14.75u
l=14.75u
m=1
model=cap_cmim
spiceprefix=X
}
C {opin.sym} 1200 20 0 0 {name=p7 lab=out}
C {lab_pin.sym} 1040 160 0 0 {name=l8 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1120 230 0 0 {name=l9 sig_type=std_logic lab=d7}
C {lab_pin.sym} 1040 300 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=DUM
w=6u
l=1.5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 230 0 1 {name=l12 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 200 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {end dummies of the input pair (mos_pair): off, drain and source on tail} 520 260 0 0 0.3 0.3 {}
