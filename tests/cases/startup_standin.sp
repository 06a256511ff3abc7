* Written for tests/test_bench_decks.py: the circuit of benches/startup.sp replaced by three supply
* loads, each a subcircuit with a node nbias held at nb_v (the deck reads v(xlive.nbias)).
* - ramp: draws final_ua x v(ctl)/VDD, where ctl follows the ramped VDD through an RC of tau_us fed
*   from a copy of VDD (so the RC draws nothing from the supply measured);
* - live: draws live_ua;
* - dead: draws dead_ua x v(ctl)/VDD, where ctl follows a step from 0 to VDD at 1 us (the bench's
*   clamp letting go) through an RC of dead_tau_us.
* The test sets the first .param line and adds the deck's own .control block.
.param final_ua = 30 live_ua = 30 tau_us = 2 dead_ua = 30 dead_tau_us = 1 nb_v = 0.42
.param vdd = 1.2
.param tramp = 10u

.subckt standin_load vdd step i_ua=30 tau_us=1 nb=0.42
Ectl r 0 step 0 1
Rc r ctl {tau_us*1e-6/1e-9}
Cc ctl 0 1n
Bload vdd 0 i = {i_ua*1e-6} * v(ctl) / 1.2
Vnb nbias 0 {nb}
.ends

Vddr vddr 0 pwl(0 0 {tramp} {vdd})
Xramp vddr vddr standin_load i_ua={final_ua} tau_us={tau_us}

Vddl vddl 0 dc {vdd}
Rlive vddl nb_live {vdd/(live_ua*1e-6)}
Rnb nb_live 0 1m
Xlive vddl vddl standin_load i_ua=0 nb={nb_v}

Vddd vddd 0 dc {vdd}
Vstep stepd 0 pwl(0 0 1u 0 1.01u {vdd})
Xdead vddd stepd standin_load i_ua={dead_ua} tau_us={dead_tau_us}
