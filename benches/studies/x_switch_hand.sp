* x_switch_hand: the hand charge of tg_12_30's halves for doc/x_switch.md (run H), mos_tt, VDD 1.2 V, 27 C
* Run from a folder with the kit's start-up file (make x-switch-study).
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd = 1.2 vcm = 0.65
Vvdd vdd 0 dc {vdd}
Vs s 0 dc {vcm}
Vd d 0 dc {vcm + 1m}
* the cell's fingers, each half on (gate on its on rail) and off
XNon d vdd s 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=6
XPon d 0 s vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=6
XNoff d 0 s 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=6
XPoff d vdd s vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=6
.control
op
let vdd = v(vdd)
let vcm = v(s)
let vov_n = vdd - vcm - abs(@n.xnon.nsg13_lv_nmos[vth])
let vov_p = vcm - abs(@n.xpon.nsg13_lv_pmos[vth])
* charge into a and b as each half opens: the NMOS half sends electrons (< 0)
* channel W L Cox V_OV, Cox = 3.9 eps0 / TOXO in fF/um2 as doc/tgate.md run E, W and L in um
let q_channel_n_fc = -12*0.13*15.4*vov_n
let q_channel_p_fc = 30*0.13*17.5*vov_p
* overlap: gate-drain, on and off averaged, times the swing on each side
let cov_n_ff = 1e15*(@n.xnon.nsg13_lv_nmos[cgdol] + @n.xnoff.nsg13_lv_nmos[cgdol])/2
let cov_p_ff = 1e15*(@n.xpon.nsg13_lv_pmos[cgdol] + @n.xpoff.nsg13_lv_pmos[cgdol])/2
let q_overlap_n_fc = -2*cov_n_ff*vdd
let q_overlap_p_fc = 2*cov_p_ff*vdd
let q_hand_fc = q_channel_n_fc + q_channel_p_fc + q_overlap_n_fc + q_overlap_p_fc
echo "vov_n = $&vov_n"
echo "vov_p = $&vov_p"
echo "q_channel_n_fc = $&q_channel_n_fc"
echo "q_channel_p_fc = $&q_channel_p_fc"
echo "cov_n_ff = $&cov_n_ff"
echo "cov_p_ff = $&cov_p_ff"
echo "q_overlap_n_fc = $&q_overlap_n_fc"
echo "q_overlap_p_fc = $&q_overlap_p_fc"
echo "q_hand_fc = $&q_hand_fc"
.endc
.end
