* lawmote_ref: the reference proper, the unit that is drawn (hierarchy only)
* Ports: VDD VSS ENI ENB VGP VR
* Core, start-up and Vref branch. Drawn as one flat cell by layout/lawmote_ref.py; its
* wires come from the extraction (signoff's Magic netlist, capacitance only), so this
* schematic carries no estimated wire loads. The children are included here, with
* paths relative to this file, so that the schematic simulates and LVS finds them.
.include lawmote_nunit.sp
.include lawmote_core.sp
.include lawmote_startup.sp
.include lawmote_vref.sp
.subckt lawmote_ref VDD VSS ENI ENB VGP VR
XCORE VDD VSS ENI ENB VGP VGN lawmote_core
XSU   VDD VSS ENI ENB VGP VGN lawmote_startup
XVR   VDD VSS ENB VGP VR lawmote_vref
.ends lawmote_ref
