* drift: VREF over temperature, DC sweep -20..85 C in 1 C steps (27 C is a point), EN high
* Run by lawmote.settled (the bench's command): the sweep's first point, at -20 C, starts Newton
* from every node's voltage at the end of a settle transient of this deck at -20 C (EN rising at
* 1 us); the sweep then follows its solution upward.
* The drift extractor (lawmote.measure, the command's --post) reads drift.raw and prints
* the box figure ppm_per_c and vref_v at 27 C. The deck prints ibias_min_na, the lowest
* delivered bias over the sweep, so a sweep that lands in the zero-current state fails.
.include ../netlist/lawmote_ref.sp
.include ../netlist/lawmote_open.sp
.include ../netlist/lawmote.sp
* the wiring between the blocks, from the assembled top's extraction (make wires), on the
* hierarchy's nets by name
.include ../build/wires/lawmote_wires.sp
* the top's share of the leaves' inner nets (the metal it lays over them), by hierarchical name
.include ../build/wires/lawmote_inner.sp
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
XDUT vdd 0 en trim0 trim1 trim2 vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vref ibias lawmote
XW 0 xdut.xo.eni xdut.xo.enb xdut.xo.vgp xdut.xo.vr xdut.xo.vbn vref ibias en trim0 trim1 trim2 vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 lawmote_wires
CL vref 0 2p
VIB ibias 0 0.5
* Newton's iteration budget for the operating point (itl1) and each sweep point (itl2): with
* ngspice's defaults (100 and 50) the sweep's first point at -20 C fell back to a transient
* operating point at tt; with these it converges by Newton and gmin or source stepping at
* tt, ss and ff (the post script's log check fails the run otherwise)
.option itl1=1000 itl2=1000
.control
save v(vref) i(vib)
dc temp -20 85 1
let ibias_min_na = vecmin(i(vib))*1e9
print ibias_min_na
write drift.raw v(vref)
.endc
.end
