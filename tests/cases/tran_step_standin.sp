* Written for tests/test_tran_step.py: a ratio-bench stand-in whose err_pct grows with its point count,
* so that a tighter step ceiling moves it by a known amount (about 1e-4 % a point).
V1 a 0 pulse(0 1 0 1n 1n 100n 200n)
R1 a b 1k
C1 b 0 10p
.control
tran 1n 1u 0 10n
let n = length(time)
let err_pct = 0.1 + n*1e-4
echo "err_pct = $&err_pct"
echo "dv10_v = 0.001"
.endc
.end
