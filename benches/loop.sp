* loop: phase margin of A1's loops, cells wired as in the block (architecture 1.3, design review R2)
* Rows az_pm and loop_pm; each phase's wiring in doc/ota_sizing.md, section Benches.

.param vcm = 0.65
.param vin = {vcm + 0.3}

Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vcm}
Vvin vin 0 dc {vin}
Vhi hi 0 dc {vdd}
Vlo lo 0 dc 0
* every OTA from bias_gen (case ota_bench_bias)
Xbias nbias vcas vdd 0 bias_gen

* ---- rst
Xa1_rst vcm g_rst out_rst nbias vcas vdd 0 ota_miller
* series probe from X to A1's gate: the gate's few tens of fF against C_X of 3.5 pF meet
* Middlebrook's condition (load impedance >> source impedance at the break), so T = -v(x)/v(g)
Vp_rst g_rst x_rst dc 0 ac 1
* the X switch: the sizing study swaps its point's switch_x into the three Xsx_ lines
Xsx_rst out_rst x_rst hi lo lo hi vdd 0 tg_12_30
* CA, 0.2 pF, as in the block
XCA_rst out_rst 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
Xc_rst x_rst c1b_rst c2b_rst 0 cap_cc8
Xs1_rst vin c1b_rst hi lo lo hi vdd 0 tg_4_10
Xs2_rst vcm c2b_rst hi lo lo hi vdd 0 tg_4_10
Xs3_rst out_rst c3l_rst hi lo lo hi vdd 0 tg_4_10
* C3 = C1 (architecture 1.5)
XC3_rst_1 s2_rst c3l_rst cap_cmim w=12e-6 l=12e-6
XC3_rst_2 s2_rst c3l_rst cap_cmim w=12e-6 l=12e-6
XC3_rst_3 s2_rst c3l_rst cap_cmim w=12e-6 l=12e-6
XC3_rst_4 s2_rst c3l_rst cap_cmim w=12e-6 l=12e-6
XC3_rst_5 s2_rst c3l_rst cap_cmim w=12e-6 l=12e-6
XC3_rst_6 s2_rst c3l_rst cap_cmim w=12e-6 l=12e-6
XC3_rst_7 s2_rst c3l_rst cap_cmim w=12e-6 l=12e-6
XC3_rst_8 s2_rst c3l_rst cap_cmim w=12e-6 l=12e-6
Xa2_rst vcm s2_rst hold_rst nbias vcas vdd 0 ota_miller
Xsa2_rst hold_rst s2_rst hi lo lo hi vdd 0 tg_4_10

* ---- p2
Xa1_p2 vcm g_p2 out_p2 nbias vcas vdd 0 ota_miller
Vp_p2 g_p2 x_p2 dc 0 ac 1
Xsx_p2 out_p2 x_p2 hi lo lo hi vdd 0 tg_12_30
XCA_p2 out_p2 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
Xc_p2 x_p2 c1b_p2 c2b_p2 0 cap_cc8
Xs1_p2 vin c1b_p2 hi lo lo hi vdd 0 tg_4_10
Xs2_p2 hold_p2 c2b_p2 hi lo lo hi vdd 0 tg_4_10
Xs3_p2 out_p2 c3l_p2 lo hi lo hi vdd 0 tg_4_10
Xs4_p2 hold_p2 c3l_p2 hi lo lo hi vdd 0 tg_4_10
XC3_p2_1 s2_p2 c3l_p2 cap_cmim w=12e-6 l=12e-6
XC3_p2_2 s2_p2 c3l_p2 cap_cmim w=12e-6 l=12e-6
XC3_p2_3 s2_p2 c3l_p2 cap_cmim w=12e-6 l=12e-6
XC3_p2_4 s2_p2 c3l_p2 cap_cmim w=12e-6 l=12e-6
XC3_p2_5 s2_p2 c3l_p2 cap_cmim w=12e-6 l=12e-6
XC3_p2_6 s2_p2 c3l_p2 cap_cmim w=12e-6 l=12e-6
XC3_p2_7 s2_p2 c3l_p2 cap_cmim w=12e-6 l=12e-6
XC3_p2_8 s2_p2 c3l_p2 cap_cmim w=12e-6 l=12e-6
Xa2_p2 vcm s2_p2 hold_p2 nbias vcas vdd 0 ota_miller
Xsa2_p2 hold_p2 s2_p2 lo hi hi lo vdd 0 tg_4_10
* 1 Gohm to the node that set it, for a node held by charge alone (A2's summing node here, X in
* P1): the junction leakage of X's dummies, on in P1, would pull 1 Tohm off by volts, 1 Gohm by
* about a mV. Its corner, 91 Hz on 1.75 pF, lies a decade and more under the sweep's 10 kHz.
Rheld_p2 s2_p2 hold_p2 1e9

* ---- p1
Xa1_p1 vcm g_p1 out_p1 nbias vcas vdd 0 ota_miller
Vp_p1 g_p1 x_p1 dc 0 ac 1
Xsx_p1 out_p1 x_p1 lo hi hi lo vdd 0 tg_12_30
XCA_p1 out_p1 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
Rheld_p1 x_p1 out_p1 1e9
Xc_p1 x_p1 c1b_p1 c2b_p1 0 cap_cc8
Xs1_p1 out_p1 c1b_p1 hi lo lo hi vdd 0 tg_4_10
Xs2_p1 vin c2b_p1 hi lo lo hi vdd 0 tg_4_10
Xs3_p1 out_p1 c3l_p1 hi lo lo hi vdd 0 tg_4_10
XC3_p1_1 s2_p1 c3l_p1 cap_cmim w=12e-6 l=12e-6
XC3_p1_2 s2_p1 c3l_p1 cap_cmim w=12e-6 l=12e-6
XC3_p1_3 s2_p1 c3l_p1 cap_cmim w=12e-6 l=12e-6
XC3_p1_4 s2_p1 c3l_p1 cap_cmim w=12e-6 l=12e-6
XC3_p1_5 s2_p1 c3l_p1 cap_cmim w=12e-6 l=12e-6
XC3_p1_6 s2_p1 c3l_p1 cap_cmim w=12e-6 l=12e-6
XC3_p1_7 s2_p1 c3l_p1 cap_cmim w=12e-6 l=12e-6
XC3_p1_8 s2_p1 c3l_p1 cap_cmim w=12e-6 l=12e-6
Xa2_p1 vcm s2_p1 hold_p1 nbias vcas vdd 0 ota_miller
Xsa2_p1 hold_p1 s2_p1 hi lo lo hi vdd 0 tg_4_10

.control
set wr_singlescale
ac dec 100 1e4 1e9
let f = frequency
let n = length(f)
* For each phase: the first fall of |T| through 1, interpolated in log f; no crossing leaves -1,
* which fails the rows rather than passing them.
foreach case rst p2 p1
  let t = -v(x_$case)/v(g_$case)
  let g = db(t)
  let ph = 180/pi*cph(t)
  let pm = -1
  let fc = -1
  let k = 1
  while k < n
    if g[k] <= 0
      if g[k-1] > 0
        let a = g[k-1]/(g[k-1] - g[k])
        let fc = exp(ln(real(f[k-1])) + a*(ln(real(f[k])) - ln(real(f[k-1]))))
        let pm = 180 + ph[k-1] + a*(ph[k] - ph[k-1])
        let k = n
      end
    end
    let k = k + 1
  end
  let pm_$case = pm
  let fc_$case = fc
end
* the smaller of RST and P2 (case az_pm_rst_p2)
let pm_az_deg = pm_rst
if pm_p2 < pm_rst
  let pm_az_deg = pm_p2
end
echo "pm_rst_deg = $&pm_rst"
echo "fc_rst_hz = $&fc_rst"
echo "pm_p2_deg = $&pm_p2"
echo "fc_p2_hz = $&fc_p2"
echo "pm_az_deg = $&pm_az_deg"
echo "pm_p1_deg = $&pm_p1"
echo "fc_p1_hz = $&fc_p1"
.endc
.end
