* mirror_ratio: current ratio of the extracted mirrors mirror_n_1to2 (1:2) and mirror_p_1to1 (1:1)
* No mismatch is drawn: what is left is the wiring's R and the devices' own systematic terms.

Vsup vdd 0 dc {vdd}

* the reference read through a 0 V source too, so that the ratio rests on the currents that
* reach the cell; dout held at V(dref) by a VCVS, so that channel-length modulation adds nothing
* mirror_n_1to2: 10 uA into dref
Iref_n vdd nrefn dc 10u
Vref_n nrefn drefn dc 0
Ecopy_n ncopyn 0 drefn 0 1
Vout_n ncopyn doutn dc 0
Xn drefn doutn 0 mirror_n_1to2

* mirror_p_1to1: 8.5 uA out of dref, the OTA's load current (architecture 1.2)
Vref_p drefp nrefp dc 0
Iref_p nrefp 0 dc 8.5u
Ecopy_p ncopyp 0 drefp 0 1
Vout_p doutp ncopyp dc 0
Xp drefp doutp vdd mirror_p_1to1

.control
op
* every source is oriented so that the current into the NMOS drains and out of the PMOS drains is positive
let iref_n = i(Vref_n)
let iout_n = i(Vout_n)
let iref_p = i(Vref_p)
let iout_p = i(Vout_p)
let ratio_n = iout_n/iref_n
let ratio_p = iout_p/iref_p
let ratio_err_pct_n = 100*(ratio_n/2 - 1)
let ratio_err_pct_p = 100*(ratio_p - 1)
let iref_ua_n = iref_n*1e6
let iref_ua_p = iref_p*1e6
let vdref_n = v(drefn)
let vdref_p = v(drefp)
let vsg_p = v(vdd) - v(drefp)
echo "ratio_n = $&ratio_n"
echo "ratio_p = $&ratio_p"
echo "ratio_err_pct_n = $&ratio_err_pct_n"
echo "ratio_err_pct_p = $&ratio_err_pct_p"
echo "iref_ua_n = $&iref_ua_n"
echo "iref_ua_p = $&iref_ua_p"
echo "vdref_n = $&vdref_n"
echo "vdref_p = $&vdref_p"
echo "vsg_p = $&vsg_p"
.endc
.end
