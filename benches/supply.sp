* supply: total VDD current of the mismatch amplifier (A1, A2, bias_gen, phase_drv and the switch
* gates it drives), averaged over one whole clock cycle (architecture 5.2; row supply_current,
* judged at tt_1v20 and printed at every corner). Same sources and clock as benches/ratio.sp: RST
* for the first 1 us cycle, then P1 and P2. The average is taken over the second full cycle
* (2 us to 3 us), where A1 and A2 slew and settle as in every later cycle; VIN, VCM and the phase
* inputs are the bench's sources, not the block's supply.
* Prints idd_ua (positive: current drawn from VDD) and idd_peak_ua.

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
let idd = -i(Vdd)
meas tran idd_avg_amp avg idd from=2u to=3u
meas tran idd_max_amp max idd from=2u to=3u
let idd_ua = 1e6*idd_avg_amp
let idd_peak_ua = 1e6*idd_max_amp
echo "idd_ua = $&idd_ua"
echo "idd_peak_ua = $&idd_peak_ua"
.endc
.end
