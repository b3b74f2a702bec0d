* gates_inv: the inverter that tests/cases/gates.sp includes
.subckt inv in out VDD VSS
XN out in VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2   ; two in parallel
XP out in VDD VDD sg13_lv_pmos w=1u l=1u ng=2 m=1
.ends inv
