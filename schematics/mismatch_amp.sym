v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 0 -100 0 {}
L 4 -120 30 -100 30 {}
L 4 -120 60 -100 60 {}
L 4 100 -30 120 -30 {}
L 4 100 30 120 30 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VIN dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VCM dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=RST dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=P1 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=P2 dir=in}
B 5 117.5 -32.5 122.5 -27.5 {name=OUT dir=out}
B 5 117.5 27.5 122.5 32.5 {name=HOLD dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {VIN} -95 -70 0 0 0.2 0.2 {}
T {VCM} -95 -40 0 0 0.2 0.2 {}
T {RST} -95 -10 0 0 0.2 0.2 {}
T {P1} -95 20 0 0 0.2 0.2 {}
T {P2} -95 50 0 0 0.2 0.2 {}
T {OUT} 95 -40 0 1 0.2 0.2 {}
T {HOLD} 95 20 0 1 0.2 0.2 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.25 0.25 {}
T {@name} 60 -120 0 0 0.2 0.2 {}
