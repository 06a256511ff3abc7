* loop: phase margin of A1's loops, cells wired as in the block (architecture 1.3, design review R2;
* rows az_pm and loop_pm). Three copies of A1 with its switches and capacitors, one for each phase:
*   rst: X switch closed (auto-zero), C1 bottom at VIN, C2 bottom at VCM; OUT also drives C3
*        through its plate switch into A2's summing node, A2 in unity gain (about 5.2 pF on OUT)
*   p2:  X switch closed, C1 bottom at VIN, C2 bottom at HOLD; C3 closes A2's loop, not on OUT
*        (about 3.5 pF); RST and P2 are simulated apart and the smaller margin is pm_az_deg
*        (case az_pm_rst_p2)
*   p1:  X switch open with its dummies on, C1 bottom at OUT, C2 bottom at VIN: A1 in feedback
*        through C1 onto X; C3 samples OUT, A2 in unity gain
* Each OTA is biased from bias_gen (case ota_bench_bias). CA, 0.2 pF from OUT to VSS, is on A1's output
* in every phase, as in the block. Switches are the cells the block uses:
* the X switch is tg_12_30 (design file switch_x), A2's summing-node and every plate switch tg_4_10,
* closed or open by DC gate levels, dummies driven from the opposite phase as in the block.
* C1 and C2 are cap_cc8; C3 is eight 12 x 12 um cap_cmim units, C3 = C1 (architecture 1.5).
* Probe: the loop is broken at the gate of A1's inverting input, g_CASE, by a series source from
* X. The gate is a few tens of fF against C_X of 3.5 pF, so the series injection reads the loop gain
* T = -v(x)/v(g) (Middlebrook's condition: load impedance >> source impedance at the break).
* A node held by charge alone (X in P1, A2's summing node in P2) gets 1 Gohm to the node that set
* it, for the operating point: the junction leakage of the dummies on X (on in P1) would pull a
* 1 Tohm node off by volts, 1 Gohm by about a mV. Its corner, 91 Hz on 1.75 pF, lies a decade and
* more under the sweep, which starts at 10 kHz.
* Prints pm_rst_deg, pm_p2_deg, pm_az_deg (the smaller), pm_p1_deg and each crossing fc_CASE_hz.

.param vcm = 0.65
.param vin = {vcm + 0.3}

Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vcm}
Vvin vin 0 dc {vin}
Vhi hi 0 dc {vdd}
Vlo lo 0 dc 0
Xbias nbias vcas vdd 0 bias_gen

* ---- rst
Xa1_rst vcm g_rst out_rst nbias vcas vdd 0 ota_miller
Vp_rst g_rst x_rst dc 0 ac 1
Xsx_rst out_rst x_rst hi lo lo hi vdd 0 tg_12_30
XCA_rst out_rst 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
Xc_rst x_rst c1b_rst c2b_rst 0 cap_cc8
Xs1_rst vin c1b_rst hi lo lo hi vdd 0 tg_4_10
Xs2_rst vcm c2b_rst hi lo lo hi vdd 0 tg_4_10
Xs3_rst out_rst c3l_rst hi lo lo hi vdd 0 tg_4_10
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
