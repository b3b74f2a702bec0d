* vtrim_tempco: VREF over -20..85 C at one VREF trim code (review R27), the code a run parameter
* Run as `signoff sim tempco/lawmote_tempco.toml vtrim_tempco --corner C --at code=0,1,...,31`
* (make vtrim-tempco; the parameter code is given to each run as .param code). Run by
* lawmote.settled (the bench's command): the sweep's first point, at -20 C, starts Newton from
* every node's voltage at the end of a settle transient of this deck at -20 C at that code (EN
* rising at 1 us). The circuit is bench/trim_sweep.sp's without the search's pick.
* Prints ppm_per_c (the box drift, as the drift bench's extractor computes it: (max - min of
* VREF)/(VREF at 27 C x 105 C)), vref27_v and ibias_min_na over the sweep.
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
* the code's bits, static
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
.options method=gear reltol=1e-4
* Newton's budget for the operating point and each sweep point, as the drift bench's
.option itl1=1000 itl2=1000
.control
save v(vref) i(vib)
dc temp -20 85 1
let vt = v(vref)
let vref27_v = vt[47]
let ppm_per_c = (vecmax(vt) - vecmin(vt))/(vt[47]*105)*1e6
let ibias_min_na = vecmin(i(vib))*1e9
print ppm_per_c vref27_v ibias_min_na
.endc
.end
