* lawmote_vref: the Vref branch. Mirror X feeds X*I0 into the diode-connected load M9 of Y
* stacked units, so M9 runs at IC9 = Q*X/Y whatever the temperature and
*   VR = VT0 + 2n*Ut*sqrt(Q*X/Y)   (thesis, section 2.1.1, eq. 2.38)
* Ports: VDD VSS ENB VGP VR
* X = 5/8 (5 PU against the 8 PU of the core's diode), Y = 1/2 (two units in series):
* IC9 = Q*X/Y puts VR at the unit's first-order flat point, about 0.535 V at tt and
* 0.48 V at ff, where its drift is least. The flat point of one threshold lies below the
* VREF rows' 0.55 V (tt) and 0.50 V (ff, -20 C); the buffer adds the rest as a threshold
* difference (lawmote_buf.sp, docs/design-notes.md "VREF level against drift").
.subckt lawmote_vref VDD VSS ENB VGP VR
* X mirror: 5 PU on VGP, I = X*I0 = 145 nA at tt
XM8  VR  VGP VDD VDD sg13_lv_pmos w=0.75u l=3u ng=1 m=5
* M9: Y = 1/2, two stacked units in series, diode-connected
XM9A VR  VR  n9  VSS lawmote_nunit
XM9B n9  VR  VSS VSS lawmote_nunit
* power-down: VR to VSS while ENB is high; two 0.15/0.13 um in series (least subthreshold and
* gate leakage in this kit)
XND1 VR  ENB nd1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XND2 nd1 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends lawmote_vref
