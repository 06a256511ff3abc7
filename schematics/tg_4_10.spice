* tg_4_10: transmission gate, block's switch: NMOS 4 um and PMOS 10 um, L 0.13 um; written apart from the layout
* (kascal/cells/tg_4_10.py). b faces the summing node and carries the half-size dummies, whose gates
* dn and dp the block drives from clkb and clk. Bodies: NMOS on VSS, PMOS on VDD.
.subckt tg_4_10 a b clk clkb dn dp VDD VSS
XMN a clk b VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2
XMP a clkb b VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=2
XDN b dn b VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDP b dp b VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1
.ends tg_4_10
