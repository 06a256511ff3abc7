* zero_input_standin: the nets benches/zero_input.sp's .control reads (tests/test_zero_input_deck.py).
* out and out0 hold dv and dv0 (mV) above VCM only from 10.441 to 10.455 us, around the read-out time
* 10.449 us, and 50 mV off elsewhere, so a read at another time shows.
.param dv = 1 dv0 = 0.2 vin_v = 0.3
Vcm vcm 0 dc 0.65
Vvin vin 0 dc {0.65 + vin_v}
Vout out 0 pwl(0 0.7 10.44u 0.7 10.441u {0.65 + dv*1m} 10.455u {0.65 + dv*1m} 10.456u 0.7)
Vout0 out0 0 pwl(0 0.7 10.44u 0.7 10.441u {0.65 + dv0*1m} 10.455u {0.65 + dv0*1m} 10.456u 0.7)
