* The block as signoff hands it on the schematic view: every subcircuit of the hierarchy, children
* first, then mismatch_amp; C1 and C2 inside an instance of cap_cc8, for tests/test_theta.py.
* The parameterised inverter (as xschem writes phase_drv's) touches no piece of C2: it stays an
* instance, its subcircuit copied as written.
.subckt inverter in out VDD VSS wn=1u wp=2u lg=0.13u
XMN out in VSS VSS sg13_lv_nmos w={wn} l={lg} ng=1 m=1
XMP out in VDD VDD sg13_lv_pmos w={wp} l={lg} ng=1 m=1
.ends
.subckt tg_4_10 a b clk clkb VDD VSS
XMN a clk b VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2
XMP a clkb b VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=2
.ends tg_4_10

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
XCC x c1b c2b VSS cap_cc8
XS2B vin c2b p1 p1b VDD VSS tg_4_10
XS2C hold c2b p2 p2b VDD VSS tg_4_10
XINV p1b p1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XINV2 p2b p2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDRV p1 p1n VDD VSS inverter wn=0.5u wp=1u lg=0.13u
.ends mismatch_amp
