* a2_switch_source_standin: the nets the ratio deck and benches/studies/a2_switch_source.py read
* OUT steps 1 mV at 0.7 us into each cycle and HOLD 1 mV at 0.97 us, so that a reading taken at
* another instant than 0.449 us (OUT) or 0.949 us (HOLD) sees another step; HOLD sits dv_c3 above
* the OUT it sampled.
.param dv_c3 = 50u cap_carea = 1.35e-15
Vdd vdd 0 dc 1.2
Vcm vcm 0 dc 0.65
Vvin vin 0 dc 0.95
Bout out 0 v = 0.652 + 1e-3*floor(time/1u + 0.3)
Bhold hold 0 v = 0.652 + 1e-3*floor(time/1u + 0.03) + dv_c3
Rout out 0 1k
Rhold hold 0 1k
.option reltol=1e-4
