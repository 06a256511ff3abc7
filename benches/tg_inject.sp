* tg_inject: charge each transmission-gate cell throws onto a summing node on b when it opens.
* Rows tg_x_inject and tg_a2_inject; doc/tgate.md.

.param cs = 1.2p
.param t0 = 2n
* 200 ps: about an inverter of the clock driver into these gate loads (doc/tgate.md, run D)
.param tedge = 200p

Vdd vdd 0 dc {vdd}
* a held at VCM (architecture 1.2) by an ideal source, as A1's output holds X's switch
Vvcm vcm 0 dc 0.65
Vclk clk 0 pwl(0 {vdd} {t0} {vdd} {t0 + tedge} 0)
Vclkb clkb 0 pwl(0 0 {t0} 0 {t0 + tedge} {vdd})

* each cell twice: dummy driven as in the block, dummy idle
X4d vcm b4d clk clkb clkb clk vdd 0 tg_4_10
C4d b4d 0 {cs}
X4n vcm b4n clk clkb 0 vdd vdd 0 tg_4_10
C4n b4n 0 {cs}

X8d vcm b8d clk clkb clkb clk vdd 0 tg_12_30
C8d b8d 0 {cs}
X8n vcm b8n clk clkb 0 vdd vdd 0 tg_12_30
C8n b8n 0 {cs}

Xmd vcm bmd clk clkb clkb clk vdd 0 tg_min
Cmd bmd 0 {cs}
Xmn vcm bmn clk clkb 0 vdd vdd 0 tg_min
Cmn bmn 0 {cs}

.control
set wr_singlescale
* a 5 ps ceiling resolves the 200 ps edge in 40 steps; the run ends 20 ns after the edge,
* where b has stopped moving (drift below 0.001 mV over the next 20 ns at tt)
tran 1p 22.2n 0 5p
* point 0 is the operating point, b settled through the closed switch; the last point is 22.2 ns.
* Vectors rather than meas: meas keeps 7 digits of 0.65 V, a 0.1 uV step.
let n = length(time)
let d4 = v(b4d) - v(vcm)
let d4n = v(b4n) - v(vcm)
let d8 = v(b8d) - v(vcm)
let d8n = v(b8n) - v(vcm)
let dm = v(bmd) - v(vcm)
let dmn = v(bmn) - v(vcm)
let inj_mv_4_10 = 1e3*(d4[n-1] - d4[0])
let inj_nodummy_mv_4_10 = 1e3*(d4n[n-1] - d4n[0])
let inj_mv_12_30 = 1e3*(d8[n-1] - d8[0])
let inj_nodummy_mv_12_30 = 1e3*(d8n[n-1] - d8n[0])
let inj_mv_min = 1e3*(dm[n-1] - dm[0])
let inj_nodummy_mv_min = 1e3*(dmn[n-1] - dmn[0])
* fC = 1.2 pF * mV; keep in step with cs. dV > 0 is positive charge onto b: a row on these
* figures needs both min and max, as a lone max would pass any large charge of the other sign.
let inj_fc_4_10 = 1.2*inj_mv_4_10
let inj_nodummy_fc_4_10 = 1.2*inj_nodummy_mv_4_10
let inj_fc_12_30 = 1.2*inj_mv_12_30
let inj_nodummy_fc_12_30 = 1.2*inj_nodummy_mv_12_30
let inj_fc_min = 1.2*inj_mv_min
let inj_nodummy_fc_min = 1.2*inj_nodummy_mv_min
echo "inj_mv_4_10 = $&inj_mv_4_10"
echo "inj_fc_4_10 = $&inj_fc_4_10"
echo "inj_nodummy_mv_4_10 = $&inj_nodummy_mv_4_10"
echo "inj_nodummy_fc_4_10 = $&inj_nodummy_fc_4_10"
echo "inj_mv_12_30 = $&inj_mv_12_30"
echo "inj_fc_12_30 = $&inj_fc_12_30"
echo "inj_nodummy_mv_12_30 = $&inj_nodummy_mv_12_30"
echo "inj_nodummy_fc_12_30 = $&inj_nodummy_fc_12_30"
echo "inj_mv_min = $&inj_mv_min"
echo "inj_fc_min = $&inj_fc_min"
echo "inj_nodummy_mv_min = $&inj_nodummy_mv_min"
echo "inj_nodummy_fc_min = $&inj_nodummy_fc_min"
.endc
.end
