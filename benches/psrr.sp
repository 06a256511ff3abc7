* psrr: supply rejection of A1 in unity gain, VDD to OUT at 1 kHz (stretch row psrr)
* doc/ota_sizing.md, section Benches.

.param vcm = 0.65

Vdd vdd 0 dc {vdd} ac 1
Vcm cm 0 dc {vcm}
* bias_gen on the supply that carries the AC signal, as in the block, so that its own supply
* sensitivity is in the figure (case ota_bench_bias)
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
