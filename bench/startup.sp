* startup: VDD ramps 0 -> vdd in 100 us with EN high (EN and TRIM2 follow the supply
* through 1 kohm); run to 130 us. The settling finder (post script) reads startup.raw and
* prints t_settle_us = max(0, last exit from the 1 % band - ramp end), which a dead core
* fails because its final value lies outside the window. Prints vref_v and ibias_na at the end.
.include ../netlist/lawmote_ref.sp
.include ../netlist/lawmote_open.sp
.include ../netlist/lawmote.sp
* the wiring between the blocks, from the assembled top's extraction (make wires), on the
* hierarchy's nets by name
.include ../build/wires/lawmote_wires.sp
* the top's share of the leaves' inner nets (the metal it lays over them), by hierarchical name
.include ../build/wires/lawmote_inner.sp
VDD vdd 0 PWL(0 0 100u {vdd})
REN vdd en 1k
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
.options method=gear reltol=1e-4
.control
save v(vref) i(vib)
* uic: the run starts from every node at 0 V, which is the circuit's state with the supply at
* 0 V; the operating point of that dead circuit (no device conducts) was out of Newton's reach
* at ss, -20 C once the VREF trim's trees were in, and came from ngspice's transient fallback
tran 10n 130u uic
meas tran vref_v avg v(vref) from=128u to=130u
meas tran ib avg i(vib) from=128u to=130u
let ibias_na = ib*1e9
print vref_v ibias_na
write startup.raw v(vref)
.endc
.end
