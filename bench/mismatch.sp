* mismatch: one fixed-seed sample of VREF, buffer offset included (the sign-off draws the
* samples). A short settle transient: EN rises at 0.5 us, VREF is read at 10 us.
.include ../netlist/lawmote_ref.sp
.include ../netlist/lawmote_open.sp
.include ../netlist/lawmote.sp
* the wiring between the blocks, from the assembled top's extraction (make wires), on the
* hierarchy's nets by name
.include ../build/wires/lawmote_wires.sp
* the top's share of the leaves' inner nets (the metal it lays over them), by hierarchical name
.include ../build/wires/lawmote_inner.sp
VDD vdd 0 {vdd}
VEN ens 0 PWL(0 0 0.5u 0 0.501u {vdd})
REN ens en 1k
VT2 t2s 0 {vdd}
RT2 t2s trim2 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
* VREF trim at the mid code 15 (VTRIM3..VTRIM0 high, VTRIM4 low): the untrimmed VREF, at
* which every row is taken
VV3 v3s 0 {vdd}
RV4 vtrim4 0 1k
RV3 v3s vtrim3 1k
RV2 v3s vtrim2 1k
RV1 v3s vtrim1 1k
RV0 v3s vtrim0 1k
XDUT vdd 0 en trim0 trim1 trim2 vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vref ibias lawmote
XW 0 xdut.xo.eni xdut.xo.enb xdut.xo.vgp xdut.xo.vr xdut.xo.vbn vref ibias en trim0 trim1 trim2 vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 lawmote_wires
CL vref 0 2p
VIB ibias 0 0.5
.options method=gear reltol=1e-4
.control
save v(vref) i(vib)
tran 1n 10u
meas tran vref_at avg v(vref) from=9.5u to=10u
meas tran ib avg i(vib) from=9.5u to=10u
let vref_mv = vref_at*1e3
let ibias_na = ib*1e9
print vref_mv ibias_na
.endc
.end
