* The array alone, no .subckt mismatch_amp: the editor must stop.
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
