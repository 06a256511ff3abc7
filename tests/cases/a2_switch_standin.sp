* a2_switch_standin: the nets benches/a2_switch.sp's .control reads, with current pulses of known charge
* Each pulse is 2 ns wide with its peak at the middle, so its charge is peak x 1 ns (fC for each q_*).
.param q_b_edge = 0.04 q_b_late = 0.01 q_b_before = 3 q_b_after = 5 q_a_edge = 3 q_dn_edge = -1 q_dp_edge = -2.5 v_out = 0.652
.param t_edge = 1.451u t_late = 1.7u t_before = 1.2u t_after = 1.952u

Vc3 c3ff 0 dc 1570.6
Vck ck_a2 0 dc 0
Vckb ckb_a2 0 dc 0
* out steps 5 mV after A2 has sampled it
Vout out 0 pwl(0 {v_out} 1.6u {v_out} 1.601u {v_out + 0.005})

* b side: pulses into sxb, through Vqb onto s2 (1 pF)
Vqb sxb s2 dc 0
Ib 0 sxb pwl(0 0 {t_before} 0 {t_before + 1n} {q_b_before*1u} {t_before + 2n} 0
+ {t_edge} 0 {t_edge + 1n} {q_b_edge*1u} {t_edge + 2n} 0 {t_late} 0 {t_late + 1n} {q_b_late*1u} {t_late + 2n} 0
+ {t_after} 0 {t_after + 1n} {q_b_after*1u} {t_after + 2n} 0)
Cs2 s2 0 1p
Rs2 s2 0 1e13

* a side: pulses into sxa, through Vqa onto hold (1 pF from 0.65 V)
Vqa hold sxa dc 0
Ia 0 sxa pwl(0 0 {t_edge} 0 {t_edge + 1n} {q_a_edge*1u} {t_edge + 2n} 0 {t_after} 0 {t_after + 1n} 5u {t_after + 2n} 0)
Chold hold 0 1p
Vhold0 hold0 0 dc 0.65
Rhold hold hold0 1e13

* dummy gates
Vqdn ckb_a2 dn dc 0
Idn dn 0 pwl(0 0 {t_edge} 0 {t_edge + 1n} {q_dn_edge*1u} {t_edge + 2n} 0)
Vqdp ck_a2 dp dc 0
Idp dp 0 pwl(0 0 {t_edge} 0 {t_edge + 1n} {q_dp_edge*1u} {t_edge + 2n} 0)
Cdn dn 0 1p
Cdp dp 0 1p
.option reltol=1e-5
