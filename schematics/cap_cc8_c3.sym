v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
L 4 60 40 80 40 {}
L 4 -60 -20 -80 -20 {}
L 4 -60 20 -80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=top dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=c1b dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=c2b dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=c3t dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=c3b dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
T {top} 5 -75 0 0 0.2 0.2 {}
T {c1b} -45 45 0 0 0.15 0.15 {}
T {c2b} 5 45 0 0 0.15 0.15 {}
T {VSS} 40 25 0 0 0.15 0.15 {}
T {c3t} -55 -30 0 0 0.15 0.15 {}
T {c3b} -55 10 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 65 -30 0 0 0.2 0.2 {}
T {C1 and C2 8 + 8 units of 12 x 12 um, C3 8 units in the ring, each its own m=1 cap_cmim, 12 dummies (schematics/cap_cc8_c3.spice)} -60 90 0 0 0.12 0.12 {}
