* ratio: the mismatch amplifier at theta = 1, reset and then ten cycles (row ratio_error)
* Architecture 1.1, 1.2 and 1.4; doc/ratio.md.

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
Xamp vin vcm rst p1 p2 out hold vdd 0 mismatch_amp

* ngspice's default reltol (1e-3) leaves dV10 at theta = 1 several mV off: +0.16 mV at tt_1v20
* where 1e-4 reads -2.00 mV and 1e-5 -1.91 mV, and +0.42 mV at ff_wcs_1v08 where 1e-4 reads
* -4.38 mV (benches/studies/ratio_study.py tolerance, doc/ratio.md). 1e-4 is as tight as the
* rows need (the resolve column allows 1.2 mV) at about the same run time.
.option reltol=1e-4

.control
set wr_singlescale
* 10.5 us: the end of phase 1 of cycle 10 (10.45 us) and 50 ns more. Every edge is a breakpoint
* of its source, and the edges set most of the steps: a 10 ns ceiling (45 steps a phase at least)
* moves dV10 by 0.07 mV at most from 2 ns over the 17 corners, in 0.7 of the time (doc/runtime.md,
* runs P1 and V1).
tran 0.5n 10.5u 0 10n
let d = v(out) - v(vcm)
let t = time
let n = length(t)
let v_in_v = v(vin)[0] - v(vcm)[0]
echo "v_in_v = $&v_in_v"
* dV_k by linear interpolation at tk = k*tcyc + tph - tedge (keep in step with the .params); vectors
* rather than meas, whose own lines would print a scratch name ten times.
let j = 1
let k = 1
while k <= 10
  let tk = k*1e-6 + 449e-9
  while t[j] < tk
    let j = j + 1
  end
  let a = (tk - t[j-1])/(t[j] - t[j-1])
  let dv$&k = d[j-1] + a*(d[j] - d[j-1])
  let k = k + 1
end
* kascal.bench.theta reads v_in_v and these lines from its edited decks too
echo "dv1_v = $&dv1"
echo "dv2_v = $&dv2"
echo "dv3_v = $&dv3"
echo "dv4_v = $&dv4"
echo "dv5_v = $&dv5"
echo "dv6_v = $&dv6"
echo "dv7_v = $&dv7"
echo "dv8_v = $&dv8"
echo "dv9_v = $&dv9"
echo "dv10_v = $&dv10"
let dv10_per_vin = dv10/v_in_v
let err_pct = 100*dv10/(10*v_in_v)
echo "dv10_per_vin = $&dv10_per_vin"
echo "err_pct = $&err_pct"
.endc
.end
