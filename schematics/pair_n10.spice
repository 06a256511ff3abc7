* pair_n10: NMOS differential pair, 10/0.5 um a side as 4 fingers of 2.5 um; written apart from
* the layout (kascal/cells/pair_n10.py). End dummies: one finger each end, drain and source on s,
* gate on VSS (off). Body and guard ring on VSS.
.subckt pair_n10 da db ga gb s VSS
XMA da ga s VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 m=4
XMB db gb s VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 m=4
XDUM s VSS s VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 m=2
.ends pair_n10
