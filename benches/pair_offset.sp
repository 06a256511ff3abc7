* pair_offset: systematic input offset of the extracted pairs pair_n10 and pair_n4 from their wiring
* No mismatch is drawn: the schematic gives 0, and at DC only the extracted R acts.

Vsup vdd 0 dc {vdd}
* ga at VCM, gb at VCM + vid, shared by both pairs
Vcm ga 0 dc 0.65
Vid gb ga dc 0

* drains held equal by sources whose currents are read: the cell's offset, not a load's
* pair_n10: 17 uA tail, 8.5 uA a side (architecture 1.2)
Vda10 vdd da10 dc 0.3
Vdb10 vdd db10 dc 0.3
Itail10 s10 0 dc 17u
X10 da10 db10 ga gb s10 0 pair_n10

* pair_n4: 6.8 uA, 4/10 of 17 uA for the same current a unit of W/L (about the same gm/ID)
Vda4 vdd da4 dc 0.3
Vdb4 vdd db4 dc 0.3
Itail4 s4 0 dc 6.8u
X4 da4 db4 ga gb s4 0 pair_n4

.control
* +-20 mV, so that a mismatch sample (--samples) crosses inside it too: a crossing outside fails
* its measure, and every later line that uses it then voids the run.
* 4 uV steps: the crossing is interpolated on a line bent by the pair's cubic term only.
dc Vid -20m 20m 4u
let ia10 = i(Vda10)
let ib10 = i(Vdb10)
let ia4 = i(Vda4)
let ib4 = i(Vdb4)
let idiff10 = ia10 - ib10
let idiff4 = ia4 - ib4
* d(I(da) - I(db))/d(vid): the gm of one side, what dI/gm needs
let gmv10 = -deriv(idiff10)
let gmv4 = -deriv(idiff4)
meas dc vos_n10_volt when idiff10=0
meas dc vos_n4_volt when idiff4=0
meas dc gm_n10_siemens find gmv10 when idiff10=0
meas dc gm_n4_siemens find gmv4 when idiff4=0
meas dc id_n10_amp find ia10 when idiff10=0
meas dc id_n4_amp find ia4 when idiff4=0
let vos_uv_n10 = vos_n10_volt*1e6
let vos_uv_n4 = vos_n4_volt*1e6
let gm_us_n10 = gm_n10_siemens*1e6
let gm_us_n4 = gm_n4_siemens*1e6
let gm_id_n10 = gm_n10_siemens/id_n10_amp
let gm_id_n4 = gm_n4_siemens/id_n4_amp
let id_ua_n10 = id_n10_amp*1e6
let id_ua_n4 = id_n4_amp*1e6
echo "vos_uv_n10 = $&vos_uv_n10"
echo "vos_uv_n4 = $&vos_uv_n4"
echo "gm_us_n10 = $&gm_us_n10"
echo "gm_us_n4 = $&gm_us_n4"
echo "gm_id_n10 = $&gm_id_n10"
echo "gm_id_n4 = $&gm_id_n4"
echo "id_ua_n10 = $&id_ua_n10"
echo "id_ua_n4 = $&id_ua_n4"
.endc
.end
