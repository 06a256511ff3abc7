* tg_ron: on-resistance of the transmission-gate cells, switch closed as in the block
* Rows tg_x_ron and tg_plate_ron; doc/tgate.md.

Vdd vdd 0 dc {vdd}
Vclk clk 0 dc {vdd}
Vclkb clkb 0 dc 0
Vc c 0 dc 0.65

* a and b 1 mV apart: deep triode, the small-signal R_on that the auto-zero pole and the
* settling see, wiring of the cell included
Va4 a4 c dc 0.5m
Vb4 b4 c dc -0.5m
* dummies on the opposite phase: off
X4 a4 b4 clk clkb clkb clk vdd 0 tg_4_10

Va8 a8 c dc 0.5m
Vb8 b8 c dc -0.5m
X8 a8 b8 clk clkb clkb clk vdd 0 tg_12_30

Vam am c dc 0.5m
Vbm bm c dc -0.5m
Xm am bm clk clkb clkb clk vdd 0 tg_min

.control
set wr_singlescale
* i(Vb*) is the current that leaves b through its source, positive for a conducting switch;
* a negative R_on would mean a miswired bench, and is left visible rather than hidden by abs().
* R_on at VCM (architecture 1.2)
dc Vc 0.65 0.65 0.01
let ron_vcm_4_10 = 1e-3/i(Vb4)
let ron_vcm_12_30 = 1e-3/i(Vb8)
let ron_vcm_min = 1e-3/i(Vbm)
echo "ron_vcm_4_10 = $&ron_vcm_4_10"
echo "ron_vcm_12_30 = $&ron_vcm_12_30"
echo "ron_vcm_min = $&ron_vcm_min"

* the span the block's plates and OUT reach around VCM; in 5 mV steps, as a 0.5 mV sweep at
* ss_wcs_1v08 read the maximum only 0.1 % higher
dc Vc 0.35 1.0 0.005
let vc = v(c)
let r4 = 1e-3/i(Vb4)
let r8 = 1e-3/i(Vb8)
let rm = 1e-3/i(Vbm)
let ron_max_4_10 = vecmax(r4)
let ron_max_12_30 = vecmax(r8)
let ron_max_min = vecmax(rm)
let vc_ronmax_4_10 = 0
let vc_ronmax_12_30 = 0
let vc_ronmax_min = 0
let n = length(vc)
let k = 0
while k < n
  if r4[k] >= ron_max_4_10
    let vc_ronmax_4_10 = vc[k]
  end
  if r8[k] >= ron_max_12_30
    let vc_ronmax_12_30 = vc[k]
  end
  if rm[k] >= ron_max_min
    let vc_ronmax_min = vc[k]
  end
  let k = k + 1
end
echo "ron_max_4_10 = $&ron_max_4_10"
echo "vc_ronmax_4_10 = $&vc_ronmax_4_10"
echo "ron_max_12_30 = $&ron_max_12_30"
echo "vc_ronmax_12_30 = $&vc_ronmax_12_30"
echo "ron_max_min = $&ron_max_min"
echo "vc_ronmax_min = $&vc_ronmax_min"
.endc
.end
