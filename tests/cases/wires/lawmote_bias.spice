* a hand-written extraction of lawmote_bias for tests/test_wires.py
.subckt lawmote_bias VDD VSS ENI ENB VGP VR TRIM0 TRIM1 TRIM2 VBN IBIAS
C0 vgb VSS 1f
C1 VR VSS 1f
C2 IBIAS VSS 1f
.ends lawmote_bias
