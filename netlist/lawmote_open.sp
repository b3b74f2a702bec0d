* lawmote_open: the whole reference with the buffer's feedback input VFB brought out
* (hierarchy only). The top cell lawmote ties VFB to VREF; the stability bench opens the
* loop there with an AC source in series, so both judge this one netlist.
* Ports: VDD VSS EN TRIM0 TRIM1 TRIM2 VTRIM0 VTRIM1 VTRIM2 VTRIM3 VTRIM4 VFB VREF IBIAS
* Every block is drawn, and the assembled top cell (layout/lawmote.py) is compared with this
* hierarchy by LVS, so it carries no estimated wire loads. The wires between the blocks are
* the top's own, extracted: the models configuration's benches take each inter-block net's
* top-level wiring alone (the assembled top's extraction less the four leaves'), from
* build/wires/lawmote_wires.sp (make wires, tools/wires.py), on the nets below by name; the
* metal that the top lays over the leaves (the Metal4 supplies and shield) adds each leaf's
* inner nets their share, from build/wires/lawmote_inner.sp, by hierarchical name.
.subckt lawmote_open VDD VSS EN TRIM0 TRIM1 TRIM2 VTRIM0 VTRIM1 VTRIM2 VTRIM3 VTRIM4 VFB VREF IBIAS
XEN   VDD VSS EN ENI ENB lawmote_en
XREF  VDD VSS ENI ENB VGP VR lawmote_ref
XBIAS VDD VSS ENI ENB VGP VR TRIM0 TRIM1 TRIM2 VBN IBIAS lawmote_bias
XBUF  VDD VSS ENI ENB VBN VR VFB VREF VTRIM0 VTRIM1 VTRIM2 VTRIM3 VTRIM4 lawmote_buf
.ends lawmote_open
