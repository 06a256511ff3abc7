* Written for tests/test_bench_decks.py: the circuit of benches/ota_ac.sp replaced by ideal elements with a
* known answer (60 dB, poles at 1 kHz and 20 MHz, 100 uA from vdd and 30 uA from vddb); the test adds the
* deck's own .control block.
Vdd vdd 0 dc 1.2
Vddb vddb 0 dc 1.2
Vcm cm 0 dc 0.65
Vin inp cm dc 0 ac 1
* two-pole OTA: gm 100 uS into 10 Mohm || 15.9 pF (1 kHz), then a 1 kohm / 7.96 pF pole at 20 MHz
G1 0 a inp inn 100u
R1 a 0 10Meg
C1 a 0 15.915p
E2 b 0 a 0 1
R2 b out 1k
C2 out 0 7.9577p
Rb vddb 0 40k
Ro vdd 0 12k
Lfb out inn 1e6
Cin inn 0 1
