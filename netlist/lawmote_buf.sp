* lawmote_buf -- output buffer of the Lawmote voltage reference (IHP SG13G2)
*
* Unity-gain level-shifting buffer: a five-transistor NMOS-input OTA whose two input
* devices are self-cascoded (each input transistor is a long lower device under a wide
* upper device on the same gate). The upper device holds the lower one's drain still, so
* the supply-dependent drain swing of the diode side no longer reaches the lower device:
* without it the halo NMOS's DIBL gives about 25 mV/V of line sensitivity, with it about
* 4 mV/V. The 2 pF load at VREF is the dominant pole; no compensation capacitor.
*
* Level shift and VREF trim: each input's lower half is one of several stacks of short
* segments, all of W/L = 0.50 (2.70 um over about 5.4 um), that differ only in segment
* length. A shorter segment carries a higher threshold (this kit's halo at each segment's
* ends), so two stacks at equal current differ by a threshold difference, nearly flat in
* temperature, and VREF = VR + f(coarse stack) - f(fine stack). No ratio of widths or
* lengths enters (that would add nUt*ln k, PTAT), and no DC load sits on the output (an
* offset I/gm that follows the tail current): review R27.
*   VTRIM2..VTRIM0 = k picks the VR side's fine stack k (8 stacks, about 6.5 mV apart at tt);
*   VTRIM4..VTRIM3 = c picks the VREF side's coarse stack c (4 stacks, about 52 mV apart).
* Code = 8c + k, 0..31, VREF rising with the code by about 6.5 mV a step (6.0 at ff, 6.8 at
* ss); the mid code 15 (VTRIM3..VTRIM0 high, VTRIM4 low) gives the untrimmed VREF, about 60 mV
* above VR, and every locked row is taken there: its VR-side stack is the one of lowest
* threshold, which leaves the tail device the most headroom. The stacks are in netlist/lawmote_vtrim_stacks.sp (generated
* from lawmote/vtrim.py, which the layout script and the model share).
* Selection: each stack's gate is driven from its input (VR or VFB) through a tree of NMOS
* pass devices switched straight by the pins and their complements (no decode); every node
* of a tree that is not selected is held at the tail node by a small NMOS, so an unselected
* stack has VGS = 0 and is off, and loads its input with nothing but the tree's junctions.
* Held at the tail (0.12 V at ff 85 C, 0.14 V at ss -20 C) and not at VSS, every off pass
* device sees VGS = -V(tail) with its gate at VSS: at ff 85 C a 0.5/0.5 um NMOS leaks 4.7 nA
* at VGS = 0 and 0.5 V across it, 0.2 nA with its source at 0.1 V, 9 pA at 0.2 V. The trees
* carry no DC current (gates only, leakage aside) and add no DC path to VSS. The VR side's tree sits outside the feedback loop; the VFB
* side's two levels add a pole far above the loop's unity gain. Stacks whose sources were
* switched instead (gates all on the inputs) put the unselected stacks' inverted channels on
* VR and slowed settling to 3.2 us (docs/design-notes.md, "VREF trim").
*
* Ports
*   VDD   supply, 1.08 to 1.32 V
*   VSS   ground
*   ENI   enable, high when on (gates the PMOS pull-up)
*   ENB   enable bar, low when on (gates the NMOS pull-down)
*   VBN   tail bias: gate of the bias bank's diode sg13_lv_nmos w=1u l=4u
*         (I0/2, about 115 nA at tt 27 C); pulled to VSS by the bias bank when off
*   VR    non-inverting input, the unbuffered reference (0.47 to 0.60 V);
*         sees gates only
*   VFB   inverting input; the top cell ties it to VREF
*   VREF  output, 2 pF load, no DC load
*   VTRIM0..VTRIM4  static CMOS trim inputs (code 15, VTRIM4 low and the rest high, is the
*         untrimmed VREF)
*
* Tail current: 15 x the bias diode current (1.54 uA with 100 nA, 1.18 uA
* with 77 nA; in the chip the diode carries I0/2, 115 nA at tt, 27 C: 1.72 uA).
* Off state: VBN low stops the tail, ENI low
* pulls the mirror gate to VDD so M4 is off, ENB high holds VREF at VSS.

.include lawmote_vtrim_stacks.sp
.subckt lawmote_buf VDD VSS ENI ENB VBN VR VFB VREF VTRIM0 VTRIM1 VTRIM2 VTRIM3 VTRIM4
* tail: 15x the w=1u l=4u bias diode, same geometry -> 1.54 uA, slews 2 pF at 0.77 V/us
XMT   tail VBN  VSS  VSS sg13_lv_nmos w=1u l=4u ng=1 m=15
* input pair, lower halves: one stack a side carries the current, W*L = 14.6 um2 -> sigma(VT) about
* 1 mV a stack, moderate inversion (gm/Id ~16/V, as the 2/4 um device before the trim)
* VR side: the fine stacks, k = VTRIM2..VTRIM0, threshold falling with k; gate gf<k>
XF0 x1 gf0 tail VSS lawmote_tsf0
XF1 x1 gf1 tail VSS lawmote_tsf1
XF2 x1 gf2 tail VSS lawmote_tsf2
XF3 x1 gf3 tail VSS lawmote_tsf3
XF4 x1 gf4 tail VSS lawmote_tsf4
XF5 x1 gf5 tail VSS lawmote_tsf5
XF6 x1 gf6 tail VSS lawmote_tsf6
XF7 x1 gf7 tail VSS lawmote_tsf7
* VREF side: the coarse stacks, c = VTRIM4..VTRIM3, threshold rising with c; gate gc<c>
XC0 x2 gc0 tail VSS lawmote_tsc0
XC1 x2 gc1 tail VSS lawmote_tsc1
XC2 x2 gc2 tail VSS lawmote_tsc2
XC3 x2 gc3 tail VSS lawmote_tsc3
* pass devices: NMOS 0.5/0.5 um, gate at VDD when on: at ss, -20 C (VDD 1.08 V, VR 0.59 V)
* still near threshold, tens of kohm against about 0.2 pF of stack gate (the chosen gate
* follows VR within 1 mV); off (gate at VSS, the far side held at the tail) each leaks tens
* of pA at ff, 85 C: VR loses 0.08 nA and VFB 0.20 nA into the trees (14.7 and 10.4 nA with
* the holds on VSS). Hold-downs: 0.15/0.13 um to the tail (off on a selected node: VGS = -V(tail)).
* fine tree, level VTRIM2: VR to fb<i>
XP20 fb0 TB2    VR  VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XP21 fb1 VTRIM2 VR  VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XH20 fb0 VTRIM2 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XH21 fb1 TB2 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* fine tree, level VTRIM1: fb<i> to fa<2i+bit>
XP10 fa0 TB1    fb0 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XP11 fa1 VTRIM1 fb0 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XP12 fa2 TB1    fb1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XP13 fa3 VTRIM1 fb1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XH10 fa0 VTRIM1 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XH11 fa1 TB1 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XH12 fa2 VTRIM1 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XH13 fa3 TB1 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* fine tree, level VTRIM0: fa<j> to the stack gates gf<2j+bit>
XP00 gf0 TB0    fa0 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XP01 gf1 VTRIM0 fa0 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XP02 gf2 TB0    fa1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XP03 gf3 VTRIM0 fa1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XP04 gf4 TB0    fa2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XP05 gf5 VTRIM0 fa2 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XP06 gf6 TB0    fa3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XP07 gf7 VTRIM0 fa3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XH00 gf0 VTRIM0 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XH01 gf1 TB0 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XH02 gf2 VTRIM0 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XH03 gf3 TB0 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XH04 gf4 VTRIM0 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XH05 gf5 TB0 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XH06 gf6 VTRIM0 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XH07 gf7 TB0 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* coarse tree, level VTRIM4: VFB to cb<i>
XP40 cb0 TB4    VFB VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XP41 cb1 VTRIM4 VFB VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XH40 cb0 VTRIM4 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XH41 cb1 TB4 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* coarse tree, level VTRIM3: cb<i> to the stack gates gc<2i+bit>
XP30 gc0 TB3    cb0 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XP31 gc1 VTRIM3 cb0 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XP32 gc2 TB3    cb1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XP33 gc3 VTRIM3 cb1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XH30 gc0 VTRIM3 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XH31 gc1 TB3 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XH32 gc2 VTRIM3 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XH33 gc3 TB3 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* complements TBn of the pins: stacked pairs (as the bias bank's trim decode); NMOS 0.15/0.13 um,
* the least leaky at ff, 85 C; PMOS 0.3/1 um
XI0PA TB0 VTRIM0 i0p VDD sg13_lv_pmos w=0.3u  l=1u    ng=1 m=1
XI0PB i0p VTRIM0 VDD VDD sg13_lv_pmos w=0.3u  l=1u    ng=1 m=1
XI0NA TB0 VTRIM0 i0n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI0NB i0n VTRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI1PA TB1 VTRIM1 i1p VDD sg13_lv_pmos w=0.3u  l=1u    ng=1 m=1
XI1PB i1p VTRIM1 VDD VDD sg13_lv_pmos w=0.3u  l=1u    ng=1 m=1
XI1NA TB1 VTRIM1 i1n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI1NB i1n VTRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI2PA TB2 VTRIM2 i2p VDD sg13_lv_pmos w=0.3u  l=1u    ng=1 m=1
XI2PB i2p VTRIM2 VDD VDD sg13_lv_pmos w=0.3u  l=1u    ng=1 m=1
XI2NA TB2 VTRIM2 i2n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI2NB i2n VTRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI3PA TB3 VTRIM3 i3p VDD sg13_lv_pmos w=0.3u  l=1u    ng=1 m=1
XI3PB i3p VTRIM3 VDD VDD sg13_lv_pmos w=0.3u  l=1u    ng=1 m=1
XI3NA TB3 VTRIM3 i3n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI3NB i3n VTRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI4PA TB4 VTRIM4 i4p VDD sg13_lv_pmos w=0.3u  l=1u    ng=1 m=1
XI4PB i4p VTRIM4 VDD VDD sg13_lv_pmos w=0.3u  l=1u    ng=1 m=1
XI4NA TB4 VTRIM4 i4n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI4NB i4n VTRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* input pair, upper halves: 16x the lower W/L -> lower drain held ~0.12 V, line ~4 mV/V; W/L 8 keeps Vds = Vgs saturated at ff 85 C, VR 0.5 V
* 32/4 um: its gate on VR (128 um2) slows VR's rise at ss (settling 2.34 us at -20 C), but it also
* damps VR's overshoot after EN; 16/2, 12/1.5 and 8/1 um settle faster at ss and overshoot 6.3,
* 7.2 and 7.9 % at ff, -20 C against the 5 % row (docs/design-notes.md, "VREF trim")
XM1T  g    VR   x1   VSS sg13_lv_nmos w=32u l=4u ng=8 m=1
XM2T  VREF VFB  x2   VSS sg13_lv_nmos w=32u l=4u ng=8 m=1
* PMOS mirror: W/L 2 -> Vsg 0.48 V at ss -20 C leaves the input pair 0.1 V; L=4u -> VA ~25 V; 0.5 pF mirror node keeps PM > 80 deg
XM3   g    g    VDD  VDD sg13_lv_pmos w=8u l=4u ng=2 m=1
XM4   VREF g    VDD  VDD sg13_lv_pmos w=8u l=4u ng=2 m=1
* power-down pull-up on the mirror gate: off M3/M4 hard when ENI is low (halves off current); enabled leakage 0.2 nA into g at ff 85 C, negligible
XMPU  g    ENI  VDD  VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
* power-down pull-down on VREF, two small devices stacked: holds VREF at VSS when off; 0.15/0.13 um,
* the kit's least leaky NMOS, with a small gate against tunnelling while disabled
XMPD1 VREF ENB  pd   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPD2 pd   ENB  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends lawmote_buf
