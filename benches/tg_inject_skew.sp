* tg_inject_skew: the charge of tg_inject with clkb 20 ps late and 20 ps early against clk.
* Set-up as benches/tg_inject.sp, dummies driven, for the two switches the block uses.

.param cs = 1.2p
.param t0 = 2n
.param tedge = 200p
* skew moves the charge far more than the edge time (doc/tgate.md): 20 ps is what the
* clock driver (phase_drv) must hold at each switch
.param skew = 20p

Vdd vdd 0 dc {vdd}
Vvcm vcm 0 dc 0.65
Vclk clk 0 pwl(0 {vdd} {t0} {vdd} {t0 + tedge} 0)
Vclkbl clkbl 0 pwl(0 0 {t0 + skew} 0 {t0 + skew + tedge} {vdd})
Vclkbe clkbe 0 pwl(0 0 {t0 - skew} 0 {t0 - skew + tedge} {vdd})

X4l vcm b4l clk clkbl clkbl clk vdd 0 tg_4_10
C4l b4l 0 {cs}
X4e vcm b4e clk clkbe clkbe clk vdd 0 tg_4_10
C4e b4e 0 {cs}
X12l vcm b12l clk clkbl clkbl clk vdd 0 tg_12_30
C12l b12l 0 {cs}
X12e vcm b12e clk clkbe clkbe clk vdd 0 tg_12_30
C12e b12e 0 {cs}

.control
set wr_singlescale
* as tg_inject: 5 ps ceiling, 20 ns after the edges for b to settle
tran 1p 22.2n 0 5p
let n = length(time)
let d4l = v(b4l) - v(vcm)
let d4e = v(b4e) - v(vcm)
let d12l = v(b12l) - v(vcm)
let d12e = v(b12e) - v(vcm)
* fC = 1.2 pF * mV; keep in step with cs; dV > 0 is positive charge onto b
let inj_fc_4_10_late20 = 1.2e3*(d4l[n-1] - d4l[0])
let inj_fc_4_10_early20 = 1.2e3*(d4e[n-1] - d4e[0])
let inj_fc_12_30_late20 = 1.2e3*(d12l[n-1] - d12l[0])
let inj_fc_12_30_early20 = 1.2e3*(d12e[n-1] - d12e[0])
echo "inj_fc_4_10_late20 = $&inj_fc_4_10_late20"
echo "inj_fc_4_10_early20 = $&inj_fc_4_10_early20"
echo "inj_fc_12_30_late20 = $&inj_fc_12_30_late20"
echo "inj_fc_12_30_early20 = $&inj_fc_12_30_early20"
.endc
.end
