v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -300 -100 300 {}
L 4 100 -300 100 300 {}
L 4 -100 -300 100 -300 {}
L 4 -100 300 100 300 {}
L 4 -120 -260 -100 -260 {}
B 5 -122.5 -262.5 -117.5 -257.5 {name=RST dir=in}
T {RST} -95 -266 0 0 0.2 0.2 {}
L 4 -120 -220 -100 -220 {}
B 5 -122.5 -222.5 -117.5 -217.5 {name=P1 dir=in}
T {P1} -95 -226 0 0 0.2 0.2 {}
L 4 -120 -180 -100 -180 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=P2 dir=in}
T {P2} -95 -186 0 0 0.2 0.2 {}
L 4 100 -280 120 -280 {}
B 5 117.5 -282.5 122.5 -277.5 {name=ck_x dir=out}
T {ck_x} 95 -286 0 1 0.2 0.2 {}
L 4 100 -260 120 -260 {}
B 5 117.5 -262.5 122.5 -257.5 {name=ckb_x dir=out}
T {ckb_x} 95 -266 0 1 0.2 0.2 {}
L 4 100 -220 120 -220 {}
B 5 117.5 -222.5 122.5 -217.5 {name=ck_a2 dir=out}
T {ck_a2} 95 -226 0 1 0.2 0.2 {}
L 4 100 -200 120 -200 {}
B 5 117.5 -202.5 122.5 -197.5 {name=ckb_a2 dir=out}
T {ckb_a2} 95 -206 0 1 0.2 0.2 {}
L 4 100 -160 120 -160 {}
B 5 117.5 -162.5 122.5 -157.5 {name=ck_rp2 dir=out}
T {ck_rp2} 95 -166 0 1 0.2 0.2 {}
L 4 100 -140 120 -140 {}
B 5 117.5 -142.5 122.5 -137.5 {name=ckb_rp2 dir=out}
T {ckb_rp2} 95 -146 0 1 0.2 0.2 {}
L 4 100 -100 120 -100 {}
B 5 117.5 -102.5 122.5 -97.5 {name=ck_rp1 dir=out}
T {ck_rp1} 95 -106 0 1 0.2 0.2 {}
L 4 100 -80 120 -80 {}
B 5 117.5 -82.5 122.5 -77.5 {name=ckb_rp1 dir=out}
T {ckb_rp1} 95 -86 0 1 0.2 0.2 {}
L 4 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=ck_r dir=out}
T {ck_r} 95 -46 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=ckb_r dir=out}
T {ckb_r} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=ck_p1 dir=out}
T {ck_p1} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=ckb_p1 dir=out}
T {ckb_p1} 95 34 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=ck_p2 dir=out}
T {ck_p2} 95 74 0 1 0.2 0.2 {}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=ckb_p2 dir=out}
T {ckb_p2} 95 94 0 1 0.2 0.2 {}
L 4 0 -320 0 -300 {}
B 5 -2.5 -322.5 2.5 -317.5 {name=VDD dir=inout}
T {VDD} 5 -320 0 0 0.2 0.2 {}
L 4 0 300 0 320 {}
B 5 -2.5 317.5 2.5 322.5 {name=VSS dir=inout}
T {VSS} 5 305 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} -95 -320 0 0 0.2 0.2 {}
