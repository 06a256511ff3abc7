v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sizes come from design/ota_miller.yaml; kascal.sizing.annotate writes them here, so edit the yaml, not this sheet.} -120 420 0 0 0.4 0.4 {}
T {MN2 is four MN1 with XR1 in its source: the loop then sets the current by XR1 and the 4:1 ratio, not by VDD.} -120 450 0 0 0.4 0.4 {}
T {The loop also rests at zero current: MS1 (weak, always on) lifts st, MS3 pulls n2 down, and MS2 turns MS3 off once nbias is up.} -120 480 0 0 0.4 0.4 {}
T {vcas is two stacked diodes above VSS, so M7 under the cascode M8 of ota_miller keeps its drain-source voltage.} -120 510 0 0 0.4 0.4 {}
N 0 -290 0 -360 {lab=VDD}
N 0 -260 20 -260 {lab=VDD}
N 20 -260 20 -360 {lab=VDD}
N -40 -260 -60 -260 {lab=VSS}
N 0 -230 0 -80 {lab=st}
N 0 -80 0 30 {lab=st}
N -40 60 -60 60 {lab=nbias}
N 0 90 0 360 {lab=VSS}
N 0 60 20 60 {lab=VSS}
N 20 60 20 360 {lab=VSS}
N 260 -290 260 -360 {lab=VDD}
N 260 -260 240 -260 {lab=VDD}
N 240 -260 240 -360 {lab=VDD}
N 560 -290 560 -360 {lab=VDD}
N 560 -260 580 -260 {lab=VDD}
N 580 -260 580 -360 {lab=VDD}
N 300 -260 340 -260 {lab=n2}
N 340 -260 520 -260 {lab=n2}
N 340 -260 340 -200 {lab=n2}
N 340 -200 260 -200 {lab=n2}
N 260 -230 260 -200 {lab=n2}
N 260 -200 260 -130 {lab=n2}
N 260 -130 260 30 {lab=n2}
N 300 60 480 60 {lab=nbias}
N 480 60 520 60 {lab=nbias}
N 480 60 480 0 {lab=nbias}
N 480 0 560 0 {lab=nbias}
N 560 -230 560 -30 {lab=nbias}
N 560 -30 560 0 {lab=nbias}
N 560 0 560 30 {lab=nbias}
N 560 90 560 360 {lab=VSS}
N 560 60 580 60 {lab=VSS}
N 580 60 580 360 {lab=VSS}
N 260 60 240 60 {lab=VSS}
N 240 60 240 360 {lab=VSS}
N 260 90 260 140 {lab=nr}
N 260 140 260 190 {lab=nr}
N 260 250 260 360 {lab=VSS}
N 420 -110 420 -130 {lab=n2}
N 420 -130 260 -130 {lab=n2}
N 420 -50 420 -30 {lab=nbias}
N 420 -30 560 -30 {lab=nbias}
N 380 -80 360 -80 {lab=st}
N 420 -80 440 -80 {lab=VSS}
N 440 -80 440 -140 {lab=VSS}
N 820 -290 820 -360 {lab=VDD}
N 820 -260 840 -260 {lab=VDD}
N 840 -260 840 -360 {lab=VDD}
N 780 -260 760 -260 {lab=n2}
N 820 -230 820 -20 {lab=vcas}
N 820 -20 820 0 {lab=vcas}
N 820 0 820 30 {lab=vcas}
N 780 60 780 0 {lab=vcas}
N 780 0 820 0 {lab=vcas}
N 820 60 840 60 {lab=VSS}
N 840 60 840 220 {lab=VSS}
N 820 90 820 150 {lab=dm}
N 820 150 820 190 {lab=dm}
N 780 220 780 150 {lab=dm}
N 780 150 820 150 {lab=dm}
N 820 250 820 360 {lab=VSS}
N 820 220 840 220 {lab=VSS}
N 840 220 840 360 {lab=VSS}
N 820 -20 960 -20 {lab=vcas}
N -120 -360 0 -360 {lab=VDD}
N 0 -360 20 -360 {lab=VDD}
N 20 -360 240 -360 {lab=VDD}
N 240 -360 260 -360 {lab=VDD}
N 260 -360 560 -360 {lab=VDD}
N 560 -360 580 -360 {lab=VDD}
N 580 -360 820 -360 {lab=VDD}
N 820 -360 840 -360 {lab=VDD}
N -120 360 0 360 {lab=VSS}
N 0 360 20 360 {lab=VSS}
N 20 360 240 360 {lab=VSS}
N 240 360 260 360 {lab=VSS}
N 260 360 560 360 {lab=VSS}
N 560 360 580 360 {lab=VSS}
N 580 360 820 360 {lab=VSS}
N 820 360 840 360 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 60 0 0 {name=MN1
w=3u
l=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 60 0 1 {name=MN2
w=3u
l=1.5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 -260 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -80 0 1 {name=l2 sig_type=std_logic lab=st}
C {lab_pin.sym} -60 60 0 0 {name=l3 sig_type=std_logic lab=nbias}
C {sg13g2_pr/rppd.sym} 260 220 0 0 {name=R1
w=0.5u
l=27u
m=1
b=0
model=rppd
body=VSS
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -260 0 1 {name=MP1
w=3u
l=1.5u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -260 0 0 {name=MP2
w=3u
l=1.5u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -260 0 0 {name=MP3
w=3u
l=1.5u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 -200 0 0 {name=l4 sig_type=std_logic lab=n2}
C {lab_pin.sym} 560 -30 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MD1
w=4.5u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 140 0 1 {name=l6 sig_type=std_logic lab=nr}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=MD2
w=4.5u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -80 0 0 {name=l7 sig_type=std_logic lab=st}
C {lab_pin.sym} 440 -140 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -260 0 0 {name=MS1
w=0.3u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 -260 0 0 {name=l9 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 60 0 0 {name=MS2
w=1u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -80 0 0 {name=MS3
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 150 0 1 {name=l10 sig_type=std_logic lab=dm}
C {opin.sym} 960 -20 0 0 {name=p1 lab=vcas}
C {opin.sym} 960 -80 0 0 {name=p2 lab=nbias}
C {iopin.sym} -120 -360 0 1 {name=p3 lab=VDD}
C {iopin.sym} -120 360 0 1 {name=p4 lab=VSS}
