* nmos_gds: output conductance of sg13_lv_nmos against length at W/L 4 (doc/ota_sizing.md, run H2)
* Run from a folder holding the kit's .spiceinit, with PDK=ihp-sg13g2 (make studies does).
.lib cornerMOSlv.lib mos_tt
.temp 27
Vg g 0 0.45
Vd d 0 0.6
XA d g 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XB d g 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
XC d g 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=1
XD d g 0 0 sg13_lv_nmos w=16u l=4u ng=1 m=1
.control
op
let id_a = 1e6*@n.xa.nsg13_lv_nmos[ids]
let gds_per_id_a = 1e6*@n.xa.nsg13_lv_nmos[gds]/id_a
let intrinsic_gain_a = @n.xa.nsg13_lv_nmos[gm]/@n.xa.nsg13_lv_nmos[gds]
echo "id_ua_l0u5 = $&id_a"
echo "gds_per_id_l0u5 = $&gds_per_id_a"
echo "intrinsic_gain_l0u5 = $&intrinsic_gain_a"
let id_b = 1e6*@n.xb.nsg13_lv_nmos[ids]
let gds_per_id_b = 1e6*@n.xb.nsg13_lv_nmos[gds]/id_b
let intrinsic_gain_b = @n.xb.nsg13_lv_nmos[gm]/@n.xb.nsg13_lv_nmos[gds]
echo "id_ua_l1u = $&id_b"
echo "gds_per_id_l1u = $&gds_per_id_b"
echo "intrinsic_gain_l1u = $&intrinsic_gain_b"
let id_c = 1e6*@n.xc.nsg13_lv_nmos[ids]
let gds_per_id_c = 1e6*@n.xc.nsg13_lv_nmos[gds]/id_c
let intrinsic_gain_c = @n.xc.nsg13_lv_nmos[gm]/@n.xc.nsg13_lv_nmos[gds]
echo "id_ua_l2u = $&id_c"
echo "gds_per_id_l2u = $&gds_per_id_c"
echo "intrinsic_gain_l2u = $&intrinsic_gain_c"
let id_d = 1e6*@n.xd.nsg13_lv_nmos[ids]
let gds_per_id_d = 1e6*@n.xd.nsg13_lv_nmos[gds]/id_d
let intrinsic_gain_d = @n.xd.nsg13_lv_nmos[gm]/@n.xd.nsg13_lv_nmos[gds]
echo "id_ua_l4u = $&id_d"
echo "gds_per_id_l4u = $&gds_per_id_d"
echo "intrinsic_gain_l4u = $&intrinsic_gain_d"
.endc
.end
