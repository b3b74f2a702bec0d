* startup_cap: the start-up's arming capacitor CS (netlist/lawmote_startup.sp) against the
* voltage of the sense node S. S sits near VSS while the block is armed and must rise to VDD
* at release, so CS is read from S = -0.1 to 1.3 V: C = -Im(I)/(2 pi f), a 1 MHz small
* signal on each candidate's S terminal, at -20, 27 and 85 C. Every other terminal is at VSS,
* so each figure is all of the candidate's capacitance from S to VSS and none to VDD.
*   XP  PMOS, 9 fingers of 4/0.13 um, gate on S, diffusions and n-well on VSS: CS as the
*       sign-off simulates it (the extraction's nine devices, pre_layout=0)
*   XPS the same, as the schematic simulates it (pre_layout=1: the kit's own estimate of the
*       gate's overlap and contact capacitance, which the extraction here does not return)
*   XL  PMOS 4/3 um, the same connection, long channel
*   XN  NMOS, 9 fingers of 4/0.13 um, gate on S, diffusions and bulk on VSS (pre_layout=0)
*   XQ  PMOS, 9 fingers of 4/0.13 um, gate on VSS, diffusions and n-well on S (pre_layout=0)
*   XM  the 25 fF MIM (4.1 x 4.1 um) that CS replaces
* Each row prints S's voltage, then XP, XPS, XL, XN, XQ, XM in fF. Then the charge (fC) that
* takes each from 0 V to 0.6 V (the inverter's switching point) and to 1.0 V (the inverter's
* output low, the injector off): what the sense current must deliver at release. Last, the
* DC current into each gate at S = 1.32 V, 85 C (gate leakage while the core runs, against
* the 57 nA sense current that holds S high).
* Run it at each corner in a scratch folder, from the project's root (ngspice 45, the kit's
* OSDI lines and model path from its .spiceinit, which reads PDK):
*   mkdir -p build/cap && cd build/cap
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && echo 'set num_threads=1' >> .spiceinit
*   for c in tt ss ff; do sed "s/mos_tt/mos_$c/" ../../bench/startup_cap.sp > cap_$c.sp
*     PDK=ihp-sg13g2 ngspice -b cap_$c.sp > cap_$c.log; done
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
VP p 0 dc 0 ac 1
XP 0 p 0 0 sg13_lv_pmos w=4u l=0.13u ng=1 m=9 pre_layout=0
VS s 0 dc 0 ac 1
XPS 0 s 0 0 sg13_lv_pmos w=4u l=0.13u ng=1 m=9 pre_layout=1
VL l 0 dc 0 ac 1
XL 0 l 0 0 sg13_lv_pmos w=4u l=3u ng=1 m=1
VN n 0 dc 0 ac 1
XN 0 n 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=9 pre_layout=0
VQ q 0 dc 0 ac 1
XQ q 0 q q sg13_lv_pmos w=4u l=0.13u ng=1 m=9 pre_layout=0
VM m 0 dc 0 ac 1
XM m 0 cap_cmim w=4.1u l=4.1u
.control
foreach t -20 27 85
  option temp=$t
  echo "temp $t C:  S (V)  XP  XPS  XL  XN  XQ  XM (fF)"
  let qp = 0
  let qs = 0
  let ql = 0
  let qn = 0
  let qm = 0
  let v = -0.1
  while v < 1.31
    alter VP dc = v
    alter VS dc = v
    alter VL dc = v
    alter VN dc = v
    alter VQ dc = v
    alter VM dc = v
    ac lin 1 1e6 1e6
    let cp = -imag(i(vp))/(2*pi*1e6)*1e15
    let cs = -imag(i(vs))/(2*pi*1e6)*1e15
    let cl = -imag(i(vl))/(2*pi*1e6)*1e15
    let cn = -imag(i(vn))/(2*pi*1e6)*1e15
    let cq = -imag(i(vq))/(2*pi*1e6)*1e15
    let cm = -imag(i(vm))/(2*pi*1e6)*1e15
    echo "  $&const.v  $&cp  $&cs  $&cl  $&cn  $&cq  $&cm"
    setplot const
    * the charge from 0 V by the trapezoid rule on the 0.05 V steps
    if v > -0.001 & v < 1.001
      let wt = 0.05
      if v < 0.001
        let wt = 0.025
      end
      let qp = qp + wt*ac1.cp
      let qs = qs + wt*ac1.cs
      let ql = ql + wt*ac1.cl
      let qn = qn + wt*ac1.cn
      let qm = qm + wt*ac1.cm
      if (v > 0.599 & v < 0.601) | v > 0.999
        * up to this step: take off the second half of its trapezoid
        let q1 = qp - 0.025*ac1.cp
        let q2 = qs - 0.025*ac1.cs
        let q3 = ql - 0.025*ac1.cl
        let q4 = qn - 0.025*ac1.cn
        let q5 = qm - 0.025*ac1.cm
        echo "temp $t C: 0 -> $&v V: XP $&q1  XPS $&q2  XL $&q3  XN $&q4  XM $&q5 fC"
      end
    end
    destroy ac1
    let v = v + 0.05
  end
end
alter VP dc = 1.32
alter VS dc = 1.32
alter VL dc = 1.32
alter VN dc = 1.32
alter VQ dc = 1.32
op
let ip = -i(vp)*1e12
let is = -i(vs)*1e12
let il = -i(vl)*1e12
let in = -i(vn)*1e12
let iq = -i(vq)*1e12
echo "temp 85 C, S = 1.32 V: DC current into XP $&ip pA, XPS $&is pA, XL $&il pA, XN $&in pA, XQ $&iq pA"
.endc
.end
