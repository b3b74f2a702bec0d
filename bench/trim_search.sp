* trim_search: the VREF trim search of one part (one corner or one mismatch sample), in one run
* At 27 C and the corner's supply, the pins count through every code as in the vtrim bench (EN
* up at 0.5 us, one code every 3 us from 3 us, VREF read over the last 0.4 us of each window);
* the code nearest 0.600 V is picked, the pins are set to it, and a DC sweep of temperature
* -20..85 C in 1 C steps runs at that code. The run keeps its mismatch sample throughout, so
* the pick and the sweep are of the same part.
* The pins' sources and EN's are each a pulse (the transient's stimulus, 0 V in DC) in series
* with a VDD-controlled source (gain 0 in the transient, the picked bit in DC), so that in DC
* every pin follows the supply through ngspice's source stepping as a tied pin does.
* Prints code (the picked code), err27_mv (|VREF - 0.600 V| at 27 C, from the sweep), errt_mv
* (the largest |VREF - 0.600 V| over -20..85 C), vref27_v, search_err_mv (the pick's error in
* the transient), and ibias_min_na over the sweep (the core runs at every temperature).
.include ../netlist/lawmote_ref.sp
.include ../netlist/lawmote_open.sp
.include ../netlist/lawmote.sp
* the wiring between the blocks, from the assembled top's extraction (make wires), on the
* hierarchy's nets by name
.include ../build/wires/lawmote_wires.sp
.param t0 = 3u tc = 3u
VDD vdd 0 {vdd}
VEN ens pe PWL(0 0 0.5u 0 0.501u {vdd})
EEN pe 0 vdd 0 0
REN ens en 1k
RT2 vdd trim2 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
* the code counter: bit i is high over the second half of every 2^(i+1) x tc from t0
VC0 c0s p0 PULSE(0 {vdd} {t0+tc} 1n 1n {tc-1n} {2*tc})
VC1 c1s p1 PULSE(0 {vdd} {t0+2*tc} 1n 1n {2*tc-1n} {4*tc})
VC2 c2s p2 PULSE(0 {vdd} {t0+4*tc} 1n 1n {4*tc-1n} {8*tc})
VC3 c3s p3 PULSE(0 {vdd} {t0+8*tc} 1n 1n {8*tc-1n} {16*tc})
VC4 c4s p4 PULSE(0 {vdd} {t0+16*tc} 1n 1n {16*tc-1n} {32*tc})
E0 p0 0 vdd 0 0
E1 p1 0 vdd 0 0
E2 p2 0 vdd 0 0
E3 p3 0 vdd 0 0
E4 p4 0 vdd 0 0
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
* for the DC sweep: a start on the running branch (a guess only) on nets that keep their names
* in the extracted lawmote_ref, and Newton's budget as the drift bench's
.nodeset v(xdut.xo.vgp)={vdd-0.35} v(xdut.xo.vr)=0.53 v(xdut.xo.xref.vgn)=0.18 v(vref)=0.6
.option itl1=1000 itl2=1000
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
* the code nearest 0.600 V, and its bits
let err = abs(vr - 0.6)
let code = 0
let n = 1
while n < 32
  if err[n] < err[code]
    let code = n
  end
  let n = n + 1
end
let search_err_mv = err[code]*1e3
let b0 = floor(code) - 2*floor(code/2)
let b1 = floor(code/2) - 2*floor(code/4)
let b2 = floor(code/4) - 2*floor(code/8)
let b3 = floor(code/8) - 2*floor(code/16)
let b4 = floor(code/16) - 2*floor(code/32)
print code search_err_mv
alter een gain = 1
alter e0 gain = $&b0
alter e1 gain = $&b1
alter e2 gain = $&b2
alter e3 gain = $&b3
alter e4 gain = $&b4
dc temp -20 85 1
let vt = v(vref)
let vref27_v = vt[47]
let err27_mv = abs(vt[47] - 0.6)*1e3
let errt_mv = vecmax(abs(vt - 0.6))*1e3
let ibias_min_na = vecmin(i(vib))*1e9
print vref27_v err27_mv errt_mv ibias_min_na
.endc
.end
