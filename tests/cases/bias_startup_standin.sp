* Written for tests/test_bench_decks.py: the circuit of benches/bias_startup.sp replaced by two supply
* loads. The ramped copy draws final_ua x v(ctl)/VDD, where ctl follows VDD through an RC of tau_us fed
* from a copy of VDD (so the RC draws nothing from the supply measured); the live copy draws live_ua.
* The test sets the first .param line and adds the deck's own .control block.
.param final_ua = 30 live_ua = 30 tau_us = 2
.param vdd = 1.2
.param tramp = 10u
Vddr vddr 0 pwl(0 0 {tramp} {vdd})
Ectl r 0 vddr 0 1
Rc r ctl {tau_us*1e-6/1e-9}
Cc ctl 0 1n
Bload vddr 0 i = {final_ua*1e-6} * v(ctl) / {vdd}
Vddl vddl 0 dc {vdd}
Rlive vddl nb_live {vdd/(live_ua*1e-6)}
Rnb nb_live 0 1m
