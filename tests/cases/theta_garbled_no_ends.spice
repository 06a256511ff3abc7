* .subckt mismatch_amp left open (a truncated file): the editor must stop.
.subckt cap_cc8 top c1b c2b VSS
XC2_1 top c2b cap_cmim w=12e-6 l=12e-6
XC2_2 top c2b cap_cmim w=12e-6 l=12e-6
XC2_3 top c2b cap_cmim w=12e-6 l=12e-6
XC2_4 top c2b cap_cmim w=12e-6 l=12e-6
XC2_5 top c2b cap_cmim w=12e-6 l=12e-6
XC2_6 top c2b cap_cmim w=12e-6 l=12e-6
XC2_7 top c2b cap_cmim w=12e-6 l=12e-6
XC2_8 top c2b cap_cmim w=12e-6 l=12e-6
.ends cap_cc8
.subckt mismatch_amp VIN VCM RST P1 P2 OUT HOLD VDD VSS
XCC x c1b c2b VSS cap_cc8
