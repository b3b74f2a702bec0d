* trim_sweep: the trim search's second deck, VREF over -20..85 C at the code the first deck picked
* Run by lawmote.settled after bench/trim_search.sp, which passes the picked code as .param code
* (so this deck does not run alone) and the scan's VREF at that code as .param vref_pick_v. The
* netlist below is the first deck's device for device (only the sources differ), so the sign-off's
* mismatch sample is the same part: pick_gap_mv, |VREF at 27 C here - the scan's VREF at the
* code|, shows it. The sweep's first point, at -20 C, starts Newton from every node's voltage at
* the end of a settle transient of this deck at -20 C (EN rising at 1 us).
* Prints err27_mv (|VREF - 0.600 V| at 27 C), errt_mv (the largest |VREF - 0.600 V| over the
* sweep), vref27_v, pick_gap_mv, ppm_per_c (the box drift at the picked code, as the drift
* bench's extractor computes it) and ibias_min_na over the sweep (the core runs at every
* temperature).
.include ../netlist/lawmote_ref.sp
.include ../netlist/lawmote_open.sp
.include ../netlist/lawmote.sp
* the wiring between the blocks, from the assembled top's extraction (make wires), on the
* hierarchy's nets by name
.include ../build/wires/lawmote_wires.sp
* the top's share of the leaves' inner nets (the metal it lays over them), by hierarchical name
.include ../build/wires/lawmote_inner.sp
VDD vdd 0 {vdd}
* EN: high in DC (the sweep); in the settle transient low at t = 0, rising at 1 us
VEN en_s 0 DC {vdd} PWL(0 0 1u 0 1.001u {vdd})
REN en_s en 1k
RT2 vdd trim2 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
* the picked code's bits, static
VC0 c0s 0 {vdd*(code - 2*floor(code/2))}
VC1 c1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VC2 c2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VC3 c3s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
VC4 c4s 0 {vdd*(floor(code/16) - 2*floor(code/32))}
RV0 c0s vtrim0 1k
RV1 c1s vtrim1 1k
RV2 c2s vtrim2 1k
RV3 c3s vtrim3 1k
RV4 c4s vtrim4 1k
XDUT vdd 0 en trim0 trim1 trim2 vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vref ibias lawmote
XW 0 xdut.xo.eni xdut.xo.enb xdut.xo.vgp xdut.xo.vr xdut.xo.vbn vref ibias en trim0 trim1 trim2 vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 lawmote_wires
CL vref 0 2p
VIB ibias 0 0.5
* the scan's VREF at the code, as a source's value for the control to read
VPICK pick 0 DC {vref_pick_v}
.options method=gear reltol=1e-4
* Newton's budget for the operating point and each sweep point, as the drift bench's
.option itl1=1000 itl2=1000
.control
save v(vref) i(vib)
dc temp -20 85 1
let vt = v(vref)
let vref27_v = vt[47]
let err27_mv = abs(vt[47] - 0.6)*1e3
let errt_mv = vecmax(abs(vt - 0.6))*1e3
let pick_gap_mv = abs(vt[47] - @vpick[dc])*1e3
let ppm_per_c = (vecmax(vt) - vecmin(vt))/(vt[47]*105)*1e6
let ibias_min_na = vecmin(i(vib))*1e9
print vref27_v err27_mv errt_mv pick_gap_mv ppm_per_c ibias_min_na
write trim_sweep.raw v(vref)
.endc
.end
