* trim_search: the VREF trim search of one part (one corner or one mismatch sample), first deck
* At 27 C and the corner's supply, the pins count through every code as in the vtrim bench (EN
* up at 0.5 us with a 10 ns edge, one code every 3 us from 3 us, VREF read over the last 0.4 us of each window),
* and the code nearest 0.600 V is picked. The bench's command (lawmote.settled, signoff/lawmote.toml)
* then runs bench/trim_sweep.sp at that code, -20..85 C, on the same netlist and mismatch sample.
* Prints code (the picked code), search_err_mv (|VREF - 0.600 V| at that code in the
* transient) and vref_pick_v (VREF at that code).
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
VEN en_s 0 PWL(0 0 0.5u 0 0.51u {vdd})
REN en_s en 1k
RT2 vdd trim2 1k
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
let vref_pick_v = vr[code]
print code search_err_mv vref_pick_v
.endc
.end
