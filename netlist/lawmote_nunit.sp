* lawmote_nunit: the stacked NMOS unit of the reference (M6, M7 and M9 are built from it)
* Ports: D G S B
* A series stack of 28 short segments sharing one gate. The segment length (0.15 um,
* above the 0.13 um minimum) keeps the raised short-channel VT0 that lifts VREF towards
* 0.6 V (the flat point of a 1 um segment lies near 0.45 V); the width over the count,
* W/L_eff = 1/4.2, sets the unit's specific current so that I0 = Q*IS7 is about 230 nA at tt.
* Each segment is its own instance line, so its threshold and length draws average over
* the stack: 28 segments of 1 x 0.15 um give a unit about 3.5 mV sigma (0.5 um wide, 14
* segments gave twice that and VREF sigma above 11 mV).
* Ratios N and Y are counts of whole units, so IS9/IS7 = Y holds whatever the segment
* length does to VT0.
.subckt lawmote_nunit D G S B
XS1  D   G n1  B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS2  n1  G n2  B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS3  n2  G n3  B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS4  n3  G n4  B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS5  n4  G n5  B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS6  n5  G n6  B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS7  n6  G n7  B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS8  n7  G n8  B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS9  n8  G n9  B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS10 n9  G n10 B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS11 n10 G n11 B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS12 n11 G n12 B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS13 n12 G n13 B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS14 n13 G n14 B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS15 n14 G n15 B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS16 n15 G n16 B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS17 n16 G n17 B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS18 n17 G n18 B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS19 n18 G n19 B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS20 n19 G n20 B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS21 n20 G n21 B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS22 n21 G n22 B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS23 n22 G n23 B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS24 n23 G n24 B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS25 n24 G n25 B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS26 n25 G n26 B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS27 n26 G n27 B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
XS28 n27 G S   B sg13_lv_nmos w=1u l=0.15u ng=1 m=1
.ends lawmote_nunit
