* tg_hand_op.inc: single-device operating points for the hand calculations of doc/tgate.md (run E)
* Its deck sets the MOS corner, {vdd} and {nf}, the fingers a side (tg_4_10 2, tg_12_30 6).

.param vcm = 0.65
* one finger, as the schematic's; .control multiplies by nf
.param wn = 2u wp = 5u lg = 0.13u

* deep triode for kp: |V_GS| = 0.8 V, V_DS 1 mV, source on its rail
Vgk gk 0 dc 0.8
Vdk dk 0 dc 1m
XNk dk gk 0 0 sg13_lv_nmos w={wn} l={lg} ng=1 m=1
Vsp sp 0 dc {vdd}
Vgp gp 0 dc {vdd - 0.8}
Vdp dp 0 dc {vdd - 1m}
XPk dp gp sp sp sg13_lv_pmos w={wp} l={lg} ng=1 m=1

* the parameters as node voltages, so that .control can read them
Vpnf pnf 0 dc {nf}
Vpwn pwn 0 dc {wn}
Vpwp pwp 0 dc {wp}
Vplg plg 0 dc {lg}

* the switch's bias: gate and body on their rails, drain 1 mV from VCM
Vvdd vdd 0 dc {vdd}
Vs s 0 dc {vcm}
Vd d 0 dc {vcm + 1m}
XNs d vdd s 0 sg13_lv_nmos w={wn} l={lg} ng=1 m=1
XPs d 0 s vdd sg13_lv_pmos w={wp} l={lg} ng=1 m=1

.control
op
let nf = v(pnf)
let wn = v(pwn)
let wp = v(pwp)
let lg = v(plg)
let vdd = v(vdd)
let vcm = v(s)
let wl_n = nf*wn/lg
let wl_p = nf*wp/lg
let kp_n_ua = 1e6*@n.xnk.nsg13_lv_nmos[gds]/((wn/lg)*(0.8 - abs(@n.xnk.nsg13_lv_nmos[vth])))
let kp_p_ua = 1e6*@n.xpk.nsg13_lv_pmos[gds]/((wp/lg)*(0.8 - abs(@n.xpk.nsg13_lv_pmos[vth])))
let vth_n = abs(@n.xns.nsg13_lv_nmos[vth])
let vth_p = abs(@n.xps.nsg13_lv_pmos[vth])
let vov_n = vdd - vcm - vth_n
let vov_p = vcm - vth_p
let gds_n_us = 1e6*nf*@n.xns.nsg13_lv_nmos[gds]
let gds_p_us = 1e6*nf*@n.xps.nsg13_lv_pmos[gds]
let r_gds_ohm = 1e6/(gds_n_us + gds_p_us)
let r_hand_n_ohm = 1e6/(kp_n_ua*wl_n*vov_n)
let r_hand_p_ohm = 1e6/(kp_p_ua*wl_p*vov_p)
echo "kp_n_ua = $&kp_n_ua"
echo "kp_p_ua = $&kp_p_ua"
echo "vth_n = $&vth_n"
echo "vth_p = $&vth_p"
echo "vov_n = $&vov_n"
echo "vov_p = $&vov_p"
echo "gds_n_us = $&gds_n_us"
echo "gds_p_us = $&gds_p_us"
echo "r_gds_ohm = $&r_gds_ohm"
echo "r_hand_n_ohm = $&r_hand_n_ohm"
echo "r_hand_p_ohm = $&r_hand_p_ohm"
.endc
