* Stand-in for mismatch_amp in the supply bench (tests/test_block_decks.py): a 12 kOhm resistor
* across the supply (100 uA at 1.2 V) and 50 uA more drawn while P1 is high. P1 is high for 450
* ns of each 1 us cycle counting half of each 1 ns edge, so the cycle average is
* 100 + 50 x 0.45 = 122.5 uA and the peak 150 uA.
.subckt mismatch_amp VIN VCM RST P1 P2 OUT HOLD VDD VSS
Rload VDD VSS 12k
Bp1 VDD VSS i = 50u*v(P1, VSS)/1.2
Rout OUT VCM 1k
Rhold HOLD VCM 1k
.ends mismatch_amp
