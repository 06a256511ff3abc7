* psrr: supply rejection of A1 in unity gain, VDD to OUT at 1 kHz (stretch row psrr). The OTA and
* bias_gen share the one supply that carries the 1 V AC signal, as in the block, so the bias's own
* supply sensitivity is in the figure (case ota_bench_bias). Input at VCM = 0.65 V.
* Prints psrr_db = -20 log10 |v(out)/v(vdd)| at 1 kHz.

.param vcm = 0.65

Vdd vdd 0 dc {vdd} ac 1
Vcm cm 0 dc {vcm}
Xbias nbias vcas vdd 0 bias_gen
Xota cm out out nbias vcas vdd 0 ota_miller
Cload out 0 2p

.control
set wr_singlescale
ac lin 1 1e3 1e3
let a = db(v(out))
let psrr_db = -a
echo "psrr_db = $&psrr_db"
.endc
.end
