* lawmote_ip: the whole IP as one schematic file, for the top cell's LVS and its own
* configuration (signoff/lawmote_ip.toml): every leaf block and both hierarchy levels, with
* paths relative to this file. The top cell is lawmote (netlist/lawmote.sp).
.include lawmote_en.sp
.include lawmote_ref.sp
.include lawmote_bias.sp
.include lawmote_buf.sp
.include lawmote_open.sp
.include lawmote.sp
