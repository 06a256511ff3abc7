* bias_startup: start-up of bias_gen alone from a supply ramp, 0 to VDD in 10 us (architecture 5.2)
* Row bias_settle, the project's own; doc/ota_sizing.md, section Benches.

.param tramp = 10u
.param tstop = 50u

Vddr vddr 0 pwl(0 0 {tramp} {vdd})
Xramp nb_ramp nc_ramp vddr 0 bias_gen
Vddl vddl 0 dc {vdd}
Xlive nb_live nc_live vddl 0 bias_gen
* the live copy: a nodeset starts it at its live point, the current that the ramped copy must
* reach (design review R10)
.nodeset v(nb_live)=0.42

.control
set wr_singlescale
op
let bias_live_ua = -1e6*i(Vddl)
echo "bias_live_ua = $&bias_live_ua"
* a string variable carries the figure into the transient's plot
set live = "$&bias_live_ua"
tran 10n 50u 0 20n
let t = time
let idd = -1e6*i(Vddr)
let n = length(t)
* final: mean of the last 2 us
let s = 0
let c = 0
let k = 0
while k < n
  if t[k] >= 48e-6
    let s = s + idd[k]
    let c = c + 1
  end
  let k = k + 1
end
let bias_final_ua = s/c
echo "bias_final_ua = $&bias_final_ua"
* last point outside the +-5 % band
let texit = 0
let k = 0
while k < n
  if abs(idd[k] - bias_final_ua) > 0.05*abs(bias_final_ua)
    let texit = t[k]
  end
  let k = k + 1
end
let t90 = 0.9*10e-6
let bias_settle_us = 1e6*(texit - t90)
let live = $live
let off = abs(bias_final_ua - live)/live
if off > 0.05
  echo "bias_startup: final current differs from the live operating point by more than 5 %, no figure"
else
  if texit > 40e-6
    echo "bias_startup: the current left its band less than 10 us before the run ended, no figure"
  else
    echo "bias_settle_us = $&bias_settle_us"
  end
end
.endc
.end
