* A line cut short in the middle of the block (one word, no nodes): the editor must stop.
.subckt mismatch_amp VIN VCM RST P1 P2 OUT HOLD VDD VSS
XC2_1 x c2b cap_cmim w=12e-6 l=12e-6
XC2_2 x c2b cap_cmim w=12e-6 l=12e-6
XC2_3 x c2b cap_cmim w=12e-6 l=12e-6
XC2_4 x c2b cap_cmim w=12e-6 l=12e-6
XC2_5
XC2_6 x c2b cap_cmim w=12e-6 l=12e-6
XC2_7 x c2b cap_cmim w=12e-6 l=12e-6
XC2_8 x c2b cap_cmim w=12e-6 l=12e-6
.ends mismatch_amp
