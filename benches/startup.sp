* startup: the mismatch amplifier from a supply ramp, 0 to VDD in 10 us, with the clock held in reset
* Row startup; architecture 5.2; doc/block_schematic.md.

.param vcm = 0.65
.param vin = {vcm + 0.3}
.param tramp = 10u

* the ramped copy
Vddr vddr 0 pwl(0 0 {tramp} {vdd})
* VCM and VIN ramp with VDD, as from references on the same supply: a fixed 0.65 V on a switch
* at VDD = 0 would forward-bias its junctions
Vcmr vcmr 0 pwl(0 0 {tramp} {vcm})
Vvinr vinr 0 pwl(0 0 {tramp} {vin})
Xramp vinr vcmr vddr 0 0 out_r hold_r vddr 0 mismatch_amp

* the live copy
Vddl vddl 0 dc {vdd}
Vcm vcm 0 dc {vcm}
Vvin vin 0 dc {vin}
Xlive vin vcm vddl 0 0 out_l hold_l vddl 0 mismatch_amp

* the dead copy. The ramp alone does not always offer the dead state: without bias_gen's start-up
* device it still starts through device capacitances and the loop gain of 4 that MN2's m=4 has at
* zero current (case startup_branch). Nor does a nodeset hold it: the solver falls back to gmin
* stepping on this circuit.
Vddd vddd 0 dc {vdd}
Xdead vin vcm vddd 0 0 out_d hold_d vddd 0 mismatch_amp
Vclamp clamp 0 pwl(0 1 1u 1 1.01u 0)
Sdead xdead.nbias 0 clamp 0 sw_clamp
.model sw_clamp sw vt=0.5 vh=0.1 ron=10 roff=1e15

* 0.42 V: bias_gen's nbias at its live point (0.39 V at tt_1v20), for the current the ramped copy
* must reach (case startup_dead_bias). A nodeset only starts the solver there, and it may still
* land on the dead state, so the live copy's nbias is checked below 0.2 V (dead: a few mV) before
* its current is taken as the reference.
.nodeset v(xlive.nbias)=0.42

.control
set wr_singlescale
* set before each analysis, so that a failed one leaves figures that withhold settle_us (a dead
* live copy, a final current of 0) rather than a settle_us of 0
let live_ua = 0
let live_nbias_v = 0
let final_ua = 0
let dead_final_ua = 0
op
let live_ua = -1e6*i(Vddl)
let live_nbias_v = v(xlive.nbias)
echo "live_ua = $&live_ua"
echo "live_nbias_v = $&live_nbias_v"
set live = "$&live_ua"
set live_nbias = "$&live_nbias_v"
* 40 us: a settle at the row's 20 us limit ends at 29 us, and 10 us more must follow it. Steps of
* 200 ns at most: the band's exit is interpolated, and at ss_bcs_1v08 settle_us moves 1.6 ns from
* 50 ns steps and 60 us, in about half the time (doc/runtime.md, run P1).
tran 10n 40u 0 200n
let live = $live
let live_nbias = $live_nbias
let t = time
let n = length(t)
let idd_r = -1e6*i(Vddr)
let idd_d = -1e6*i(Vddd)
* final: the time-weighted mean over the last 2 us (trapezoids over the steps), divided by the time
* the steps summed span: a step that starts a hair before that is left out of both
let k = 1
let sr = 0
let sd = 0
let sw = 0
while k < n
  if t[k-1] >= t[n-1] - 2e-6
    let dt = t[k] - t[k-1]
    let sr = sr + 0.5*dt*(idd_r[k] + idd_r[k-1])
    let sd = sd + 0.5*dt*(idd_d[k] + idd_d[k-1])
    let sw = sw + dt
  end
  let k = k + 1
end
let tlast = t[n-1]
if sw > 0
  let final_ua = sr/sw
  let dead_final_ua = sd/sw
end
echo "final_ua = $&final_ua"
echo "dead_final_ua = $&dead_final_ua"
* the last exit from each band (design review R10): the ramped copy against its own final value,
* the dead copy against the live current; the crossing is interpolated between the last point
* outside and the next one, so that the figure does not move with the step (up to 200 ns)
let dev_r = abs(idd_r - final_ua) - 0.05*abs(final_ua)
let dev_d = abs(idd_d - live) - 0.05*abs(live)
let exit_r = 0
let exit_d = 0
let k = 0
while k < n
  if dev_r[k] > 0
    let exit_r = t[k]
    if k < n - 1
      let exit_r = t[k] + (t[k+1] - t[k])*dev_r[k]/(dev_r[k] - dev_r[k+1])
    end
  end
  if dev_d[k] > 0
    let exit_d = t[k]
    if k < n - 1
      let exit_d = t[k] + (t[k+1] - t[k])*dev_d[k]/(dev_d[k] - dev_d[k+1])
    end
  end
  let k = k + 1
end
let exit_us = 1e6*exit_r
let dead_exit_us = 1e6*exit_d
echo "exit_us = $&exit_us"
echo "dead_exit_us = $&dead_exit_us"
let settle_us = 1e6*exit_r - 0.9*1e6*10e-6
if settle_us < 0
  let settle_us = 0
end
let off_r = abs(final_ua - live)/abs(live)
let off_d = abs(dead_final_ua - live)/abs(live)
let late = tlast - 10e-6
if live_nbias < 0.2
  echo "startup: the live copy's operating point is not live (nbias below 0.2 V), no figure"
else
if off_r > 0.05
  echo "startup: the ramped copy ends more than 5 % off the live current, no figure"
else
  if off_d > 0.05
    echo "startup: the copy started dead ends more than 5 % off the live current, no figure"
  else
    if exit_r > late
      echo "startup: the ramped copy left its band less than 10 us before the run ended, no figure"
    else
      if exit_d > late
        echo "startup: the copy started dead left its band less than 10 us before the run ended, no figure"
      else
        echo "settle_us = $&settle_us"
      end
    end
  end
end
end
.endc
.end
