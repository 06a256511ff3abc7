* cap_cc4: common-centroid 4 + 4 unit cap_cmim array with a ring of 16 dummy units.
* Written apart from the layout (kascal/cells/cap_cc4.py); the top plate comes first on each line.
* Units 12 x 12 um; the dummies have both plates on VSS, the shield net.
* Each matched unit is its own m=1 instance: the kit's cap_cmim draws one mismatch an instance,
* scaled by its w and l and not by m (design review R9). LVS merges the parallel units.
.subckt cap_cc4 top c1b c2b VSS
XC1_1 top c1b cap_cmim w=12e-6 l=12e-6
XC1_2 top c1b cap_cmim w=12e-6 l=12e-6
XC1_3 top c1b cap_cmim w=12e-6 l=12e-6
XC1_4 top c1b cap_cmim w=12e-6 l=12e-6
XC2_1 top c2b cap_cmim w=12e-6 l=12e-6
XC2_2 top c2b cap_cmim w=12e-6 l=12e-6
XC2_3 top c2b cap_cmim w=12e-6 l=12e-6
XC2_4 top c2b cap_cmim w=12e-6 l=12e-6
XDUM VSS VSS cap_cmim w=12e-6 l=12e-6 m=16
.ends cap_cc4
