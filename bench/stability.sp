* stability: AC loop gain of the buffer at its operating point with 2 pF, loop opened at VFB
* The deck instantiates lawmote_open, the very netlist (blocks and wire loads) that the top
* cell lawmote closes, with VFB fed from VREF through the AC source VLOOP instead of the
* top cell's wire: T = -v(vref)/v(vfb).
* Prints pm_deg (180 + phase of T where |T| = 1), ugf_hz, dc_gain_db, ibias_na and ibias_min_na.
* Run by lawmote.settled (the bench's command): the operating point starts Newton from every
* node's voltage at the end of a settle transient of this same deck (EN rising at 1 us).
.include ../netlist/lawmote_ref.sp
.include ../netlist/lawmote_open.sp
* the wiring between the blocks, from the assembled top's extraction (make wires), on the
* hierarchy's nets by name
.include ../build/wires/lawmote_wires.sp
* the top's share of the leaves' inner nets (the metal it lays over them), by hierarchical name
.include ../build/wires/lawmote_open_inner.sp
VDD vdd 0 {vdd}
* EN: high in DC (the analysis); in the settle transient low at t = 0, rising at 1 us
VEN ens 0 DC {vdd} PWL(0 0 1u 0 1.001u {vdd})
REN ens en 1k
RT2 vdd trim2 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
* VREF trim at the mid code 15 (VTRIM3..VTRIM0 high, VTRIM4 low): the untrimmed VREF, at
* which every row is taken
RV4 vtrim4 0 1k
RV3 vdd vtrim3 1k
RV2 vdd vtrim2 1k
RV1 vdd vtrim1 1k
RV0 vdd vtrim0 1k
XDUT vdd 0 en trim0 trim1 trim2 vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vfb vref ibias lawmote_open
XW 0 xdut.eni xdut.enb xdut.vgp xdut.vr xdut.vbn vref ibias en trim0 trim1 trim2 vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 lawmote_wires
VLOOP vfb vref DC 0 AC 1
CL vref 0 2p
VIB ibias 0 0.5
* Newton's iteration budget for the operating point (itl1) and each gmin step (itl2), and gmin
* steps of 3 rather than 10 (gminfactor), kept from before the settle pass: with guesses on a
* few named nets only, Newton diverged at ss, -20 C (the nodes between off stacked devices see
* 1e-14 S or less; the kit's PSP adds no gmin) and the operating point came from ngspice's
* transient fallback; the post script's log check fails the run on that fallback
.option itl1=1000 itl2=1000 gminfactor=3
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
