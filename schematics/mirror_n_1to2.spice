* mirror_n_1to2: NMOS current mirror 1:2, fingers 2/1 um; written apart from the layout
* (kascal/cells/mirror_n_1to2.py). Reference diode-connected in the cell. End dummies: one finger
* each end, every terminal on VSS. Body and guard ring on VSS.
.subckt mirror_n_1to2 dref dout VSS
XMREF dref dref VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=2
XMOUT dout dref VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=4
XDUM VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=2
.ends mirror_n_1to2
