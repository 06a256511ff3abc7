v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -30 -60 -30 -40 {}
L 4 -10 -60 -10 -40 {}
L 4 10 -60 10 -40 {}
L 4 30 -60 30 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=b dir=inout}
B 5 -32.5 -62.5 -27.5 -57.5 {name=clk dir=in}
B 5 -12.5 -62.5 -7.5 -57.5 {name=clkb dir=in}
B 5 7.5 -62.5 12.5 -57.5 {name=dn dir=in}
B 5 27.5 -62.5 32.5 -57.5 {name=dp dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=VDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {a} -75 -15 0 0 0.2 0.2 {}
T {b} 65 -15 0 0 0.2 0.2 {}
T {clk} -35 -35 0 0 0.15 0.15 {}
T {clkb} -15 -25 0 0 0.15 0.15 {}
T {dn} 5 -35 0 0 0.15 0.15 {}
T {dp} 25 -25 0 0 0.15 0.15 {}
T {VDD} -35 25 0 0 0.15 0.15 {}
T {VSS} 10 25 0 0 0.15 0.15 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} 65 10 0 0 0.2 0.2 {}
T {b faces the summing node: it carries the half-size dummies (gates dn, dp)} -60 65 0 0 0.12 0.12 {}
T {SPICE cell schematics/tg_4_10.spice, signed off in signoff/primitives.toml} -60 80 0 0 0.12 0.12 {}
