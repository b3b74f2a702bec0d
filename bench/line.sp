* line: VREF over VDD 1.08..1.32 V at the corner's temperature (DC sweep of the supply from
* 1.08 V up, whatever the corner's vdd). EN and TRIM2 are tied to the swept supply through
* 1 kohm. Run by lawmote.settled (the bench's command): the sweep's first point, at 1.08 V,
* starts Newton from every node's voltage at the end of a settle transient of this deck at
* 1.08 V (EN rising at 1 us). Prints mv_per_v = (max - min of VREF)/0.24 V and
* ibias_min_na over the sweep.
.include ../netlist/lawmote_ref.sp
.include ../netlist/lawmote_open.sp
.include ../netlist/lawmote.sp
* the wiring between the blocks, from the assembled top's extraction (make wires), on the
* hierarchy's nets by name
.include ../build/wires/lawmote_wires.sp
* the top's share of the leaves' inner nets (the metal it lays over them), by hierarchical name
.include ../build/wires/lawmote_inner.sp
VDD vdd 0 {vdd}
* EN follows the supply as a tied pin does: VDD times a control that is 1 in DC (the sweep)
* and, in the settle transient, 0 at t = 0 rising to 1 at 1 us
VENC enc 0 DC 1 PWL(0 0 1u 0 1.001u 1)
EEN ens 0 vol='v(vdd)*v(enc)'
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
XDUT vdd 0 en trim0 trim1 trim2 vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vref ibias lawmote
XW 0 xdut.xo.eni xdut.xo.enb xdut.xo.vgp xdut.xo.vr xdut.xo.vbn vref ibias en trim0 trim1 trim2 vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 lawmote_wires
CL vref 0 2p
VIB ibias 0 0.5
* Newton's iteration budget for the operating point (itl1) and each sweep point (itl2), so
* that every point converges by Newton and gmin or source stepping, never by ngspice's
* transient fallback (the post script's log check fails the run otherwise)
.option itl1=1000 itl2=1000
.control
save v(vref) i(vib)
dc VDD 1.08 1.32 0.01
let mv_per_v = (vecmax(v(vref)) - vecmin(v(vref)))/0.24*1e3
let ibias_min_na = vecmin(i(vib))*1e9
let vref_lo_v = v(vref)[0]
let vref_hi_v = v(vref)[24]
print mv_per_v ibias_min_na vref_lo_v vref_hi_v
.endc
.end
