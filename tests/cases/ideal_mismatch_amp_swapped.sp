* The ideal block of ideal_mismatch_amp.sp with C1 and C2 exchanged (C1 = theta x C2): it computes
* dV_k for 1/theta, the wrong sense, so tests/test_ideal_bench.py must see it fail the closed form.
* The check that passes the right block has to fail this one, or it checks nothing.
.subckt mismatch_amp VIN VCM RST P1 P2 OUT HOLD VDD VSS theta=1
.param c1 = 1.7434p
EA1 OUT VSS VCM X 1e6
C1 X C1B {theta*c1}
C2 X C2B {c1}
Baz az VSS v = max(v(RST,VSS), v(P2,VSS))
Ba2 a2 VSS v = max(v(RST,VSS), v(P1,VSS))
Sx OUT X az VSS swm
S1a VIN C1B az VSS swm
S1b OUT C1B P1 VSS swm
S2a VCM C2B RST VSS swm
S2b VIN C2B P1 VSS swm
S2c HOLD C2B P2 VSS swm
EA2 HOLD VSS VCM S2 1e6
C3 S2 C3L {c1}
Sa2 HOLD S2 a2 VSS swm
S3a OUT C3L a2 VSS swm
S3b HOLD C3L P2 VSS swm
.model swm sw vt=0.6 vh=0 ron=1 roff=1e12
.ends
