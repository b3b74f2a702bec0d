* settle: enable to VREF within 1 %, supply and bias currents, power-down current
* EN low from t = 0 (off state), rising at 2 us; low again at 16 us for 0.5 us and rising
* again at 16.5 us (a drop-out); run to 30 us. EN through 1 kohm with 1 ns edges, TRIM at
* code 4 through 1 kohm, VREF loaded with 2 pF, IBIAS held at 0.5 V by VIB.
* The settling finder (lawmote.measure, run as the bench's post script) reads settle.raw and
* prints the settling times, overshoot_pct (largest excursion above the final value after
* either edge, in %) and q_wake_pc (charge drawn from VDD over the 3 us after the cold edge,
* the delivered bias included, in pC).
.include ../netlist/lawmote_ref.sp
.include ../netlist/lawmote_open.sp
.include ../netlist/lawmote.sp
* the wiring between the blocks, from the assembled top's extraction (make wires), on the
* hierarchy's nets by name
.include ../build/wires/lawmote_wires.sp
* the top's share of the leaves' inner nets (the metal it lays over them), by hierarchical name
.include ../build/wires/lawmote_inner.sp
VDD vdd 0 {vdd}
VEN ens 0 PWL(0 0 2u 0 2.001u {vdd} 16u {vdd} 16.001u 0 16.5u 0 16.501u {vdd})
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
save v(vref) i(vdd) i(vib)
tran 2n 30u
meas tran vref_v avg v(vref) from=15u to=15.9u
meas tran ib avg i(vib) from=15u to=15.9u
meas tran idd avg i(vdd) from=15u to=15.9u
meas tran idd_off avg i(vdd) from=1u to=1.9u
let ibias_na = ib*1e9
let idd_ua = -idd*1e6 - ib*1e6
let idd_off_na = -idd_off*1e9
print vref_v ibias_na idd_ua idd_off_na
write settle.raw v(vref) i(vdd)
.endc
.end
