* Reference netlist of bias_gen: the devices, models, nodes and pin order that `make netlist` must write
* (tests/test_ota_schematics.py). Only instance names, models, nodes and pins are compared; the sizes
* are the hand point's, not the design file's.
.subckt bias_gen nbias vcas VDD VSS
XMN1 nbias nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMN2 n2 nbias nr VSS sg13_lv_nmos w=2u l=1u ng=1 m=4
XR1 nr VSS VSS rppd w=0.5u l=20u m=1 b=0
XMP1 n2 n2 VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=2
XMP2 nbias n2 VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=2
XMP3 vcas n2 VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=2
XMD1 vcas vcas dm VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XMD2 dm dm VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XMS1 st VSS VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XMS2 st nbias VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMS3 n2 st nbias VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
.ends
