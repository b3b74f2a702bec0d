* a hand-written extraction of lawmote_en for tests/test_wires.py
.subckt lawmote_en VDD VSS EN ENI ENB
C0 n1 VSS 0.2f
C1 EN VSS 0.5f
.ends lawmote_en
