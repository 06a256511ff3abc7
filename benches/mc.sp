* mc: one mismatch sample of the mismatch amplifier and of a separate ota_miller (architecture 5.2)
* Row mc_yield; doc/block_schematic.md.

.param vcm = 0.65
.param vin = {vcm + 0.3}
.param tcyc = 1u
.param tph = 450n
.param tgap = 50n
.param tedge = 1n
.param cload = 2p

* the block: its sources as benches/ratio.sp, kept in step
Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vcm}
Vvin vin 0 dc {vin}
Vrst rst 0 pwl(0 {vdd} {tcyc - tgap - tedge} {vdd} {tcyc - tgap} 0)
Vp1 p1 0 pulse(0 {vdd} {tcyc} {tedge} {tedge} {tph - tedge} {tcyc})
Vp2 p2 0 pulse(0 {vdd} {tcyc + tph + tgap} {tedge} {tedge} {tph - tedge} {tcyc})
Xamp vin vcm rst p1 p2 out hold vdd 0 mismatch_amp

* the OTA with its bias_gen, as benches/ota_ac.sp (kept in step) but on one supply of their own,
* so that idd_ua counts the block alone. signoff draws every device of the deck, so this OTA is a
* separate draw on the same die from A1 and A2 (design review R8).
Vddo vddo 0 dc {vdd}
Vcmo cmo 0 dc {vcm}
Vino inpo cmo dc 0 ac 1
Xbiaso nbo vco vddo 0 bias_gen
Xota inpo inno outo nbo vco vddo 0 ota_miller
Lfb outo inno 1e6
Cin inno 0 1
Cload outo 0 {cload}

* as benches/ratio.sp: the default reltol leaves dV10 mV off
.option reltol=1e-4

.control
set wr_singlescale
op
let a1_vos_mv = 1e3*(v(xamp.x) - v(vcm))
let ota_vos_mv = 1e3*(v(inpo) - v(inno))
echo "a1_vos_mv = $&a1_vos_mv"
echo "ota_vos_mv = $&ota_vos_mv"
ac dec 50 1 1e9
* ugf and pm as in benches/ota_ac.sp: the first fall of |A| through 1, interpolated in log f;
* no crossing leaves -1, which fails the rows
let f = frequency
let g = db(v(outo))
let ph = 180/pi*cph(v(outo))
let gain_db = g[0]
let n = length(f)
let k = 1
let ugf_hz = -1
let pm_deg = -1
while k < n
  if g[k] <= 0
    if g[k-1] > 0
      let a = g[k-1]/(g[k-1] - g[k])
      let ugf_hz = exp(ln(real(f[k-1])) + a*(ln(real(f[k])) - ln(real(f[k-1]))))
      let pm_deg = 180 + ph[k-1] + a*(ph[k] - ph[k-1])
      let k = n
    end
  end
  let k = k + 1
end
echo "gain_db = $&gain_db"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
* the block: ten cycles as benches/ratio.sp, with its 10 ns ceiling
tran 0.5n 10.5u 0 10n
let d = v(out) - v(vcm)
let t = time
let n = length(t)
let v_in_v = v(vin)[0] - v(vcm)[0]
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
let dv10_v = dv10
let err_pct = 100*dv10/(10*v_in_v)
echo "dv10_v = $&dv10_v"
echo "err_pct = $&err_pct"
* the block's VDD current over the second full cycle, as benches/supply.sp
let idd = -i(Vdd)
meas tran idd_avg_amp avg idd from=2u to=3u
let idd_ua = 1e6*idd_avg_amp
echo "idd_ua = $&idd_ua"
* the last line: a run without it counts as failed
echo "mc_done = 1"
.endc
.end
