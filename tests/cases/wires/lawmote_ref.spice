* a hand-written extraction of lawmote_ref for tests/test_wires.py
.subckt lawmote_ref VDD VSS ENI ENB VGP VR
X0 xcore_vx xcore_vgc VSS VSS sg13_lv_nmos ad=1f as=1f w=1u l=1u pre_layout=0
C0 xcore_vgc VSS 2f
C1 xcore_vgc xcore_vx 1f
C2 xcore_vx VSS 1f
C3 VR VSS 1f
C4 VGP VDD 1f
C5 ENI VSS 1f
C6 ENB VSS 1f
.ends lawmote_ref
