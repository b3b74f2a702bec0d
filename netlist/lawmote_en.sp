* lawmote_en: enable buffer, two inverters EN -> ENB -> ENI
* Ports: VDD VSS EN ENI ENB
* ENI is high when enabled (gates the PMOS pull-ups), ENB is high when disabled (gates the
* NMOS pull-downs). CMOS only, no static current. Each inverter is two stacked devices a
* side. The NMOS are 0.15/0.13 um: in this kit the short device has the high threshold
* (0.5 nA off at ff, 85 C, where a 0.15/1 um device leaks 6 nA), and its small gate keeps
* the tunnelling of an inverted thin-oxide gate (3.8 nA/um2 at 1.32 V, 85 C) low. The PMOS
* (0.3/1 um) leak under 0.1 nA. EN is static (the 1 ns input edge only needs to
* propagate within tens of ns).
.subckt lawmote_en VDD VSS EN ENI ENB
XP1A ENB EN  p1  VDD sg13_lv_pmos w=0.3u  l=1u   ng=1 m=1
XP1B p1  EN  VDD VDD sg13_lv_pmos w=0.3u  l=1u   ng=1 m=1
XN1A ENB EN  n1  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN1B n1  EN  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP2A ENI ENB p2  VDD sg13_lv_pmos w=0.3u  l=1u   ng=1 m=1
XP2B p2  ENB VDD VDD sg13_lv_pmos w=0.3u  l=1u   ng=1 m=1
XN2A ENI ENB n2  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN2B n2  ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends lawmote_en
