* stability: AC loop gain of the buffer at its operating point with 2 pF, loop opened at VFB
* The blocks are instantiated as in the top cell lawmote, with its wire loads, except that
* VFB is fed from VREF through the AC source VLOOP: T = -v(vref)/v(vfb).
* Prints pm_deg (180 + phase of T where |T| = 1), ugf_hz, ibias_na and ibias_min_na.
.include ../netlist/lawmote_ref.sp
VDD vdd 0 {vdd}
REN vdd en 1k
RT2 vdd trim2 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
XEN   vdd 0 en eni enb lawmote_en
XREF  vdd 0 eni enb vgp vr lawmote_ref
XBIAS vdd 0 eni enb vgp vr trim0 trim1 trim2 vbn ibias lawmote_bias
XBUF  vdd 0 eni enb vbn vr vfb vref lawmote_buf
XCW1  eni   0 cparasitic c=10f
XCW2  enb   0 cparasitic c=10f
XCW3  vgp   0 cparasitic c=8f
XCW4  vr    0 cparasitic c=5f
XCW5  vbn   0 cparasitic c=5f
XCW6  vref  0 cparasitic c=10f
XCW7  ibias 0 cparasitic c=5f
XCW8  en    0 cparasitic c=10f
XCW9  trim0 0 cparasitic c=10f
XCW10 trim1 0 cparasitic c=10f
XCW11 trim2 0 cparasitic c=10f
VLOOP vfb vref DC 0 AC 1
CL vref 0 2p
VIB ibias 0 0.5
.nodeset v(vgp)={vdd-0.35} v(xref.vgn)=0.18 v(xref.xcore.vgc)=0.6 v(xref.xcore.vx)=0.07 v(xref.xsu.s)={vdd}
.control
save v(vref) v(vfb) i(vib)
op
let ibias_na = i(vib)*1e9
let ibias_min_na = ibias_na
print ibias_na ibias_min_na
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
