* drv_skew stand-in (tests/test_drv_skew.py): ideal ramps in place of phase_drv on the nets that
* benches/drv_skew.sp measures, so that its .control block gives figures known by hand.
* Every opening edge: ck falls from VDD to 0 in tr (10-90 % in 0.8 tr) starting 2 ns after the
* input edge the deck searches from; ckb rises in tr starting SKEW earlier (sx_G for the X switch
* and sa_G for A2's at edge G, so skew = t50(ck) - t50(ckb) = SKEW); the late pairs start dl_G
* after the early ones, skew 0. Lead at edge G = dl_G - 0.8 tr - max(0, -SKEW of that edge).
* lowx_G: the level ck_x falls to at its edge G; VDD leaves that edge out (a missing edge).
* Closing edges 2 ns after the next phase starts, never searched.
.param vdd = 1.2 tr = 100p sx0 = 0 sx2 = 0 sx4 = 0 sa0 = 0 sa1 = 0 sa3 = 0 dl0 = 1n dl1 = 1n dl2 = 1n dl3 = 1n dl4 = 1n lowx0 = 0 lowx2 = 0 lowx4 = 0
Vdd vdd 0 dc {vdd}
Vck_x ck_x 0 pwl(0 {vdd} {0.949u + 2n} {vdd} {0.949u + 2n + tr} {lowx0} {1.5u + 2n} 0 {1.5u + 2n + tr} {vdd} {1.95u + 2n} {vdd} {1.95u + 2n + tr} {lowx2} {2.5u + 2n} 0 {2.5u + 2n + tr} {vdd} {2.95u + 2n} {vdd} {2.95u + 2n + tr} {lowx4})
Vckb_x ckb_x 0 pwl(0 0 {0.949u + 2n - sx0} 0 {0.949u + 2n - sx0 + tr} {vdd} {1.5u + 2n} {vdd} {1.5u + 2n + tr} 0 {1.95u + 2n - sx2} 0 {1.95u + 2n - sx2 + tr} {vdd} {2.5u + 2n} {vdd} {2.5u + 2n + tr} 0 {2.95u + 2n - sx4} 0 {2.95u + 2n - sx4 + tr} {vdd})
Vck_a2 ck_a2 0 pwl(0 {vdd} {0.949u + 2n} {vdd} {0.949u + 2n + tr} 0 {1u + 2n} 0 {1u + 2n + tr} {vdd} {1.45u + 2n} {vdd} {1.45u + 2n + tr} 0 {2u + 2n} 0 {2u + 2n + tr} {vdd} {2.45u + 2n} {vdd} {2.45u + 2n + tr} 0)
Vckb_a2 ckb_a2 0 pwl(0 0 {0.949u + 2n - sa0} 0 {0.949u + 2n - sa0 + tr} {vdd} {1u + 2n} {vdd} {1u + 2n + tr} 0 {1.45u + 2n - sa1} 0 {1.45u + 2n - sa1 + tr} {vdd} {2u + 2n} {vdd} {2u + 2n + tr} 0 {2.45u + 2n - sa3} 0 {2.45u + 2n - sa3 + tr} {vdd})
Vck_rp2 ck_rp2 0 pwl(0 {vdd} {0.949u + 2n + dl0} {vdd} {0.949u + 2n + dl0 + tr} 0 {1.5u + 2n} 0 {1.5u + 2n + tr} {vdd} {1.95u + 2n + dl2} {vdd} {1.95u + 2n + dl2 + tr} 0 {2.5u + 2n} 0 {2.5u + 2n + tr} {vdd} {2.95u + 2n + dl4} {vdd} {2.95u + 2n + dl4 + tr} 0)
Vckb_rp2 ckb_rp2 0 pwl(0 0 {0.949u + 2n + dl0} 0 {0.949u + 2n + dl0 + tr} {vdd} {1.5u + 2n} {vdd} {1.5u + 2n + tr} 0 {1.95u + 2n + dl2} 0 {1.95u + 2n + dl2 + tr} {vdd} {2.5u + 2n} {vdd} {2.5u + 2n + tr} 0 {2.95u + 2n + dl4} 0 {2.95u + 2n + dl4 + tr} {vdd})
Vck_rp1 ck_rp1 0 pwl(0 {vdd} {0.949u + 2n + dl0} {vdd} {0.949u + 2n + dl0 + tr} 0 {1u + 2n} 0 {1u + 2n + tr} {vdd} {1.45u + 2n + dl1} {vdd} {1.45u + 2n + dl1 + tr} 0 {2u + 2n} 0 {2u + 2n + tr} {vdd} {2.45u + 2n + dl3} {vdd} {2.45u + 2n + dl3 + tr} 0)
Vckb_rp1 ckb_rp1 0 pwl(0 0 {0.949u + 2n + dl0} 0 {0.949u + 2n + dl0 + tr} {vdd} {1u + 2n} {vdd} {1u + 2n + tr} 0 {1.45u + 2n + dl1} 0 {1.45u + 2n + dl1 + tr} {vdd} {2u + 2n} {vdd} {2u + 2n + tr} 0 {2.45u + 2n + dl3} 0 {2.45u + 2n + dl3 + tr} {vdd})
Vck_r ck_r 0 pwl(0 {vdd} {0.949u + 2n + dl0} {vdd} {0.949u + 2n + dl0 + tr} 0)
Vckb_r ckb_r 0 pwl(0 0 {0.949u + 2n + dl0} 0 {0.949u + 2n + dl0 + tr} {vdd})
Vck_p1 ck_p1 0 pwl(0 0 {1u + 2n} 0 {1u + 2n + tr} {vdd} {1.45u + 2n + dl1} {vdd} {1.45u + 2n + dl1 + tr} 0 {2u + 2n} 0 {2u + 2n + tr} {vdd} {2.45u + 2n + dl3} {vdd} {2.45u + 2n + dl3 + tr} 0)
Vckb_p1 ckb_p1 0 pwl(0 {vdd} {1u + 2n} {vdd} {1u + 2n + tr} 0 {1.45u + 2n + dl1} 0 {1.45u + 2n + dl1 + tr} {vdd} {2u + 2n} {vdd} {2u + 2n + tr} 0 {2.45u + 2n + dl3} 0 {2.45u + 2n + dl3 + tr} {vdd})
Vck_p2 ck_p2 0 pwl(0 0 {1.5u + 2n} 0 {1.5u + 2n + tr} {vdd} {1.95u + 2n + dl2} {vdd} {1.95u + 2n + dl2 + tr} 0 {2.5u + 2n} 0 {2.5u + 2n + tr} {vdd} {2.95u + 2n + dl4} {vdd} {2.95u + 2n + dl4 + tr} 0)
Vckb_p2 ckb_p2 0 pwl(0 {vdd} {1.5u + 2n} {vdd} {1.5u + 2n + tr} 0 {1.95u + 2n + dl2} 0 {1.95u + 2n + dl2 + tr} {vdd} {2.5u + 2n} {vdd} {2.5u + 2n + tr} 0 {2.95u + 2n + dl4} 0 {2.95u + 2n + dl4 + tr} {vdd})
