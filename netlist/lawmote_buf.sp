* lawmote_buf -- output buffer of the Lawmote voltage reference (IHP SG13G2)
*
* Unity-gain level-shifting buffer: a five-transistor NMOS-input OTA whose two input
* devices are self-cascoded (each input transistor is a long lower device under a wide
* upper device on the same gate). The upper device holds the lower one's drain still, so
* the supply-dependent drain swing of the diode side no longer reaches the lower device:
* without it the halo NMOS's DIBL gives about 25 mV/V of line sensitivity, with it about
* 4 mV/V. The 2 pF load at VREF is the dominant pole; no compensation capacitor.
*
* Level shift: the inverting side's lower device is six 2/0.67 um segments in series, the
* non-inverting side's one 2/4 um device: nearly the same W/L (2/4.02) and area, but the
* 0.67 um segments' threshold lies about 64 mV higher (53 mV at ff, 75 mV at ss), nearly
* flat over temperature (-25 uV/C at tt). At equal currents VREF = VR + dVT, so the output
* sits 64 mV above VR: a second threshold term that lets VR run at the core's flat point
* (about 0.535 V at tt) while VREF sits near 0.60 V at tt, centred in the corner window
* (0.50-0.70 V). First-order compensation of one threshold cannot do both; four 1 um
* segments (43 mV) left VREF at 0.579 V with 13 mV of margin at ff, -20 C against 56 mV
* at ss (docs/design-notes.md, "VREF level against drift" and "VREF centring").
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
*
* Tail current: 15 x the bias diode current (1.54 uA with 100 nA, 1.18 uA
* with 77 nA; in the chip the diode carries I0/2, 115 nA at tt, 27 C: 1.72 uA).
* Off state: VBN low stops the tail, ENI low
* pulls the mirror gate to VDD so M4 is off, ENB high holds VREF at VSS.

.subckt lawmote_buf VDD VSS ENI ENB VBN VR VFB VREF
* tail: 15x the w=1u l=4u bias diode, same geometry -> 1.54 uA, slews 2 pF at 0.77 V/us
XMT   tail VBN  VSS  VSS sg13_lv_nmos w=1u l=4u ng=1 m=15
* input pair, lower halves: W*L = 8 um2 -> sigma(VT) 1.4 mV each, moderate inversion (gm/Id ~16/V);
* the VFB side as six 2/0.67 um segments in series: same W/L within 0.5 %, threshold about 64 mV higher (the level shift)
XM1B  x1   VR   tail VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
XM2B1 x2   VFB  x2a  VSS sg13_lv_nmos w=2u l=0.67u ng=1 m=1
XM2B2 x2a  VFB  x2b  VSS sg13_lv_nmos w=2u l=0.67u ng=1 m=1
XM2B3 x2b  VFB  x2c  VSS sg13_lv_nmos w=2u l=0.67u ng=1 m=1
XM2B4 x2c  VFB  x2d  VSS sg13_lv_nmos w=2u l=0.67u ng=1 m=1
XM2B5 x2d  VFB  x2e  VSS sg13_lv_nmos w=2u l=0.67u ng=1 m=1
XM2B6 x2e  VFB  tail VSS sg13_lv_nmos w=2u l=0.67u ng=1 m=1
* input pair, upper halves: 16x the lower W/L -> lower drain held ~0.12 V, line ~4 mV/V; W/L 8 keeps Vds = Vgs saturated at ff 85 C, VR 0.5 V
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
