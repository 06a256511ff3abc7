* The ideal block of ideal_mismatch_amp.sp with C1 and C2 drawn as the schematic draws them: 8 + 8
* cap_cmim units of 12 x 12 um, each its own m=1 instance, inside a subcircuit cap_cc8 (the
* hierarchical form signoff hands a command bench, children first). It gives kascal.bench.theta and
* benches/studies/theta_parallel.py a whole run whose answer is known: with ideal op-amps and
* switches, dv10 at theta = 0.995 is the closed form 0.0489 V/V. C3 stays ideal (1.7434 pF).
.subckt cap_cc8 top c1b c2b VSS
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
XDUM VSS VSS cap_cmim w=12e-6 l=12e-6 m=20
.ends cap_cc8

.subckt mismatch_amp VIN VCM RST P1 P2 OUT HOLD VDD VSS
.param c3 = 1.7434p
EA1 OUT VSS VCM X 1e6
XCC X C1B C2B VSS cap_cc8
Baz az VSS v = max(v(RST,VSS), v(P2,VSS))
Ba2 a2 VSS v = max(v(RST,VSS), v(P1,VSS))
Sx OUT X az VSS swm
S1a VIN C1B az VSS swm
S1b OUT C1B P1 VSS swm
S2a VCM C2B RST VSS swm
S2b VIN C2B P1 VSS swm
S2c HOLD C2B P2 VSS swm
EA2 HOLD VSS VCM S2 1e6
C3 S2 C3L {c3}
Sa2 HOLD S2 a2 VSS swm
S3a OUT C3L a2 VSS swm
S3b HOLD C3L P2 VSS swm
.model swm sw vt=0.6 vh=0 ron=1 roff=1e12
.ends mismatch_amp
