* x_switch_hand: the hand charge of tg_12_30's halves for doc/x_switch.md (run H): mos_tt, VDD 1.2 V,
* 27 C, the cell's fingers (NMOS 6 x 2 um, PMOS 6 x 5 um, L 0.13 um). Run from a folder with the
* kit's start-up file (make x-switch-study).
* Channel: W L Cox (V_GS - V_T), V_T at the switch's bias (source and drain at VCM, body on its rail,
* gate on the other rail), Cox = 3.9 eps0 / TOXO as doc/tgate.md run E (15.4 and 17.5 fF/um2).
* Overlap: the model's gate-drain overlap capacitance, on (gate at its on rail) and off (gate at its
* off rail), averaged and times the 1.2 V swing, for each side.
* Sign: charge each half sends into a and b when it opens; the NMOS half sends electrons (< 0).
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd = 1.2 vcm = 0.65
Vvdd vdd 0 dc {vdd}
Vs s 0 dc {vcm}
Vd d 0 dc {vcm + 1m}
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
* fF/um2 and um
let q_channel_n_fc = -12*0.13*15.4*vov_n
let q_channel_p_fc = 30*0.13*17.5*vov_p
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
