* mirror_p_1to1: PMOS current mirror 1:1 (the OTA's load), 10/0.5 um a side as 4 fingers of
* 2.5 um; written apart from the layout (kascal/cells/mirror_p_1to1.py). Reference
* diode-connected in the cell. End dummies: one finger each end, every terminal on VDD.
* Body (n-well) and guard ring on VDD.
.subckt mirror_p_1to1 dref dout VDD
XMREF dref dref VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 m=4
XMOUT dout dref VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 m=4
XDUM VDD VDD VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 m=2
.ends mirror_p_1to1
