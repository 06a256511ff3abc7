v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP
w=\{wp\}
l=\{lg\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN
w=\{wn\}
l=\{lg\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=VSS}
N 20 -30 20 30 {lab=out}
N -20 -60 -20 60 {lab=in}
C {ipin.sym} -60 0 0 0 {name=p1 lab=in}
N -60 0 -20 0 {lab=in}
C {opin.sym} 80 0 0 0 {name=p2 lab=out}
N 20 0 80 0 {lab=out}
C {iopin.sym} -60 -120 0 1 {name=p3 lab=VDD}
C {iopin.sym} -60 120 0 1 {name=p4 lab=VSS}
