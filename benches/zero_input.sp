* zero_input: the ratio deck's ten cycles at V_IN = 0.3 V and at V_IN = 0 (stretch row err_calibrated)
* Architecture 1.5 and 5.5; doc/x_switch.md.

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
* two copies of the block on one clock
Xamp vin vcm rst p1 p2 out hold vdd 0 mismatch_amp
* V_IN = 0: its VIN is VCM's own source
Xzero vcm vcm rst p1 p2 out0 hold0 vdd 0 mismatch_amp

* reltol, step ceiling and read-out time as benches/ratio.sp
.option reltol=1e-4

.control
set wr_singlescale
tran 0.5n 10.5u 0 10n
let t = time
let n = length(t)
let d = v(out) - v(vcm)
let d0 = v(out0) - v(vcm)
let v_in_v = v(vin)[0] - v(vcm)[0]
* 1 ns before P1 of cycle 10 starts to fall
let tk = 10.449e-6
let j = 1
while t[j] < tk
  let j = j + 1
end
let a = (tk - t[j-1])/(t[j] - t[j-1])
let dv10_mv = 1e3*(d[j-1] + a*(d[j] - d[j-1]))
let dv10_zero_mv = 1e3*(d0[j-1] + a*(d0[j] - d0[j-1]))
let err_pct = 100*dv10_mv*1e-3/(10*v_in_v)
let err_cal_pct = 100*(dv10_mv - dv10_zero_mv)*1e-3/(10*v_in_v)
echo "dv10_mv = $&dv10_mv"
echo "dv10_zero_mv = $&dv10_zero_mv"
echo "err_pct = $&err_pct"
echo "err_cal_pct = $&err_cal_pct"
.endc
.end
