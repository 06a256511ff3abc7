* Written for tests/test_mc_sigma.py: the two lines of the kit's capacitors_mod_mismatch.lib that
* benches/studies/mc_sigma.py reads, as the kit spells them.
.param mm_ok=1
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
