* bias_alone: IBIAS of the drawn bias bank alone at trim code 4, into 0.5 V
* The bank (lawmote_bias) takes VR and VGP from the reference proper itself (lawmote_ref from
* its schematic), so both follow the corner and the temperature as in the chip. Both blocks
* start disabled (ENI low, ENB high) and are enabled at 1 us as the chip's enable buffer
* drives them: ENI rises and ENB falls, each through 1 kohm with a 1 ns edge. TRIM2 high,
* TRIM1 and TRIM0 low, each through 1 kohm (code 4, before trim). IBIAS is held at 0.5 V by
* VIB (a consumer's NMOS diode in the chip).
* Loads of the next stage, gates only (drain, source and bulk at VSS): VR sees the buffer's
* VR-side input devices (lawmote_buf XM1B 2/4 um, XM1T 32/4 um ng=8), VBN the buffer's tail
* (XMT, 15 x 1/4 um). VGP sees the bank's own XMF and nothing else in the chip.
* Why a transient: the reference's self-biased core has a zero-current state, and its
* enabled operating point does not converge by plain Newton iteration from the guesses that
* survive extraction (ngspice then steps gmin and the sources, and at ss, -20 C falls back
* to a transient operating point of its own: design runs). The disabled state does converge
* by Newton from the guesses below; the enable edge then starts the core through its own
* start-up circuit, as in the chip, and the figures are read once everything has settled.
* Figures (averages over 28..30 us, 27 us after the edge; the whole IP settles within 3 us):
*   ibias_na        the current delivered into VIB, positive, nA
*   ibias_step_na   how far IBIAS still moved between 18..20 us and 28..30 us (settled: small)
*   vr_v, iref_ua   VR and the reference's supply current: the core runs
*   vbn_v, ibank_ua the bank's tail-bias line and its own supply current (IBIAS included)
*   ibank_off_na, ibias_off_na  the bank's supply current and the current delivered into
*                   VIB while disabled (averages over 0.5..0.9 us, before the edge)
.include ../netlist/lawmote_ref.sp
.include ../netlist/lawmote_bias.sp
VDD vdd 0 {vdd}
* zero-volt ammeters in each block's supply line
VMR vdd vddr 0
VMB vdd vddb 0
VENI enis 0 PWL(0 0 1u 0 1.001u {vdd})
VENB enbs 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
RENI enis eni 1k
RENB enbs enb 1k
RT2 vdd trim2 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
XREF vddr 0 eni enb vgp vr lawmote_ref
XDUT vddb 0 eni enb vgp vr trim0 trim1 trim2 vbn ibias lawmote_bias
VIB ibias 0 0.5
* the buffer's input gates on VR, its tail gates on VBN
XLM1B 0 vr 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
XLM1T 0 vr 0 0 sg13_lv_nmos w=32u l=4u ng=8 m=1
XLMT  0 vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=15
* The disabled state at t = 0, as a guess (not a constraint) on the nets that keep their
* names whichever netlist of either block is simulated: the bank's ports and its labelled
* diode line VGB, the reference's ports and labelled inner nets. Every line sits at its
* power-down rail: VGP and VGB pulled to VDD, VR, VBN, VGN, VGC and VX to VSS, and the
* start-up's sense node S reset. Without it ngspice needs gmin stepping here (design run).
.nodeset v(vgp)={vdd} v(xdut.vgb)={vdd} v(vr)=0 v(vbn)=0 v(xref.vgn)=0 v(xref.xcore.vgc)=0 v(xref.xcore.vx)=0 v(xref.xsu.s)=0
.control
save i(vib) i(vmr) i(vmb) v(vr) v(vbn)
tran 5n 30u
meas tran ib avg i(vib) from=28u to=30u
meas tran ib_early avg i(vib) from=18u to=20u
meas tran vr avg v(vr) from=28u to=30u
meas tran iref avg i(vmr) from=28u to=30u
meas tran vbn avg v(vbn) from=28u to=30u
meas tran ibank avg i(vmb) from=28u to=30u
meas tran ibank_off avg i(vmb) from=0.5u to=0.9u
meas tran ib_off avg i(vib) from=0.5u to=0.9u
let ibias_na = ib*1e9
let ibias_step_na = abs(ib - ib_early)*1e9
let vr_v = vr
let iref_ua = iref*1e6
let vbn_v = vbn
let ibank_ua = ibank*1e6
let ibank_off_na = ibank_off*1e9
let ibias_off_na = ib_off*1e9
print ibias_na ibias_step_na vr_v iref_ua vbn_v ibank_ua ibank_off_na ibias_off_na
.endc
.end
