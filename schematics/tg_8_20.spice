* tg_8_20: transmission gate, switch on X: NMOS 8 um and PMOS 20 um, L 0.13 um (design review R2); written apart from the layout
* (kascal/cells/tg_8_20.py). b faces the summing node and carries the half-size dummies, whose gates
* dn and dp the block drives from clkb and clk. Bodies: NMOS on VSS, PMOS on VDD.
.subckt tg_8_20 a b clk clkb dn dp VDD VSS
XMN a clk b VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=4
XMP a clkb b VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=4
XDN b dn b VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2
XDP b dp b VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=2
.ends tg_8_20
