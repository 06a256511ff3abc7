v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -60 0 -80 {}
L 4 0 60 0 80 {}
B 5 97.5 -22.5 102.5 -17.5 {name=nbias dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vcas dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {nbias} 75 -28 0 1 0.2 0.2 {}
T {vcas} 75 12 0 1 0.2 0.2 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {@symname} -70 -10 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
