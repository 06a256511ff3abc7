* C2 inside an instance of cap_cc16, which the file does not define and the kit does not have.
.subckt mismatch_amp VIN VCM RST P1 P2 OUT HOLD VDD VSS
XCC x c1b c2b VSS cap_cc16
XC2_1 x c2b cap_cmim w=12e-6 l=12e-6
XC2_2 x c2b cap_cmim w=12e-6 l=12e-6
XC2_3 x c2b cap_cmim w=12e-6 l=12e-6
XC2_4 x c2b cap_cmim w=12e-6 l=12e-6
XC2_5 x c2b cap_cmim w=12e-6 l=12e-6
XC2_6 x c2b cap_cmim w=12e-6 l=12e-6
XC2_7 x c2b cap_cmim w=12e-6 l=12e-6
XC2_8 x c2b cap_cmim w=12e-6 l=12e-6
.ends mismatch_amp
