* The mismatch amplifier as an ideal block: the reference every transistor-level run is held to
* (architecture 1.1, 1.3 and 5.4). A1 and A2 are VCVS op-amps (gain 1e6), every switch is an ideal
* switch (1 Ohm on, 1 TOhm off) and C1, C2, C3 are ideal capacitors, so dV_k of benches/ratio.sp
* on this block must follow the closed form (1 - theta^k) V_IN: a second source for both the deck's
* reading of dV_k and the closed form. The phase sequence and switch table are the block's (1.3):
* RST auto-zeroes A1 (X to OUT) with C1 on VIN and C2 on VCM; P1 opens X and moves C1 to OUT and
* C2 to VIN; P2 closes X and writes HOLD back onto C2. A2 is the flip-around sample-and-hold on C3.
* C2 = theta x C1 by the subcircuit parameter theta (tests/test_ideal_bench.py sets it); C1 is
* 8 units of 12 x 12 um by the kit's typical terms (8 x 217.92 fF). Never in a signed-off cell.
.subckt mismatch_amp VIN VCM RST P1 P2 OUT HOLD VDD VSS theta=1
.param c1 = 1.7434p
EA1 OUT VSS VCM X 1e6
C1 X C1B {c1}
C2 X C2B {theta*c1}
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
