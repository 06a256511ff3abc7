* ota_op: operating point of ota_miller biased from bias_gen as in ota_ac, for the sizing report (design review R4)
* Schematic only, run by kascal.sizing.ota, never by signoff: signoff renumbers extracted devices.

.param vcm = 0.65

Vdd vdd 0 dc {vdd}
Vcm cm 0 dc {vcm}
Xbias nbias vcas vdd 0 bias_gen
Xota cm inn out nbias vcas vdd 0 ota_miller
Lfb out inn 1e6
Cin inn 0 1

.control
set wr_singlescale
op
let tail_headroom_mv = 1e3*(@n.xota.xm5.nsg13_lv_nmos[vds] - @n.xota.xm5.nsg13_lv_nmos[vdss])
let pair_headroom_mv = 1e3*(@n.xota.xm2.nsg13_lv_nmos[vds] - @n.xota.xm2.nsg13_lv_nmos[vdss])
let sink_headroom_mv = 1e3*(@n.xota.xm7.nsg13_lv_nmos[vds] - @n.xota.xm7.nsg13_lv_nmos[vdss])
let cascode_headroom_mv = 1e3*(@n.xota.xm8.nsg13_lv_nmos[vds] - @n.xota.xm8.nsg13_lv_nmos[vdss])
let load_headroom_mv = 1e3*(abs(@n.xota.xm4.nsg13_lv_pmos[vds]) - abs(@n.xota.xm4.nsg13_lv_pmos[vdss]))
let stage2_headroom_mv = 1e3*(abs(@n.xota.xm6.nsg13_lv_pmos[vds]) - abs(@n.xota.xm6.nsg13_lv_pmos[vdss]))
let nbias_v = v(nbias)
let vcas_v = v(vcas)
let tail_v = v(xota.tail)
let out_v = v(out)
let gm_pair_us = 1e6*@n.xota.xm2.nsg13_lv_nmos[gm]
let gm_stage2_us = 1e6*@n.xota.xm6.nsg13_lv_pmos[gm]
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "pair_headroom_mv = $&pair_headroom_mv"
echo "sink_headroom_mv = $&sink_headroom_mv"
echo "cascode_headroom_mv = $&cascode_headroom_mv"
echo "load_headroom_mv = $&load_headroom_mv"
echo "stage2_headroom_mv = $&stage2_headroom_mv"
echo "nbias_v = $&nbias_v"
echo "vcas_v = $&vcas_v"
echo "tail_v = $&tail_v"
echo "out_v = $&out_v"
echo "gm_pair_us = $&gm_pair_us"
echo "gm_stage2_us = $&gm_stage2_us"
.endc
.end
