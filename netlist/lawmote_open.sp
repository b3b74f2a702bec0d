* lawmote_open: the whole reference with the buffer's feedback input VFB brought out
* (hierarchy only). The top cell lawmote ties VFB to VREF; the stability bench opens the
* loop there with an AC source in series, so both judge this one netlist.
* Ports: VDD VSS EN TRIM0 TRIM1 TRIM2 VFB VREF IBIAS
* Wire loads: the kit's cparasitic on each net between blocks, estimated from the planned
* floorplan (the drawn lawmote_ref, about 60 x 60 um, beside the bias bank and buffer: nets
* of 50 to 150 um at about 0.1 fF/um of Metal1/2).
.subckt lawmote_open VDD VSS EN TRIM0 TRIM1 TRIM2 VFB VREF IBIAS
XEN   VDD VSS EN ENI ENB lawmote_en
XREF  VDD VSS ENI ENB VGP VR lawmote_ref
XBIAS VDD VSS ENI ENB VGP VR TRIM0 TRIM1 TRIM2 VBN IBIAS lawmote_bias
XBUF  VDD VSS ENI ENB VBN VR VFB VREF lawmote_buf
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
.ends lawmote_open
