* Written for tests/test_sizing_ota.py: ota_miller cut down to one MOS and the rppd, to size by design.apply.
.subckt ota_miller inp inn out nbias vcas VDD VSS
XM1 o1n inn tail VSS sg13_lv_nmos w=5u l=1u ng=1 m=4
XRZ o1 cz VSS rppd w=0.5u l=12u m=1 b=0
.ends
