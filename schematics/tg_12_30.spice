* tg_12_30: transmission gate, switch on X: NMOS 12 um and PMOS 30 um, L 0.13 um (design review R2); written apart from the layout
* (kascal/cells/tg_12_30.py). b faces the summing node and carries the half-size dummies, whose gates
* dn and dp the block drives from clkb and clk. Bodies: NMOS on VSS, PMOS on VDD.
.subckt tg_12_30 a b clk clkb dn dp VDD VSS
XMN a clk b VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=6
XMP a clkb b VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=6
XDN b dn b VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=3
XDP b dp b VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=3
.ends tg_12_30
