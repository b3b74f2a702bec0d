* lawmote_ref: the reference proper, the unit that is drawn (hierarchy only)
* Ports: VDD VSS ENI ENB VGP VR
* Core, start-up and Vref branch. Wire loads: the kit's cparasitic on the nets between
* the three blocks, estimated from the planned floorplan (about 0.1 fF/um of Metal1/2
* over the 50 um-wide core: VGP runs to every mirror, VGN to the start-up only).
.subckt lawmote_ref VDD VSS ENI ENB VGP VR
XCORE VDD VSS ENI ENB VGP VGN lawmote_core
XSU   VDD VSS ENI ENB VGP VGN lawmote_startup
XVR   VDD VSS ENB VGP VR lawmote_vref
XCW1  VGP VSS cparasitic c=8f
XCW2  VGN VSS cparasitic c=3f
XCW3  VR  VSS cparasitic c=3f
.ends lawmote_ref
