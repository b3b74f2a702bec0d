* wires_inner: ngspice reaches a leaf's inner net from the top by its hierarchical name
* (tests/test_wires.py). A leaf's inner net xcore_vgc, three levels down (XDUT lawmote, XO
* lawmote_open, XREF lawmote_ref), is charged through 1 Gohm with nothing else on it; the
* included lawmote_inner.sp (written by tools/wires.py from tests/cases/wires) adds 3 fF there:
* tau = 3 us, so v(xcore_vgc) at 3 us is 1 - 1/e. Without the load it would follow at once.
.subckt cparasitic PLUS MINUS c=0
C1 PLUS MINUS {c}
.ends cparasitic
.subckt lawmote_ref a
R1 a xcore_vgc 1g
.ends lawmote_ref
.subckt lawmote_open a
XREF a lawmote_ref
.ends lawmote_open
.subckt lawmote a
XO a lawmote_open
.ends lawmote
.include lawmote_inner.sp
V1 a 0 PWL(0 0 1n 1)
XDUT a lawmote
.control
set num_threads=1
tran 10n 6u
meas tran v3us find v(xdut.xo.xref.xcore_vgc) at=3u
print v3us
.endc
.end
