* a hand-written extraction of lawmote_buf for tests/test_wires.py
.subckt lawmote_buf VDD VSS ENI ENB VBN VR VFB VREF VTRIM0 VTRIM1 VTRIM2 VTRIM3 VTRIM4
X0 tail VBN VSS VSS sg13_lv_nmos ad=1f as=1f w=1u l=4u pre_layout=0
C0 tail VSS 1.5f
C1 VREF VFB 1f
C2 VBN VSS 1f
C3 VR VSS 1f
C4 VTRIM0 VSS 1f
.ends lawmote_buf
