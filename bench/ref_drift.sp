* ref_drift: VR of the drawn lawmote_ref alone, DC sweep of temperature -20..85 C in 1 C steps
* The block is enabled as in the chip (ENI high, ENB low, each through 1 kohm). VR sees only
* gates outside the block: the buffer's VR-side input devices (lawmote_buf XM1B 2/4 um under
* XM1T 32/4 um, ng=8) and the bias bank's MB stack (lawmote_bias, 16 x 0.35/4 um); VGP sees
* the bias bank's XMF (4 PU of 0.75/3 um). The drift extractor (lawmote.measure, the
* bench's post script) reads ref_drift.raw and prints the box figure ppm_per_c of v(vr).
* The deck prints idd_min_ua, the least supply current of the block over the sweep: the
* self-biased core has a zero-current state, and a sweep that lands in it draws almost none.
.include ../netlist/lawmote_ref.sp
VDD vdd 0 {vdd}
RENI vdd eni 1k
RENB enb 0 1k
XDUT vdd 0 eni enb vgp vr lawmote_ref
* loads on VR: gates only (drain, source and bulk at VSS)
XLM1B 0 vr 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
XLM1T 0 vr 0 0 sg13_lv_nmos w=32u l=4u ng=8 m=1
XLMB  0 vr 0 0 sg13_lv_nmos w=0.35u l=4u ng=1 m=16
* load on VGP: the bias bank's XMF, gates only (drain, source and bulk at VDD)
XLMF vdd vgp vdd vdd sg13_lv_pmos w=0.75u l=3u ng=1 m=4
* a start for the operating point on the running branch (a guess only, not a constraint), on
* the ports and on the inner nets that the layout labels (VGN, the core's VGC and VX, the
* start-up's sense node S), so that it still applies to the extracted block
.nodeset v(vgp)={vdd-0.35} v(vr)=0.53 v(xdut.vgn)=0.18 v(xdut.xcore.vgc)=0.6 v(xdut.xcore.vx)=0.07 v(xdut.xsu.s)={vdd}
* Newton needs more than the default 50 iterations at the sweep's first point (-20 C): with
* fewer, ngspice falls back to a transient operating point that is 0.5 mV short of settled,
* which alone moved the ss box figure by 8 ppm/C
.option itl2=1000
.control
save v(vr) i(vdd)
dc temp -20 85 1
let idd_min_ua = vecmin(-i(vdd))*1e6
let idd_max_ua = vecmax(-i(vdd))*1e6
print idd_min_ua idd_max_ua
write ref_drift.raw v(vr)
.endc
.end
