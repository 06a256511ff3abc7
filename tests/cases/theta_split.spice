* The form of an R and C extracted block as signoff extract writes it: C2's bottom plate
* in pieces c2b, c2b__1 .. c2b__7 joined by wire resistors, x in two, parasitic C lines, flat
* cap_cmim units with l before w and a continuation line, for tests/test_theta.py.
.subckt mismatch_amp VIN VCM RST P1 P2 OUT HOLD VDD VSS
X1 x c1b cap_cmim l=12u w=12u
X2 x c1b cap_cmim l=12u w=12u
X3 x c1b cap_cmim l=12u w=12u
X4 x c1b cap_cmim l=12u w=12u
X5 x__1 c1b cap_cmim l=12u w=12u
X6 x__1 c1b cap_cmim l=12u w=12u
X7 x__1 c1b cap_cmim l=12u w=12u
X8 x__1 c1b cap_cmim l=12u w=12u
X9 x c2b cap_cmim l=12u w=12u
X10 x c2b__1 cap_cmim l=12u w=12u
X11 x c2b__2 cap_cmim l=12u w=12u
X12 x c2b__3 cap_cmim l=12u w=12u
X13 x__1 c2b__4 cap_cmim l=12u
+ w=12u
X14 x__1 c2b__5 cap_cmim l=12u w=12u
X15 x__1 c2b__6 cap_cmim l=12u w=12u
X16 x__1 c2b__7 cap_cmim l=12u w=12u
R1 x x__1 1.3
R2 c2b c2b__1 0.8
R3 c2b__1 c2b__2 0.8
R4 c2b__2 c2b__3 0.8
R5 c2b__3 c2b__4 0.8
R6 c2b__4 c2b__5 0.8
R7 c2b__5 c2b__6 0.8
R8 c2b__6 c2b__7 0.8
X17 vin c2b__3 p1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2
X18 VSS VSS cap_cmim l=12u w=12u m=20
C1 c2b__2 VSS 3.1e-15
C2 x c2b 0.4e-15
C3 c1b VSS 2.9e-15
.ends
