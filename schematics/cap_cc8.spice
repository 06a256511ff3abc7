* cap_cc8: common-centroid 8 + 8 unit cap_cmim array with a ring of 20 dummy units.
* Written apart from the layout (kascal/cells/cap_cc8.py); the top plate comes first on each line.
* Units 12 x 12 um; the dummies have both plates on VSS, the shield net.
.subckt cap_cc8 top c1b c2b VSS
XC1 top c1b cap_cmim w=12e-6 l=12e-6 m=8
XC2 top c2b cap_cmim w=12e-6 l=12e-6 m=8
XDUM VSS VSS cap_cmim w=12e-6 l=12e-6 m=20
.ends cap_cc8
