* cap_ratio: C1 and C2 of the extracted common-centroid arrays, each from its bottom plate to the
* top-plate net, with every other net at AC ground. One copy of each array per capacitor, so that
* one AC point measures all four: the top plate sits on a 0 V source whose current is j*w*C.
* Every net sits at {vdd}/2 in DC, as the block's plates sit near VCM.
* Prints err_pct = 100*(C2/C1 - 1) for cap_cc8 (row cc8_ratio) and err_pct_cc4 for cap_cc4.

V8t1 t81 0 dc {vdd/2}
V8t2 t82 0 dc {vdd/2}
V8d b8 0 dc {vdd/2} ac 1
Vmid mid 0 dc {vdd/2}
X81 t81 b8 mid 0 cap_cc8
X82 t82 mid b8 0 cap_cc8

V4t1 t41 0 dc {vdd/2}
V4t2 t42 0 dc {vdd/2}
V4d b4 0 dc {vdd/2} ac 1
X41 t41 b4 mid 0 cap_cc4
X42 t42 mid b4 0 cap_cc4

.control
set wr_singlescale
ac lin 1 1e6 1e6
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
