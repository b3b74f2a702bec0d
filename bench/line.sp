* line: VREF over VDD 1.08..1.32 V at the corner's temperature (DC sweep of the supply,
* which starts from the corner's vdd). EN and TRIM2 are tied to the swept supply through
* 1 kohm. Run by lawmote.settled (the bench's command): the sweep's first point starts Newton
* from every node's voltage at the end of a settle transient of this deck (EN rising from 1 to
* 2 us). Prints mv_per_v = (max - min of VREF)/0.24 V and ibias_min_na over the sweep.
.include ../netlist/lawmote_ref.sp
.include ../netlist/lawmote_open.sp
.include ../netlist/lawmote.sp
* the wiring between the blocks, from the assembled top's extraction (make wires), on the
* hierarchy's nets by name
.include ../build/wires/lawmote_wires.sp
VDD vdd 0 {vdd}
* EN: in the settle transient a pulse, low at t = 0, rising from 1 to 2 us; in the analysis the pulse's
* DC value (0 V) in series with a copy of the swept supply (EEN, gain 0 in the settle pass,
* set to 1 by the analysis's control), so that EN follows VDD as a tied pin does
VEN ens pe PWL(0 0 1u 0 2u {vdd})
EEN pe 0 vdd 0 0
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
alter een gain = 1
save v(vref) i(vib)
dc VDD 1.08 1.32 0.01
let mv_per_v = (vecmax(v(vref)) - vecmin(v(vref)))/0.24*1e3
let ibias_min_na = vecmin(i(vib))*1e9
let vref_lo_v = v(vref)[0]
let vref_hi_v = v(vref)[24]
print mv_per_v ibias_min_na vref_lo_v vref_hi_v
.endc
.end
