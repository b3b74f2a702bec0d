* lawmote_bias: bias bank with static trim
* Ports: VDD VSS ENI ENB VGP VR TRIM0 TRIM1 TRIM2 VBN IBIAS
* IBIAS = 50 nA * (4 + code)/8, code = 4*TRIM2 + 2*TRIM1 + TRIM0; code 4 is nominal.
* The bias is not a mirror of the core current: I0 = Q*IS rises about 1.4 %/C in this kit's
* short-segment unit (x2.4 over -20..85 C with the corners), past the 35 % the bias row
* allows. Instead MB, a long NMOS stack (16 x 0.35/4 um), has its gate on VR: VR tracks the
* NMOS threshold over the corners, and at VGS = VR a 4 um segment sits near its
* zero-temperature-coefficient point, so ID(MB) stays within a few % over corners and
* temperature. MB's 96 nA (tt) feeds the PMOS diode MD (16 BU) on the line VGB; a bias unit
* BU (w=0.75u l=3u, about 6.3 nA) is one eighth of 50 nA.
* The base of four units is always on; TRIM0, TRIM1, TRIM2 switch 1, 2 and 4 more units
* in through PMOS switches. VBN, the NMOS diode that biases the buffer's tail, is fed from
* VGP instead, so the tail follows the core (largest when hot, where slewing is slowest).
* Disabled: VR is pulled low (MB off), ENI pulls VGB to VDD, VGP is at VDD, ENB pulls VBN low.
.subckt lawmote_bias VDD VSS ENI ENB VGP VR TRIM0 TRIM1 TRIM2 VBN IBIAS
* MB: 16 segments of 0.35/4 um in series on VR, 96 nA at tt (the count trims IBIAS to 50 nA)
XMB1  VGB VR  b1  VSS sg13_lv_nmos w=0.35u l=4u ng=1 m=1
XMB2  b1  VR  b2  VSS sg13_lv_nmos w=0.35u l=4u ng=1 m=1
XMB3  b2  VR  b3  VSS sg13_lv_nmos w=0.35u l=4u ng=1 m=1
XMB4  b3  VR  b4  VSS sg13_lv_nmos w=0.35u l=4u ng=1 m=1
XMB5  b4  VR  b5  VSS sg13_lv_nmos w=0.35u l=4u ng=1 m=1
XMB6  b5  VR  b6  VSS sg13_lv_nmos w=0.35u l=4u ng=1 m=1
XMB7  b6  VR  b7  VSS sg13_lv_nmos w=0.35u l=4u ng=1 m=1
XMB8  b7  VR  b8  VSS sg13_lv_nmos w=0.35u l=4u ng=1 m=1
XMB9  b8  VR  b9  VSS sg13_lv_nmos w=0.35u l=4u ng=1 m=1
XMB10 b9  VR  b10 VSS sg13_lv_nmos w=0.35u l=4u ng=1 m=1
XMB11 b10 VR  b11 VSS sg13_lv_nmos w=0.35u l=4u ng=1 m=1
XMB12 b11 VR  b12 VSS sg13_lv_nmos w=0.35u l=4u ng=1 m=1
XMB13 b12 VR  b13 VSS sg13_lv_nmos w=0.35u l=4u ng=1 m=1
XMB14 b13 VR  b14 VSS sg13_lv_nmos w=0.35u l=4u ng=1 m=1
XMB15 b14 VR  b15 VSS sg13_lv_nmos w=0.35u l=4u ng=1 m=1
XMB16 b15 VR  VSS VSS sg13_lv_nmos w=0.35u l=4u ng=1 m=1
* MD: PMOS diode of 16 BU; a BU carries 1/16 of MB's current
XMD   VGB VGB VDD VDD sg13_lv_pmos w=0.75u l=3u ng=1 m=16
* base: 4 BU, always delivered
XB    IBIAS VGB VDD VDD sg13_lv_pmos w=0.75u l=3u ng=1 m=4
* TRIM0, TRIM1, TRIM2: 1, 2 and 4 BU through PMOS switches (on while TRIMn is high)
XT0   t0  VGB VDD VDD sg13_lv_pmos w=0.75u l=3u ng=1 m=1
XS0   IBIAS TB0 t0 VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 m=1
XT1   t1  VGB VDD VDD sg13_lv_pmos w=0.75u l=3u ng=1 m=2
XS1   IBIAS TB1 t1 VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 m=1
XT2   t2  VGB VDD VDD sg13_lv_pmos w=0.75u l=3u ng=1 m=4
XS2   IBIAS TB2 t2 VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 m=1
* trim decode: TRIMn high turns its switch on (switch gate TBn low). Stacked pairs; NMOS
* 0.15/0.13 um, whose high short-channel threshold leaks least at ff, 85 C
XI0PA TB0 TRIM0 i0p VDD sg13_lv_pmos w=0.3u  l=1u   ng=1 m=1
XI0PB i0p TRIM0 VDD VDD sg13_lv_pmos w=0.3u  l=1u   ng=1 m=1
XI0NA TB0 TRIM0 i0n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI0NB i0n TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI1PA TB1 TRIM1 i1p VDD sg13_lv_pmos w=0.3u  l=1u   ng=1 m=1
XI1PB i1p TRIM1 VDD VDD sg13_lv_pmos w=0.3u  l=1u   ng=1 m=1
XI1NA TB1 TRIM1 i1n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI1NB i1n TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI2PA TB2 TRIM2 i2p VDD sg13_lv_pmos w=0.3u  l=1u   ng=1 m=1
XI2PB i2p TRIM2 VDD VDD sg13_lv_pmos w=0.3u  l=1u   ng=1 m=1
XI2NA TB2 TRIM2 i2n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI2NB i2n TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* buffer bias: 4 PU on VGP (I0/2 = 115 nA at tt) into the NMOS diode; the buffer's tail mirrors it
XMF   VBN VGP VDD VDD sg13_lv_pmos w=0.75u l=3u ng=1 m=4
XMBN  VBN VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
* power-down: VGB to VDD while ENI is low, VBN to VSS while ENB is high; stacked pairs, the
* NMOS at 0.15/0.13 um (least subthreshold leakage and gate tunnelling in this kit)
XPU1  VGB ENI pu1 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XPU2  pu1 ENI VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XND1  VBN ENB nd1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XND2  nd1 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends lawmote_bias
