* supply: total VDD current of the mismatch amplifier over one clock cycle (row supply_current)
* Architecture 5.2; doc/ratio.md.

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

.control
set wr_singlescale
* the ceiling of benches/ratio.sp (doc/runtime.md, run P1)
tran 0.5n 3u 0 10n
* positive: drawn from VDD
let idd = -i(Vdd)
* the second full cycle: A1 and A2 slew and settle there as in every later cycle
meas tran idd_avg_amp avg idd from=2u to=3u
meas tran idd_max_amp max idd from=2u to=3u
let idd_ua = 1e6*idd_avg_amp
let idd_peak_ua = 1e6*idd_max_amp
echo "idd_ua = $&idd_ua"
echo "idd_peak_ua = $&idd_peak_ua"
.endc
.end
