* Written for tests/test_cap_units.py: a C1 unit with no m, a C2 unit with m=1 written out, and
* twenty dummies on one line (both plates on VSS).
.subckt arr top c1b c2b VSS
XC1_1 top c1b cap_cmim w=12e-6 l=12e-6
XC2_1 top c2b cap_cmim w=12e-6 l=12e-6 m=1
XDUM VSS VSS cap_cmim w=12e-6 l=12e-6 m=20
.ends arr
