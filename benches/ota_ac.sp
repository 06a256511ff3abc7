* ota_ac: open-loop gain, unity-gain frequency and phase margin of ota_miller into 2 pF
* Rows ota_gain, ota_ugf and ota_pm; doc/ota_sizing.md, section Benches.

.param vcm = 0.65
.param cload = 2p

Vdd vdd 0 dc {vdd}
Vddb vddb 0 dc {vdd}
Vcm cm 0 dc {vcm}
Vin inp cm dc 0 ac 1

* bias_gen, never an ideal source: the constant-gm bias loses about 9 % of gm at rppd wcs,
* which an ideal source would hide (case ota_bench_bias)
Xbias nbias vcas vddb 0 bias_gen
Xota inp inn out nbias vcas vdd 0 ota_miller
* 1 MH holds out at its operating point, a short at DC and open above 1 Hz; 1 F grounds inn at AC
Lfb out inn 1e6
Cin inn 0 1
Cload out 0 {cload}

.control
set wr_singlescale
op
let idd_ota_ua = -1e6*i(Vdd)
let idd_bias_ua = -1e6*i(Vddb)
let vos_mv = 1e3*(v(inp) - v(inn))
echo "idd_ota_ua = $&idd_ota_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "vos_mv = $&vos_mv"
ac dec 50 1 1e9
* The crossing is found on the vectors (the first fall of |A| through 1, interpolated in log f),
* not by meas, so that each figure is printed once under its own name.
let f = frequency
let g = db(v(out))
let ph = 180/pi*cph(v(out))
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
* no crossing leaves ugf_hz at -1, which fails the row rather than passing it
echo "gain_db = $&gain_db"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
