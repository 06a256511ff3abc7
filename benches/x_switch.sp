* x_switch: the switch on X (tg_12_30) as the block drives it (rows x_switch_charge and x_switch_charge_aim)
* Architecture 1.5, design review R20; doc/x_switch.md.

.param vcm = 0.65
.param vin = {vcm + 0.3}
.param tcyc = 1u
.param tph = 450n
.param tgap = 50n
.param tedge = 1n

Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vcm}
Vvin vin 0 dc {vin}
* A2 left out: with HOLD and s2 at VCM, OUT at the end of each P1 reads VCM - q/C1 for that
* cycle's charge alone (at theta = 1 the block adds it up cycle by cycle)
Vhold hold 0 dc {vcm}
Vs2 s2 0 dc {vcm}
Vrst rst 0 pwl(0 {vdd} {tcyc - tgap - tedge} {vdd} {tcyc - tgap} 0)
Vp1 p1 0 pulse(0 {vdd} {tcyc} {tedge} {tedge} {tph - tedge} {tcyc})
Vp2 p2 0 pulse(0 {vdd} {tcyc + tph + tgap} {tedge} {tedge} {tph - tedge} {tcyc})
Xdrv rst p1 p2 ck_x ckb_x ck_a2 ckb_a2 ck_rp2 ckb_rp2 ck_rp1 ckb_rp1 ck_r ckb_r ck_p1 ckb_p1 ck_p2 ckb_p2 vdd 0 phase_drv
* C1 = 8 units of 12 x 12 um at the run's cap corner (cap_carea scales the area term, 1.5 fF/um2
* at typ; 40 aF/um of perimeter), read from a source's value
Vc1 c1ff 0 dc {8*(144*cap_carea*1e15 + 48*0.04)}
Xbias nbias vcas vdd 0 bias_gen
Xa1 vcm x out nbias vcas vdd 0 ota_miller

* the switch on X, with its probes
* A dummy's gate current equals the charge it sends into its channel and overlaps, so the
* dummies' gate charge is what they move onto X.
Vqa out sxa dc 0
Vqb sxb x dc 0
Vqdn ckb_x dn dc 0
Vqdp ck_x dp dc 0
Xsx sxa sxb ck_x ckb_x dn dp vdd 0 tg_12_30
* the block's supply decoupling
XMdecap 0 vdd 0 0 sg13_lv_nmos w=10u l=2u ng=1 m=8
* CA on A1's output, as in the block
XCA out 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1

* C1, C2 and their plate switches as in the block
Xc12 x c1b c2b 0 cap_cc8
Xs1v vin c1b ck_rp2 ckb_rp2 ckb_rp2 ck_rp2 vdd 0 tg_4_10
Xs1o out c1b ck_p1 ckb_p1 ckb_p1 ck_p1 vdd 0 tg_4_10
Xs2m vcm c2b ck_r ckb_r ckb_r ck_r vdd 0 tg_4_10
Xs2v vin c2b ck_p1 ckb_p1 ckb_p1 ck_p1 vdd 0 tg_4_10
Xs2h hold c2b ck_p2 ckb_p2 ckb_p2 ck_p2 vdd 0 tg_4_10

* C3 and its plate switches, A2's summing node held
XC3_1 s2 c3l cap_cmim w=12e-6 l=12e-6 m=1
XC3_2 s2 c3l cap_cmim w=12e-6 l=12e-6 m=1
XC3_3 s2 c3l cap_cmim w=12e-6 l=12e-6 m=1
XC3_4 s2 c3l cap_cmim w=12e-6 l=12e-6 m=1
XC3_5 s2 c3l cap_cmim w=12e-6 l=12e-6 m=1
XC3_6 s2 c3l cap_cmim w=12e-6 l=12e-6 m=1
XC3_7 s2 c3l cap_cmim w=12e-6 l=12e-6 m=1
XC3_8 s2 c3l cap_cmim w=12e-6 l=12e-6 m=1
Xs3o out c3l ck_rp1 ckb_rp1 ckb_rp1 ck_rp1 vdd 0 tg_4_10
Xs3h hold c3l ck_p2 ckb_p2 ckb_p2 ck_p2 vdd 0 tg_4_10

* The charge is a few thousandths of what moves at the edge: at tt_1v20 reltol 1e-4 read -0.019,
* -0.046, -0.051 and -0.077 fC with 2 ns, 0.5 ns, 0.1 ns and 20 ps step ceilings, where 1e-5 reads
* -0.0855 and -0.0863 fC with 2 and 0.1 ns and 1e-6 -0.0882 fC (doc/x_switch.md, run N).
.option reltol=1e-5

.control
set wr_singlescale
tran 0.5n 2.46u 0 2n
let t = time
let n = length(t)
* charge onto each node from t = 0, fC
let qa = 1e15*integ(-i(vqa))
let qb = 1e15*integ(i(vqb))
let qd = 1e15*integ(i(vqdn) + i(vqdp))
let d = 1e3*(v(out) - v(vcm))
let c1_ff = v(c1ff)[0]
* window ends, in order (keep in step with the .params): for RST's opening at 0.949 us and P2's at
* 1.95 us, 20 ns before, 5 ns after, and 1 ns before the next P1 starts to fall
compose tw values 0.929e-6 0.954e-6 1.449e-6 1.930e-6 1.955e-6 2.449e-6
let nw = length(tw)
* each charge and dV at each window end, by linear interpolation, into scalars qa0 .. d5: nothing is
* set before its vector is read, so a missing probe leaves the figures unprinted
let j = 1
let k = 0
while k < nw
  while t[j] < tw[k]
    let j = j + 1
  end
  let f = (tw[k] - t[j-1])/(t[j] - t[j-1])
  let qa$&k = qa[j-1] + f*(qa[j] - qa[j-1])
  let qb$&k = qb[j-1] + f*(qb[j] - qb[j-1])
  let qd$&k = qd[j-1] + f*(qd[j] - qd[j-1])
  let d$&k = d[j-1] + f*(d[j] - d[j-1])
  let k = k + 1
end
* RST's opening (points 0 to 2), then P2's (3 to 5)
let q_x_rst_fc = qb2 - qb0
let q_x_edge_rst_fc = qb1 - qb0
let q_a_rst_fc = qa1 - qa0
let q_dummy_rst_fc = qd1 - qd0
let q_main_b_rst_fc = q_x_edge_rst_fc - q_dummy_rst_fc
let split_b_rst = q_main_b_rst_fc/(q_main_b_rst_fc + q_a_rst_fc)
let dv_out_rst_mv = d2
let q_x_fc = qb5 - qb3
let q_x_edge_fc = qb4 - qb3
let q_a_fc = qa4 - qa3
let q_dummy_fc = qd4 - qd3
let q_main_b_fc = q_x_edge_fc - q_dummy_fc
let split_b = q_main_b_fc/(q_main_b_fc + q_a_fc)
let dv_out_mv = d5
let dv_out_q_mv = -q_x_fc/c1_ff*1e3
echo "c1_ff = $&c1_ff"
echo "q_x_fc = $&q_x_fc"
echo "q_x_edge_fc = $&q_x_edge_fc"
echo "q_a_fc = $&q_a_fc"
echo "q_dummy_fc = $&q_dummy_fc"
echo "q_main_b_fc = $&q_main_b_fc"
echo "split_b = $&split_b"
echo "dv_out_mv = $&dv_out_mv"
echo "dv_out_q_mv = $&dv_out_q_mv"
echo "q_x_rst_fc = $&q_x_rst_fc"
echo "q_x_edge_rst_fc = $&q_x_edge_rst_fc"
echo "q_a_rst_fc = $&q_a_rst_fc"
echo "q_dummy_rst_fc = $&q_dummy_rst_fc"
echo "q_main_b_rst_fc = $&q_main_b_rst_fc"
echo "split_b_rst = $&split_b_rst"
echo "dv_out_rst_mv = $&dv_out_rst_mv"
.endc
.end
