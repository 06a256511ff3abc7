* Written for tests/test_extracted.py in the form of an R and C extracted netlist: cz in three pieces, out in two,
* one rppd; Cc (X1, X2) is two 14 x 14 um cap_cmim units between cz and out.
.subckt ota cz out VSS
X1 cz__a1 out cap_cmim l=14u w=14u
X2 out__b2 cz cap_cmim l=14u
+ w=14u
R1 cz cz__a1 2.5
R2 cz__a1 cz__a2 1.5
R3 out out__b2 0.7
X3 o1 cz__a2 VSS rppd l=10.5u w=0.5u
C1 cz__a2 out__b2 2.0e-15
C2 out cz 1.0e-15
C3 cz VSS 5.0e-15
C4 o1 out 3.0e-15
.ends
