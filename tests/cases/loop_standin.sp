* Written for tests/test_bench_decks.py: the circuit of benches/loop.sp replaced by ideal elements. For each
* phase CASE (rst, p2, p1), v(x_CASE) = -T v(g_CASE), T an inverting gain a0 with two RC poles (1 kohm
* each) at f1 and f2; the test sets the .param line and adds the deck's own .control block.
.param a0_rst = 1000 f1_rst = 1e4 f2_rst = 20e6 a0_p2 = 1000 f1_p2 = 1e4 f2_p2 = 40e6 a0_p1 = 500 f1_p1 = 1e4 f2_p1 = 60e6
* numparam has no pi
.param two_pi = 6.283185307179586
.subckt two_pole g x a0=1 f1=1 f2=1
Vp g 0 dc 0 ac 1
E1 a 0 g 0 {-a0}
R1 a b 1k
C1 b 0 {1/(two_pi*1e3*f1)}
E2 c 0 b 0 1
R2 c x 1k
C2 x 0 {1/(two_pi*1e3*f2)}
.ends two_pole
Xrst g_rst x_rst two_pole a0={a0_rst} f1={f1_rst} f2={f2_rst}
Xp2 g_p2 x_p2 two_pole a0={a0_p2} f1={f1_p2} f2={f2_p2}
Xp1 g_p1 x_p1 two_pole a0={a0_p1} f1={f1_p1} f2={f2_p1}
