* cap_cc8_c3: cap_cc8 with C3's eight units in eight of its twenty ring places.
* Written apart from the layout (kascal/cells/cap_cc8_c3.py); the top plate comes first on each line.
* C3 has its own plates (c3t, c3b); the twelve dummies left have both plates on VSS, the shield net.
* Each matched unit and each C3 unit is its own m=1 instance (design review R9).
.subckt cap_cc8_c3 top c1b c2b c3t c3b VSS
XC1_1 top c1b cap_cmim w=12e-6 l=12e-6
XC1_2 top c1b cap_cmim w=12e-6 l=12e-6
XC1_3 top c1b cap_cmim w=12e-6 l=12e-6
XC1_4 top c1b cap_cmim w=12e-6 l=12e-6
XC1_5 top c1b cap_cmim w=12e-6 l=12e-6
XC1_6 top c1b cap_cmim w=12e-6 l=12e-6
XC1_7 top c1b cap_cmim w=12e-6 l=12e-6
XC1_8 top c1b cap_cmim w=12e-6 l=12e-6
XC2_1 top c2b cap_cmim w=12e-6 l=12e-6
XC2_2 top c2b cap_cmim w=12e-6 l=12e-6
XC2_3 top c2b cap_cmim w=12e-6 l=12e-6
XC2_4 top c2b cap_cmim w=12e-6 l=12e-6
XC2_5 top c2b cap_cmim w=12e-6 l=12e-6
XC2_6 top c2b cap_cmim w=12e-6 l=12e-6
XC2_7 top c2b cap_cmim w=12e-6 l=12e-6
XC2_8 top c2b cap_cmim w=12e-6 l=12e-6
XC3_1 c3t c3b cap_cmim w=12e-6 l=12e-6
XC3_2 c3t c3b cap_cmim w=12e-6 l=12e-6
XC3_3 c3t c3b cap_cmim w=12e-6 l=12e-6
XC3_4 c3t c3b cap_cmim w=12e-6 l=12e-6
XC3_5 c3t c3b cap_cmim w=12e-6 l=12e-6
XC3_6 c3t c3b cap_cmim w=12e-6 l=12e-6
XC3_7 c3t c3b cap_cmim w=12e-6 l=12e-6
XC3_8 c3t c3b cap_cmim w=12e-6 l=12e-6
XDUM VSS VSS cap_cmim w=12e-6 l=12e-6 m=12
.ends cap_cc8_c3
