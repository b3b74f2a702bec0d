* gates: a hand-written hierarchy for tests/test_gate_area.py (layout/lawmote_netlist.py)
* A drives: XN (0.5 x 0.13, m = 2) and XP (2 fingers, w = 1 total, l = 1) in inv, which top
* places twice (once with m = 3); B drives one gate on a continued line; C only a drain.
.include gates_inv.sp
.subckt top A B C VDD VSS
X1 A y1 VDD VSS inv
X2 A y2 VDD VSS inv m=3
XB y3 B
+ VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XC C y3 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XCAP C VSS cap_cmim w=4u l=4u
.ends top
