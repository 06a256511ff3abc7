* cap_ratio: C1 and C2 of the extracted common-centroid arrays cap_cc8 and cap_cc4
* Rows cc8_ratio and cc4_ratio; doc/cap_array.md.

* every net at {vdd}/2 in DC, as the block's plates sit near VCM
* cap_cc8: one copy for C1, one for C2
V8t1 t81 0 dc {vdd/2}
V8t2 t82 0 dc {vdd/2}
V8d b8 0 dc {vdd/2} ac 1
Vmid mid 0 dc {vdd/2}
X81 t81 b8 mid 0 cap_cc8
X82 t82 mid b8 0 cap_cc8

* cap_cc4: the same
V4t1 t41 0 dc {vdd/2}
V4t2 t42 0 dc {vdd/2}
V4d b4 0 dc {vdd/2} ac 1
X41 t41 b4 mid 0 cap_cc4
X42 t42 mid b4 0 cap_cc4

.control
set wr_singlescale
ac lin 1 1e6 1e6
* top-plate source current: j w C x 1 V
let w = 2*pi*1e6
let c1 = abs(imag(i(V8t1)))/w
let c2 = abs(imag(i(V8t2)))/w
let c1_cc4 = abs(imag(i(V4t1)))/w
let c2_cc4 = abs(imag(i(V4t2)))/w
let c1_ff = real(c1)*1e15
let c2_ff = real(c2)*1e15
let c1_cc4_ff = real(c1_cc4)*1e15
let c2_cc4_ff = real(c2_cc4)*1e15
let err_pct = 100*(c2_ff/c1_ff - 1)
let err_pct_cc4 = 100*(c2_cc4_ff/c1_cc4_ff - 1)
echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
echo "c1_cc4_ff = $&c1_cc4_ff"
echo "c2_cc4_ff = $&c2_cc4_ff"
echo "err_pct = $&err_pct"
echo "err_pct_cc4 = $&err_pct_cc4"
.endc
.end
