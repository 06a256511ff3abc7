* Reference netlist of ota_miller: the devices, models, nodes and pin order that `make netlist` must write
* (tests/test_ota_schematics.py). Only instance names, models, nodes and pins are compared; the sizes
* are the hand point's, not the design file's. XDUM, the input pair's end dummies as mos_pair
* draws them, came in with the layout (issue 11).
.subckt ota_miller inp inn out nbias vcas VDD VSS
XM1 o1n inn tail VSS sg13_lv_nmos w=5u l=1u ng=1 m=4
XM2 o1 inp tail VSS sg13_lv_nmos w=5u l=1u ng=1 m=4
XDUM tail VSS tail VSS sg13_lv_nmos w=5u l=1u ng=1 m=2
XM3 o1n o1n VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1 m=4
XM4 o1 o1n VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1 m=4
XM5 tail nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=2
XM6 out o1 VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 m=6
XM7 d7 nbias VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=6
XM8 out vcas d7 VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=6
XRZ o1 cz VSS rppd w=0.5u l=12u m=1 b=0
XCC1 cz out cap_cmim w=12.5u l=12.5u m=1
XCC2 cz out cap_cmim w=12.5u l=12.5u m=1
XCC3 cz out cap_cmim w=12.5u l=12.5u m=1
XCC4 cz out cap_cmim w=12.5u l=12.5u m=1
.ends
