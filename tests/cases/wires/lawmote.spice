* a hand-written flat extraction of the top for tests/test_wires.py (not Magic's): each
* inter-block net once, and inner nets of the leaves under their instance paths' prefixes
.subckt lawmote VDD VSS EN TRIM0 TRIM1 TRIM2 VTRIM0 VTRIM1 VTRIM2 VTRIM3 VTRIM4 VREF IBIAS
X0 xo_xref_xcore_vx xo_xref_xcore_vgc VSS VSS sg13_lv_nmos ad=1f as=1f w=1u l=1u pre_layout=0
X1 xo_xbuf_tail xo_vbn VSS VSS sg13_lv_nmos ad=1f as=1f w=1u l=4u pre_layout=0
* lawmote_ref's inner nets: VGC gains 3 fF of Metal4 over it; VX reads 0.5 fF under its own
* extraction's (a negative rest, taken as 0)
C0 xo_xref_xcore_vgc VSS 5f
C1 xo_xref_xcore_vgc xo_xref_xcore_vx 1f
C2 xo_xref_xcore_vx VSS 0.5f
* lawmote_buf's tail gains 0.5 fF; lawmote_bias's VGB and lawmote_en's n1 gain nothing
C3 xo_xbuf_tail VSS 2e-15
C4 xo_xbias_vgb VSS 1f
C5 xo_xen_n1 VSS 0.2f
* the nets between blocks and the pins
C10 xo_eni VSS 4f
C11 xo_enb VSS 4f
C12 xo_vgp VSS 3f
C13 xo_vr VSS 3f
C14 xo_vbn VSS 3f
C15 VREF VSS 3f
C16 IBIAS VSS 2f
C17 EN VSS 2f
C18 TRIM0 VSS 2f
C19 TRIM1 VSS 2f
C20 TRIM2 VSS 2f
C21 VTRIM0 VSS 2f
C22 VTRIM1 VSS 2f
C23 VTRIM2 VSS 2f
C24 VTRIM3 VSS 2f
C25 VTRIM4 VSS 2f
.ends lawmote
