* cap_ratio: C1 and C2 of the extracted common-centroid arrays cap_cc8, cap_cc8_c3 and cap_cc4
* Rows cc8_ratio, cc8_c3_ratio and cc4_ratio; doc/cap_array.md, doc/floorplan_cells.md.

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

* cap_cc8_c3: C1, C2, C3, and X (top) against each of C3's plates
V3t1 t31 0 dc {vdd/2}
V3t2 t32 0 dc {vdd/2}
V3t3 t33 0 dc {vdd/2}
V3t4 t34 0 dc {vdd/2}
V3c3 c33 0 dc {vdd/2}
V3d b3 0 dc {vdd/2} ac 1
X31 t31 b3 mid mid mid 0 cap_cc8_c3
X32 t32 mid b3 mid mid 0 cap_cc8_c3
X33 t33 mid mid c33 b3 0 cap_cc8_c3
X34 t34 mid mid b3 mid 0 cap_cc8_c3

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
let c1_cc8_c3_ff = real(abs(imag(i(V3t1)))/w)*1e15
let c2_cc8_c3_ff = real(abs(imag(i(V3t2)))/w)*1e15
let c3_cc8_c3_ff = real(abs(imag(i(V3c3)))/w)*1e15
* X against C3's plates, aF
let top_c3b_af = real(abs(imag(i(V3t3)))/w)*1e18
let top_c3t_af = real(abs(imag(i(V3t4)))/w)*1e18
let err_pct = 100*(c2_ff/c1_ff - 1)
let err_pct_cc8_c3 = 100*(c2_cc8_c3_ff/c1_cc8_c3_ff - 1)
let c3_per_c1_cc8_c3 = c3_cc8_c3_ff/c1_cc8_c3_ff
let err_pct_cc4 = 100*(c2_cc4_ff/c1_cc4_ff - 1)
echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
echo "c1_cc4_ff = $&c1_cc4_ff"
echo "c2_cc4_ff = $&c2_cc4_ff"
echo "err_pct = $&err_pct"
echo "err_pct_cc4 = $&err_pct_cc4"
echo "c1_cc8_c3_ff = $&c1_cc8_c3_ff"
echo "c2_cc8_c3_ff = $&c2_cc8_c3_ff"
echo "c3_cc8_c3_ff = $&c3_cc8_c3_ff"
echo "err_pct_cc8_c3 = $&err_pct_cc8_c3"
echo "c3_per_c1_cc8_c3 = $&c3_per_c1_cc8_c3"
echo "top_c3t_af = $&top_c3t_af"
echo "top_c3b_af = $&top_c3b_af"
.endc
.end
