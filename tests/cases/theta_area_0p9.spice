* C2's drawn area 0.9 % over the schematic's 1152 um2 (one unit 12.864 x 12 um): inside the 1 % limit.
.subckt mismatch_amp VIN VCM RST P1 P2 OUT HOLD VDD VSS
*.PININFO VIN:I VCM:I RST:I P1:I P2:I OUT:O HOLD:O VDD:B VSS:B
XM1 o1 X tail VSS sg13_lv_nmos w=5u l=1.25u ng=1 m=4
XM2 OUT o1 VDD VDD sg13_lv_pmos w=7.5u l=0.3u ng=1 m=11
XRZ o1 cz VSS rppd w=0.5u l=10.5u m=1 b=0
XC1_1 X c1b cap_cmim w=12e-6 l=12e-6
XC1_2 X c1b cap_cmim w=12e-6 l=12e-6
XC1_3 X c1b cap_cmim w=12e-6 l=12e-6
XC1_4 X c1b cap_cmim w=12e-6 l=12e-6
XC1_5 X c1b cap_cmim w=12e-6 l=12e-6
XC1_6 X c1b cap_cmim w=12e-6 l=12e-6
XC1_7 X c1b cap_cmim w=12e-6 l=12e-6
XC1_8 X c1b cap_cmim w=12e-6 l=12e-6
XC2_1 X c2b cap_cmim w=12e-6 l=12e-6
XC2_2 X c2b cap_cmim w=12e-6 l=12e-6
XC2_3 X c2b cap_cmim w=12e-6 l=12e-6
XC2_4 X c2b cap_cmim w=12e-6 l=12e-6
XC2_5 X c2b cap_cmim w=12e-6 l=12e-6
XC2_6 X c2b cap_cmim w=12e-6 l=12e-6
XC2_7 X c2b cap_cmim w=12e-6 l=12e-6
XC2_8 X c2b cap_cmim w=12.864e-6 l=12e-6
XDUM VSS VSS cap_cmim w=12e-6 l=12e-6 m=20
.ends mismatch_amp
