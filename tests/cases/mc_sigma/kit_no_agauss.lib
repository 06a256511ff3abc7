* Written for tests/test_mc_sigma.py: a mismatch library without the cap_carea_mm line.
.param mm_ok=1
.param cap_carea_mm=1
