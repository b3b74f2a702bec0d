* lawmote: top cell (hierarchy only)
* Ports: VDD VSS EN TRIM0 TRIM1 TRIM2 VREF IBIAS
* EN high enables; low powers every block down and pulls VREF to VSS.
* TRIM2..TRIM0 static, code 4 nominal; IBIAS sources 50 nA*(4+code)/8 into a node near 0.5 V.
* The buffer's unity-gain loop is closed here (VFB to VREF), so a bench can open it.
* Wire loads: the kit's cparasitic on each net between blocks, estimated from the planned
* floorplan (reference 60 x 60 um beside the bias bank and buffer, nets of 50 to 150 um).
.subckt lawmote VDD VSS EN TRIM0 TRIM1 TRIM2 VREF IBIAS
XEN   VDD VSS EN ENI ENB lawmote_en
XREF  VDD VSS ENI ENB VGP VR lawmote_ref
XBIAS VDD VSS ENI ENB VGP VR TRIM0 TRIM1 TRIM2 VBN IBIAS lawmote_bias
XBUF  VDD VSS ENI ENB VBN VR VREF VREF lawmote_buf
XCW1  ENI   VSS cparasitic c=10f
XCW2  ENB   VSS cparasitic c=10f
XCW3  VGP   VSS cparasitic c=8f
XCW4  VR    VSS cparasitic c=5f
XCW5  VBN   VSS cparasitic c=5f
XCW6  VREF  VSS cparasitic c=10f
XCW7  IBIAS VSS cparasitic c=5f
* the input pins' wires to the enable buffer and the trim decode
XCW8  EN    VSS cparasitic c=10f
XCW9  TRIM0 VSS cparasitic c=10f
XCW10 TRIM1 VSS cparasitic c=10f
XCW11 TRIM2 VSS cparasitic c=10f
.ends lawmote
