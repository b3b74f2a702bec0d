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
* Run by lawmote.settled (the bench's command): the operating point starts Newton from every
* node's voltage at the end of a settle transient of this deck (ENI rising and ENB falling
* at 1 us).
.include ../netlist/lawmote_ref.sp
.include ../netlist/lawmote_buf.sp
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
* ENI high and ENB low in DC (the analysis); in the settle transient the other way at t = 0,
* switching at 1 us
VENI enis 0 DC {vdd} PWL(0 0 1u 0 1.001u {vdd})
RENI enis eni 1k
VENB enbs 0 DC 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
RENB enbs enb 1k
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
* Newton's budget for the operating point, as the whole circuit's stability bench. Before the
* settle pass, Newton from guesses on a few named nets needed gmin or source stepping here, and
* at ss, -20 C (reltol 1e-4) the operating point came from ngspice's transient fallback
.option itl1=1000 itl2=1000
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
