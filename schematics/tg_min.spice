* tg_min: transmission gate, smallest with a same-finger half-size dummy: NMOS and PMOS 0.6 um, L 0.13 um; written apart from the layout
* (kascal/cells/tg_min.py). b faces the summing node and carries the half-size dummies, whose gates
* dn and dp the block drives from clkb and clk. Bodies: NMOS on VSS, PMOS on VDD.
.subckt tg_min a b clk clkb dn dp VDD VSS
XMN a clk b VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
XMP a clkb b VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2
XDN b dn b VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDP b dp b VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends tg_min
