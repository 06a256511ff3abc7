v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 -100 120 {}
L 4 -100 -120 140 0 {}
L 4 -100 120 140 0 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 140 0 160 0 {}
L 4 -60 100 -60 140 {}
L 4 -20 80 -20 140 {}
L 4 20 -60 20 -140 {}
L 4 20 60 20 140 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=inn dir=in}
B 5 157.5 -2.5 162.5 2.5 {name=out dir=out}
B 5 -62.5 137.5 -57.5 142.5 {name=nbias dir=in}
B 5 -22.5 137.5 -17.5 142.5 {name=vcas dir=in}
B 5 17.5 -142.5 22.5 -137.5 {name=VDD dir=inout}
B 5 17.5 137.5 22.5 142.5 {name=VSS dir=inout}
T {+} -92 -52 0 0 0.3 0.3 {}
T {-} -90 28 0 0 0.3 0.3 {}
T {inp} -125 -55 0 1 0.2 0.2 {}
T {inn} -125 25 0 1 0.2 0.2 {}
T {out} 155 -15 0 0 0.2 0.2 {}
T {nbias} -65 145 1 0 0.2 0.2 {}
T {vcas} -25 145 1 0 0.2 0.2 {}
T {VDD} 25 -140 0 0 0.2 0.2 {}
T {VSS} 25 125 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 30 -60 0 0 0.2 0.2 {}
