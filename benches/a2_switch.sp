* a2_switch: A2's summing-node switch (tg_4_10) as the block drives it (rows a2_switch_charge and a2_switch_charge_aim)
* Architecture 1.5, design review R26; doc/a2_switch.md.

.param vcm = 0.65
.param vin = {vcm + 0.3}
.param tcyc = 1u
.param tph = 450n
.param tgap = 50n
.param tedge = 1n

Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vcm}
Vvin vin 0 dc {vin}
Vrst rst 0 pwl(0 {vdd} {tcyc - tgap - tedge} {vdd} {tcyc - tgap} 0)
Vp1 p1 0 pulse(0 {vdd} {tcyc} {tedge} {tedge} {tph - tedge} {tcyc})
Vp2 p2 0 pulse(0 {vdd} {tcyc + tph + tgap} {tedge} {tedge} {tph - tedge} {tcyc})
Xdrv rst p1 p2 ck_x ckb_x ck_a2 ckb_a2 ck_rp2 ckb_rp2 ck_rp1 ckb_rp1 ck_r ckb_r ck_p1 ckb_p1 ck_p2 ckb_p2 vdd 0 phase_drv
* C3 = 8 units of 12 x 12 um at the run's cap corner, as c1ff in benches/x_switch.sp
Vc3 c3ff 0 dc {8*(144*cap_carea*1e15 + 48*0.04)}
Xbias nbias vcas vdd 0 bias_gen

* A1's half as in the block
Xa1 vcm x out nbias vcas vdd 0 ota_miller
Xsx out x ck_x ckb_x ckb_x ck_x vdd 0 tg_12_30
XCA out 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
XMdecap 0 vdd 0 0 sg13_lv_nmos w=10u l=2u ng=1 m=8
Xc12 x c1b c2b 0 cap_cc8
Xs1v vin c1b ck_rp2 ckb_rp2 ckb_rp2 ck_rp2 vdd 0 tg_4_10
Xs1o out c1b ck_p1 ckb_p1 ckb_p1 ck_p1 vdd 0 tg_4_10
Xs2m vcm c2b ck_r ckb_r ckb_r ck_r vdd 0 tg_4_10
Xs2v vin c2b ck_p1 ckb_p1 ckb_p1 ck_p1 vdd 0 tg_4_10
Xs2h hold c2b ck_p2 ckb_p2 ckb_p2 ck_p2 vdd 0 tg_4_10

* A2's half as in the block
Xa2 vcm s2 hold nbias vcas vdd 0 ota_miller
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

* the switch on s2, with its probes
Vqa hold sxa dc 0
Vqb sxb s2 dc 0
Vqdn ckb_a2 dn dc 0
Vqdp ck_a2 dp dc 0
Xsa2 sxa sxb ck_a2 ckb_a2 dn dp vdd 0 tg_4_10

* The charge is a residue of the few fC that move at the edge: reltol 1e-4 leaves it several
* hundredths of a fC off, as in benches/x_switch.sp (doc/x_switch.md, run N).
.option reltol=1e-5

.control
set wr_singlescale
tran 0.5n 1.96u 0 2n
let t = time
let qa = 1e15*integ(-i(vqa))
let qb = 1e15*integ(i(vqb))
let qd = 1e15*integ(i(vqdn) + i(vqdp))
let o = 1e3*v(out)
let h = 1e3*v(hold)
let c3_ff = v(c3ff)[0]
* window ends, in order (keep in step with the .params): P1 ends at 1.45 us; 20 ns before, 1 ns
* before, 5 ns after, and 1 ns before P2 starts to fall, when C2's plate leaves HOLD
compose tw values 1.430e-6 1.449e-6 1.455e-6 1.949e-6
let nw = length(tw)
* each figure at each window end by linear interpolation; a missing probe leaves none printed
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
  let o$&k = o[j-1] + f*(o[j] - o[j-1])
  let h$&k = h[j-1] + f*(h[j] - h[j-1])
  let k = k + 1
end
let q_s2_fc = qb3 - qb0
let q_s2_edge_fc = qb2 - qb0
let q_a_fc = qa2 - qa0
let q_dummy_fc = qd2 - qd0
let q_main_b_fc = q_s2_edge_fc - q_dummy_fc
let split_b = q_main_b_fc/(q_main_b_fc + q_a_fc)
* HOLD at the end of P2 against OUT as A2 sampled it
let dv_hold_mv = h3 - o1
let dv_hold_q_mv = -q_s2_fc/c3_ff*1e3
echo "c3_ff = $&c3_ff"
echo "q_s2_fc = $&q_s2_fc"
echo "q_s2_edge_fc = $&q_s2_edge_fc"
echo "q_a_fc = $&q_a_fc"
echo "q_dummy_fc = $&q_dummy_fc"
echo "q_main_b_fc = $&q_main_b_fc"
echo "split_b = $&split_b"
echo "dv_hold_mv = $&dv_hold_mv"
echo "dv_hold_q_mv = $&dv_hold_q_mv"
.endc
.end
