* buf_stability: loop gain of the drawn lawmote_buf alone in unity gain, 2 pF on VREF
* The loop is opened at VFB by the AC source VLOOP in series (T = -v(vref)/v(vfb)); pm_deg is
* 180 + the phase of T where |T| = 1. The buffer is driven as in the circuit: the reference
* proper (lawmote_ref, from its schematic, enabled through 1 kohm as the enable buffer drives
* it) gives VR and VGP at each corner, and its tail is biased through the bias bank's NMOS
* diode (w=1u l=4u) fed from the bank's XMF (4 PMOS units of 0.75/3 um on VGP): kit devices
* standing in for the bias bank (lawmote_bias XMF, XMBN), whose own bench judges it drawn.
* VR is also loaded by the bias bank's MB gates (16 x 0.35/4 um), as in the chip.
* Prints pm_deg, ugf_hz, dc_gain_db, itail_ua (the buffer's supply current less the
* reference's: its tail, the mirror and the leakage) and vref_v at the operating point.
.include ../netlist/lawmote_ref.sp
.include ../netlist/lawmote_buf.sp
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
RENI vdd eni 1k
RENB enb 0 1k
XREF vddr 0 eni enb vgp vr lawmote_ref
* stand-ins for the bias bank: XMF on VGP into the NMOS diode VBN (lawmote_bias XMF, XMBN)
XMF  vbn vgp vddr vddr sg13_lv_pmos w=0.75u l=3u ng=1 m=4
XMBN vbn vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
* the bias bank's MB gates on VR (drain, source and bulk at VSS)
XLMB 0 vr 0 0 sg13_lv_nmos w=0.35u l=4u ng=1 m=16
* VREF trim at the mid code 15 (VTRIM3..VTRIM0 high, VTRIM4 low): the untrimmed VREF, at
* which every row is taken
RV4 vtrim4 0 1k
RV3 vdd vtrim3 1k
RV2 vdd vtrim2 1k
RV1 vdd vtrim1 1k
RV0 vdd vtrim0 1k
XDUT vdd 0 eni enb vbn vr vfb vref vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 lawmote_buf
VLOOP vfb vref DC 0 AC 1
CL vref 0 2p
* a start for the operating point on the running branch (a guess only, not a constraint), on
* the bench's nets, lawmote_ref's labelled nets and the buffer's inner nets, which keep their
* schematic names when extracted (values from the tt operating point)
.nodeset v(vgp)={vdd-0.35} v(vr)=0.54 v(xref.vgn)=0.15 v(xref.xcore.vgc)=0.61 v(xref.xcore.vx)=0.075
+ v(xref.xsu.s)={vdd} v(vref)=0.6 v(vbn)=0.23 v(xdut.g)={vdd-0.42} v(xdut.tail)=0.2 v(xdut.x1)=0.34
+ v(xdut.x2)=0.39
* Newton from these guesses still needs ngspice's gmin or source stepping here; at ss, -20 C
* with the configuration's reltol of 1e-4 source stepping gave up and ngspice fell back to a
* transient operating point. The relative tolerance of 1e-3 for this deck lets source
* stepping finish at every corner (VREF moves by 0.05 mV at ss, pm_deg by less than 0.01 deg).
.option itl1=500 reltol=1e-3
.control
save v(vref) v(vfb) i(vdd) v(vbn)
op
let itail_ua = -i(vdd)*1e6
let vref_v = v(vref)
print itail_ua vref_v
ac dec 50 1 1g
let tloop = -v(vref)/v(vfb)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf_hz
let pm_deg = 180 + ph_ugf
let dc_gain_db = tdb[0]
print pm_deg dc_gain_db
.endc
.end
