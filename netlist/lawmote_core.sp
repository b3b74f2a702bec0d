* lawmote_core: self-biased specific-current generator, I0 = Q*IS7 (229 nA at tt, 27 C)
* Ports: VDD VSS ENI ENB VGP VGN
*   VGP  PMOS gate line (diode M3); every mirror of the reference hangs on it
*   VGN  NMOS gate line of the weak-inversion pair (diode M2); the start-up senses on it
*   (the self-cascode's own gate line VGC stays inside the core)
* Topology (thesis "Low-power and compact CMOS design of a voltage reference circuit
* with thermal compensation ...", section 2.1.1, eq. 2.10-2.17): M1 (P units) and M2
* (1 unit) in weak inversion under a 1:1 PMOS mirror hold VX = Ut*ln(P) across the
* triode device M7; M6 (saturated, fed M*I0 by M5) and M7 (fed (M+1)*I0) fix
*   Q = [ln P/(2(M+1)) * (sqrt(M/N) + sqrt(M/N + M + 1))]^2,  here P = 12, M = 1, N = 1.
* MC1 cascodes M1 from the self-cascode's gate line VGC, so M1 and M2 both sit at a low,
* fixed drain voltage: without it M1's drain follows VDD and DIBL moves VX (89 mV/V line).
* PMOS unit PU: w=0.75u l=3u (W/L = 1/4), I0/8 = 29 nA each at tt: moderate inversion,
* 2.25 um2 a unit (sigma VT 1.5 mV) and a small load on VGP.
* Power-down: ENI (low when off) pulls VGP to VDD through PMOS; ENB (high when off)
* pulls VGN and VGC to VSS through NMOS. Off devices are stacked pairs for leakage.
.subckt lawmote_core VDD VSS ENI ENB VGP VGN
* PMOS mirror: diode M3 and the 1:1 output M4 (8 PU each), M5 = M x (8 PU)
XM3  VGP  VGP VDD VDD sg13_lv_pmos w=0.75u l=3u ng=1 m=8
XM4  VGN  VGP VDD VDD sg13_lv_pmos w=0.75u l=3u ng=1 m=8
XM5  VGC  VGP VDD VDD sg13_lv_pmos w=0.75u l=3u ng=1 m=8
* weak-inversion pair: W/L = 2 at 230 nA keeps IC low (weak inversion); 32 um2 a unit for VX matching
* (VGN's 416 um2 of gate is the core's slowest node); P = 12 sets VX near 75 mV at tt, 27 C
XM2  VGN  VGN  VSS VSS sg13_lv_nmos w=8u l=4u ng=1 m=1
XM1  D1   VGN  VX   VSS sg13_lv_nmos w=8u l=4u ng=1 m=12
* cascode: gate on VGC (about 0.6 V) holds D1 near 0.35 V, above M1's 0.1 V saturation need
XMC1 VGP  VGC  D1   VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
* self-cascode of stacked units, N = 1: M6 saturated (diode on VGC), M7 in triode carries VX
XM6  VGC  VGC VX  VSS lawmote_nunit
XM7  VX   VGC VSS VSS lawmote_nunit
* power-down: VGP to VDD (ENI low), VGN and VGC to VSS (ENB high); two in series against
* subthreshold leakage; NMOS at 0.15/0.13 um, the kit's least leaky (high short-channel VT),
* with a small gate against tunnelling while disabled (3.8 nA/um2 at 1.32 V, 85 C)
XPD1 VGP  ENI pd1 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XPD2 pd1  ENI VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XND1 VGN  ENB nd1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XND2 nd1  ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XND3 VGC  ENB nd2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XND4 nd2  ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends lawmote_core
