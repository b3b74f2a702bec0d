* lawmote_open (VREF trim under development, trim/README.md): the whole reference with the
* trimmed buffer and the pins VTRIM0..VTRIM4; otherwise netlist/lawmote_open.sp. Its leaves: the
* drawn lawmote_en, lawmote_ref and lawmote_bias, and trim/lawmote_buf.sp (schematic, not drawn).
* The buffer's feedback input VFB brought out
* (hierarchy only). The top cell lawmote ties VFB to VREF; the stability bench opens the
* loop there with an AC source in series, so both judge this one netlist.
* Ports: VDD VSS EN TRIM0 TRIM1 TRIM2 VTRIM0 VTRIM1 VTRIM2 VTRIM3 VTRIM4 VFB VREF IBIAS
* The wires between the blocks are the assembled top's own (build/wires/lawmote_wires.sp, make
* wires), on the nets below by name; the trim pins carry no wire load yet.
.subckt lawmote_open VDD VSS EN TRIM0 TRIM1 TRIM2 VTRIM0 VTRIM1 VTRIM2 VTRIM3 VTRIM4 VFB VREF IBIAS
XEN   VDD VSS EN ENI ENB lawmote_en
XREF  VDD VSS ENI ENB VGP VR lawmote_ref
XBIAS VDD VSS ENI ENB VGP VR TRIM0 TRIM1 TRIM2 VBN IBIAS lawmote_bias
XBUF  VDD VSS ENI ENB VBN VR VFB VREF VTRIM0 VTRIM1 VTRIM2 VTRIM3 VTRIM4 lawmote_buf
.ends lawmote_open
