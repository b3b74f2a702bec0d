* vtrim: VREF at every VREF trim code, 0..31, at the run's temperature and the corner's supply
* EN rises at 0.5 us (1 kohm, a 10 ns edge: with 1 ns and the 4 ns step one trim-search sample
* stopped with "timestep too small" 85 ns after it); from 3 us the pins VTRIM4..VTRIM0 count through the
* codes, one every 3 us (each pin through 1 kohm with 1 ns edges: bit i a pulse of period
* 2^(i+1) x 3 us). A transient, because the circuit's DC operating point takes minutes at each
* code: the stacks that are not selected leave nodes with no conductance to anything. VREF is
* read over the last 0.4 us of each code's window, where a new code has settled within 0.1 mV
* (VR dips by about 80 mV when a newly selected stack's gate takes its charge, and recovers in
* about 2 us). TRIM2 is tied high and TRIM1..0 low through 1 kohm.
* Prints step_min_mv and step_max_mv (the smallest and largest VREF step between neighbouring
* codes; a step below zero is a code out of order), vref_code0_v, vref_mid_v (code 15, the
* untrimmed VREF), vref_code31_v, range_down_mv and range_up_mv (the trim's reach below and
* above the mid code) and ibias_min_na over the code windows.
.include ../netlist/lawmote_ref.sp
.include ../netlist/lawmote_open.sp
.include ../netlist/lawmote.sp
* the wiring between the blocks, from the assembled top's extraction (make wires), on the
* hierarchy's nets by name
.include ../build/wires/lawmote_wires.sp
* the top's share of the leaves' inner nets (the metal it lays over them), by hierarchical name
.include ../build/wires/lawmote_inner.sp
.param t0 = 3u tc = 3u
VDD vdd 0 {vdd}
VEN ens 0 PWL(0 0 0.5u 0 0.51u {vdd})
REN ens en 1k
VT2 t2s 0 {vdd}
RT2 t2s trim2 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
* the code counter: bit i is high over the second half of every 2^(i+1) x tc from t0
VC0 c0s 0 PULSE(0 {vdd} {t0+tc} 1n 1n {tc-1n} {2*tc})
VC1 c1s 0 PULSE(0 {vdd} {t0+2*tc} 1n 1n {2*tc-1n} {4*tc})
VC2 c2s 0 PULSE(0 {vdd} {t0+4*tc} 1n 1n {4*tc-1n} {8*tc})
VC3 c3s 0 PULSE(0 {vdd} {t0+8*tc} 1n 1n {8*tc-1n} {16*tc})
VC4 c4s 0 PULSE(0 {vdd} {t0+16*tc} 1n 1n {16*tc-1n} {32*tc})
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
.control
save v(vref) i(vib)
tran 4n 99u
* each code's VREF and IBIAS over the last 0.4 us of its window
let vr = vector(32)
let ib = vector(32)
let n = 0
while n < 32
  let ta = 3e-6 + (n + 1)*3e-6 - 0.45e-6
  let tb = 3e-6 + (n + 1)*3e-6 - 0.05e-6
  meas tran vtmp avg v(vref) from=$&ta to=$&tb
  meas tran itmp avg i(vib) from=$&ta to=$&tb
  let vr[n] = vtmp
  let ib[n] = itmp
  let n = n + 1
end
let steps = vr[1,31] - vr[0,30]
let step_min_mv = vecmin(steps)*1e3
let step_max_mv = vecmax(steps)*1e3
let vref_code0_v = vr[0]
let vref_mid_v = vr[15]
let vref_code31_v = vr[31]
let range_down_mv = (vr[15] - vr[0])*1e3
let range_up_mv = (vr[31] - vr[15])*1e3
let ibias_min_na = vecmin(ib)*1e9
print step_min_mv step_max_mv vref_code0_v vref_mid_v vref_code31_v range_down_mv range_up_mv ibias_min_na
print vr
.endc
.end
