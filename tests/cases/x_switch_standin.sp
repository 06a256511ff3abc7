* x_switch_standin: the nets benches/x_switch.sp's .control reads, with triangular current pulses of
* known charge in place of the block (tests/test_x_switch_deck.py). Each pulse is 2 ns wide with its
* peak at the middle, so its charge is peak x 1 ns. q_b_* flows through Vqb onto x, q_a_* through Vqa
* onto out, q_dn_* and q_dp_* into the dummy gates; fC each.
.param q_b_edge = 0.5 q_b_late = 0.1 q_b_decoy = 3 q_b_rst = 0.25 q_a_edge = 9 q_a_rst = 7 q_dn_edge = -2 q_dp_edge = -9 cout = 1p
.param t_edge = 1.951u t_late = 2.2u t_decoy = 1.7u t_rst = 0.95u

Vcm vcm 0 dc 0.65
Vc1 c1ff 0 dc 1743.4
Vck ck_x 0 dc 0
Vckb ckb_x 0 dc 0

* b side: pulses into sxb, through Vqb onto x (1 pF)
Vqb sxb x dc 0
Ib 0 sxb pwl(0 0 {t_rst} 0 {t_rst + 1n} {q_b_rst*1u} {t_rst + 2n} 0 {t_decoy} 0 {t_decoy + 1n} {q_b_decoy*1u} {t_decoy + 2n} 0
+ {t_edge} 0 {t_edge + 1n} {q_b_edge*1u} {t_edge + 2n} 0 {t_late} 0 {t_late + 1n} {q_b_late*1u} {t_late + 2n} 0)
Cx x 0 1p
Rx x vcm 1e13

* a side: pulses into sxa, through Vqa onto out
Vqa out sxa dc 0
Ia 0 sxa pwl(0 0 {t_rst} 0 {t_rst + 1n} {q_a_rst*1u} {t_rst + 2n} 0 {t_edge} 0 {t_edge + 1n} {q_a_edge*1u} {t_edge + 2n} 0)
Cout out 0 {cout}
Rout out vcm 1e13

* dummy gates
Vqdn ckb_x dn dc 0
Idn dn 0 pwl(0 0 {t_edge} 0 {t_edge + 1n} {q_dn_edge*1u} {t_edge + 2n} 0)
Vqdp ck_x dp dc 0
Idp dp 0 pwl(0 0 {t_edge} 0 {t_edge + 1n} {q_dp_edge*1u} {t_edge + 2n} 0)
Cdn dn 0 1p
Cdp dp 0 1p
