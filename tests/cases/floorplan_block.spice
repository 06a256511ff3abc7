* floorplan_cells: a block subcircuit with the array, C3 units, a kit device, a switch and an undrawn cell
.subckt mismatch_amp VIN VCM OUT VDD VSS
XA1 VCM x OUT nbias vcas VDD VSS ota_miller
XA2 VCM s2 HOLD nbias vcas VDD VSS ota_miller
XC12 x c1b c2b VSS cap_cc8
XC3_1 s2 c3l cap_cmim w=12e-6 l=12e-6 m=1
XC3_2 s2 c3l cap_cmim w=12e-6 l=12e-6 m=1
XCA OUT VSS cap_cmim w=11.5e-6 l=11.5e-6 m=1
XS1 a b c d e f VDD VSS tg_4_10
XDRV RST P1 P2 ck ckb VDD VSS phase_drv
.ends
.subckt ota_miller inp inn out nbias vcas VDD VSS
XM1 a b c d sg13_lv_nmos w=1u l=1u
.ends
.subckt phase_drv RST P1 P2 ck ckb VDD VSS
XI1 RST ck VDD VSS inverter wn=1u wp=2u lg=0.13u
.ends
