* trim: IBIAS over the trim codes 0..7 (TRIM2..TRIM0 through 1 kohm, 1 ns edges), EN high
* from 0.5 us; each code is held 3 us from 4 us on and IBIAS is read over its last 0.5 us.
* Prints IBIAS at each code, the smallest and largest step between neighbouring codes
* (6.25 nA each when the decode is right), and ibias_min_na.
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
VT0 t0s 0 PWL(0 0 7u 0 7.001u {vdd} 10u {vdd} 10.001u 0 13u 0 13.001u {vdd} 16u {vdd} 16.001u 0 19u 0 19.001u {vdd} 22u {vdd} 22.001u 0 25u 0 25.001u {vdd})
VT1 t1s 0 PWL(0 0 10u 0 10.001u {vdd} 16u {vdd} 16.001u 0 22u 0 22.001u {vdd})
VT2 t2s 0 PWL(0 0 16u 0 16.001u {vdd})
RT0 t0s trim0 1k
RT1 t1s trim1 1k
RT2 t2s trim2 1k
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
save i(vib)
tran 2n 28u
meas tran ib0 avg i(vib) from=6.4u to=6.9u
meas tran ib1 avg i(vib) from=9.4u to=9.9u
meas tran ib2 avg i(vib) from=12.4u to=12.9u
meas tran ib3 avg i(vib) from=15.4u to=15.9u
meas tran ib4 avg i(vib) from=18.4u to=18.9u
meas tran ib5 avg i(vib) from=21.4u to=21.9u
meas tran ib6 avg i(vib) from=24.4u to=24.9u
meas tran ib7 avg i(vib) from=27.4u to=27.9u
let codes = vector(8)
let codes[0] = ib0*1e9
let codes[1] = ib1*1e9
let codes[2] = ib2*1e9
let codes[3] = ib3*1e9
let codes[4] = ib4*1e9
let codes[5] = ib5*1e9
let codes[6] = ib6*1e9
let codes[7] = ib7*1e9
let steps = codes[1,7] - codes[0,6]
let step_min_na = vecmin(steps)
let step_max_na = vecmax(steps)
let ibias_min_na = vecmin(codes)
let ibias_code0_na = codes[0]
let ibias_code4_na = codes[4]
let ibias_code7_na = codes[7]
print step_min_na step_max_na ibias_min_na ibias_code0_na ibias_code4_na ibias_code7_na
.endc
.end
